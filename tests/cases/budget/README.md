# Bring-up printouts for the budgets

Generated files. Each printout is the output of tests/cases/bringup.py for one kit and corner, with ngspice 45, one run folder and one ngspice thread each.

The printouts at tt were run on the tree of commit f85fecc for ihp-sg13g2 and of commit cd1df44, which shortens MS1 of sky130A, for sky130A:

    PYTHONPATH=$PWD taskset -c 0 python3 tests/cases/bringup.py --kit KIT --corner tt --no-delay \
        --work /tmp/lead/bringup/work_KIT_tt > tests/cases/budget/KIT_tt.txt

The printouts at ff_hot and ss_cold were run again on the tree of commit b9b7f39, whose bring-up script and delay deck print the crossing of OP and ON after each step:

    PYTHONPATH=$PWD taskset -c 6 python3 tests/cases/bringup.py --kit KIT --corner CORNER \
        --work /tmp/model11/bringup3/work_KIT_CORNER > tests/cases/budget/KIT_CORNER.txt

for KIT ihp-sg13g2 and sky130 and CORNER ff_hot and ss_cold. Every other figure equals that of the earlier printouts of commits f85fecc and cd1df44, since the cells have not changed since.

The folder candidate holds the candidate sizing of the sky130A decision stage (candidate/sky130.json: latch fingers of 0.42 x 2 um, M10 and M13 of 6 and M11 and M12 of 8 fingers, the PMOS tail of 20 fingers and MB6 of 2 fingers) and its printouts, run on the same tree from the netlists that `dibso build` wrote from it:

    PYTHONPATH=$PWD python3 -m dibso.cli build --kit sky130 --sizing tests/cases/budget/candidate/sky130.json \
        --no-gds /tmp/model11/candidate
    PYTHONPATH=$PWD taskset -c 7 python3 tests/cases/bringup.py --kit sky130 --corner CORNER \
        --cells /tmp/model11/candidate --sizing tests/cases/budget/candidate/sky130.json \
        --work /tmp/model11/bringup3/work_candidate_CORNER > tests/cases/budget/candidate/sky130_CORNER.txt
