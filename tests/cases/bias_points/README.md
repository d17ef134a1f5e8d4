# Bias printouts

Generated files. Each printout is the output of tests/cases/bias_points.py for one kit and corner, run on the tree of commit f85fecc for ihp-sg13g2 and of commit c6e3682, whose sky130A PMOS tail has 20 fingers, for sky130A, with ngspice 45, one run folder and one ngspice thread each:

    PYTHONPATH=$PWD taskset -c 1 python3 tests/cases/bias_points.py --kit KIT --corner CORNER \
        --work /tmp/lead/bias/work > tests/cases/bias_points/KIT_CORNER.txt

for KIT ihp-sg13g2 and sky130 and CORNER tt, ss_cold, ss_hot, ff_cold and ff_hot.
