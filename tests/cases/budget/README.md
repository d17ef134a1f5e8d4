# Bring-up printouts for the budgets

Generated files. Each printout is the output of tests/cases/bringup.py for one kit and corner, with ngspice 45, one run folder and one ngspice thread each.

The printout of ihp-sg13g2 at tt was run on the tree of commit f85fecc:

    PYTHONPATH=$PWD taskset -c 0 python3 tests/cases/bringup.py --kit ihp-sg13g2 --corner tt --no-delay \
        --work /tmp/lead/bringup/work_ihp-sg13g2_tt > tests/cases/budget/ihp-sg13g2_tt.txt

The printouts of ihp-sg13g2 at ff_hot and ss_cold were run again on the tree of commit b9b7f39, whose bring-up script and delay deck print the crossing of OP and ON after each step. Every other figure equals that of the printouts of commit f85fecc, since the cells have not changed since.

    PYTHONPATH=$PWD taskset -c 6 python3 tests/cases/bringup.py --kit ihp-sg13g2 --corner CORNER \
        --work /tmp/model11/bringup3/work_ihp-sg13g2_CORNER > tests/cases/budget/ihp-sg13g2_CORNER.txt

The printouts of sky130A at tt, ff_hot and ss_cold are of the sizing with the decision stage shortened to 1 x 2 um, the PMOS tail of 20 fingers and MB6 of 2 fingers, and were run on the tree of commit 23e4286, the tt run with `--no-delay`:

    PYTHONPATH=$PWD taskset -c 7 python3 tests/cases/bringup.py --kit sky130 --corner CORNER \
        --work /tmp/model11/bringup4/work_sky130_CORNER > tests/cases/budget/sky130_CORNER.txt

The folder earlier holds the printouts of the sky130A sizing before that change (earlier/sky130.json, the committed sizing of commit 6e6b460, with the decision stage of 1 x 4 um, the PMOS tail of 12 fingers and MB6 of 1 finger). Its tt printout was run on the tree of commit cd1df44, and its ff_hot and ss_cold printouts on that of commit b9b7f39 with the same commands as ihp-sg13g2 above.

The folder candidate holds a candidate sizing of the sky130A decision stage (candidate/sky130.json: latch fingers of 0.42 x 2 um, M10 and M13 of 6 and M11 and M12 of 8 fingers, the PMOS tail of 20 fingers and MB6 of 2 fingers) and its printouts, run on the tree of commit b9b7f39 from the netlists that `dibso build` wrote from it:

    PYTHONPATH=$PWD python3 -m dibso.cli build --kit sky130 --sizing tests/cases/budget/candidate/sky130.json \
        --no-gds /tmp/model11/candidate
    PYTHONPATH=$PWD taskset -c 7 python3 tests/cases/bringup.py --kit sky130 --corner CORNER \
        --cells /tmp/model11/candidate --sizing tests/cases/budget/candidate/sky130.json \
        --work /tmp/model11/bringup3/work_candidate_CORNER > tests/cases/budget/candidate/sky130_CORNER.txt
