# Bring-up printouts for the budgets

Generated files. Each printout is the output of tests/cases/bringup.py for one kit and corner, run on the tree of commit f85fecc for ihp-sg13g2 and of commit cd1df44, which shortens MS1 of sky130A, for sky130A, with ngspice 45, one run folder and one ngspice thread each:

    PYTHONPATH=$PWD taskset -c 0 python3 tests/cases/bringup.py --kit KIT --corner tt --no-delay \
        --work /tmp/lead/bringup/work_KIT_tt > tests/cases/budget/KIT_tt.txt
    PYTHONPATH=$PWD taskset -c 0 python3 tests/cases/bringup.py --kit KIT --corner CORNER \
        --work /tmp/lead/bringup/work_KIT_CORNER > tests/cases/budget/KIT_CORNER.txt

for KIT ihp-sg13g2 and sky130 and CORNER ff_hot and ss_cold.
