# Delay and supply budgets against the sky130A benches

The delay and supply budgets of dibso/budget.py were compared with the schematic bring-up of the comparator (tests/cases/bringup.py) for three sizings of sky130A and for the committed sizing of ihp-sg13g2. The delay budget integrates the two-node equations of the decision stage from its latched state through the crossing of OP and ON, with every capacitance on a decision node taken from the capacitance tables of the characterisation, and adds the buffer on each edge. The supply budget gives each branch in both output states (manual page Hand model, section Supply and delay).

| Sizing of sky130A | Decision stage | PMOS tail | MB6 |
| --- | --- | --- | --- |
| committed (designs/comparator/sky130.json) | M10, M13 8 and M11, M12 10 fingers of 1 x 2 um | 20 fingers | 2 fingers |
| candidate (tests/cases/budget/candidate/sky130.json) | M10, M13 6 and M11, M12 8 fingers of 0.42 x 2 um | 20 fingers | 2 fingers |
| earlier (tests/cases/budget/earlier/sky130.json, committed before 1ab69dc) | M10, M13 8 and M11, M12 10 fingers of 1 x 4 um | 12 fingers | 1 finger |

## Runs

The device tables were made by the commands in their first lines, with the times listed in the run dibso char run times: output curves of nfet_01v8 at 0.42 and 1 um by 2 and 4 um, mismatch of nfet_01v8 at 0.42, 1, 2 and 4 um at every length, and the capacitance tables of all four devices. `make check-char`, which reruns the sweeps and mismatch at L = 1 um (widths 1, 2 and 4 um) of nfet_01v8 and sg13_lv_nmos, the 0.5 x 4 um output curves and the 0.5 x 4 um capacitances of sg13_lv_nmos, held every rerun row to the committed tables with 0 differing.

The bring-up ran with ngspice 45, one run folder and one ngspice thread each, at ss_cold with the delay and at ff_hot (tests/cases/budget/README.md lists the commands and the commit of each printout). The candidate's netlists were written by

    PYTHONPATH=$PWD python3 -m dibso.cli build --kit sky130 --sizing tests/cases/budget/candidate/sky130.json --no-gds /tmp/model11/candidate

The tables below were printed on commit b08137f by

    PYTHONPATH=$PWD taskset -c 6,7 python3 tests/cases/budget_comparison.py tests/cases/budget/*.txt
    PYTHONPATH=$PWD taskset -c 6,7 python3 tests/cases/budget_comparison.py --sizing tests/cases/budget/candidate/sky130.json \
        tests/cases/budget/candidate/sky130_ff_hot.txt tests/cases/budget/candidate/sky130_ss_cold.txt
    PYTHONPATH=$PWD taskset -c 6,7 python3 tests/cases/budget_comparison.py --sizing tests/cases/budget/earlier/sky130.json \
        tests/cases/budget/earlier/*.txt

The difference is the hand figure less the bench figure, over the bench figure. The bench delay is the slower edge of OUT at half the supply after a step from 10 mV beyond one trip to 10 mV past the other into 50 fF. The bench crossing is the time from the same step to where OP and ON cross on that edge, and the rest is the delay less the crossing. The hand slew is compared with the crossing and the hand regeneration and buffer with the rest. The bench currents are those at 0.6 V common mode with INP 50 mV above INN (OUT high) or below it (OUT low). The start-up branch MS1 is read in MS2, which carries it to VSS, and a branch that the budget holds at zero is compared by its difference within 0.05 uA.

## sky130A, committed sizing

| Figure | Corner | Hand | Bench | Difference | Beyond 20 % |
| --- | --- | --- | --- | --- | --- |
| reference current | tt | 0.3975 uA | 0.3768 uA | +5.5 % |  |
| reference current | ff_hot | 0.4827 uA | 0.4535 uA | +6.4 % |  |
| reference current | ss_cold | 0.3782 uA | 0.3662 uA | +3.3 % |  |
| NMOS tail | ff_hot | 3.862 uA | 2.97 uA | +30.0 % | yes |
| PMOS tail | ff_hot | 9.655 uA | 8.987 uA | +7.4 % |  |
| supply, OUT high | ff_hot | 23.99 uA | 21.38 uA | +12.2 % |  |
| buffer amplifier (MB1), OUT high | ff_hot | 2.077 uA | 1.987 uA | +4.5 % |  |
| buffer gain stage (MB6), OUT high | ff_hot | 1.299 uA | 1.328 uA | -2.2 % |  |
| start-up (MS1), OUT high | ff_hot | 0.3348 uA | 0.3997 uA | -16.2 % |  |
| supply, OUT low | ff_hot | 22.69 uA | 18.96 uA | +19.7 % |  |
| buffer amplifier (MB1), OUT low | ff_hot | 2.077 uA | 1.779 uA | +16.8 % |  |
| buffer gain stage (MB6), OUT low | ff_hot | 0 uA | 2.015e-05 uA | -2.01e-05 uA |  |
| start-up (MS1), OUT low | ff_hot | 0.3348 uA | 0.3997 uA | -16.2 % |  |
| delay at 0.4 V, slowest edge | ss_cold | 154.7 ns | 129.2 ns | +19.8 % |  |
| delay at 0.4 V, to the crossing of OP and ON | ss_cold | 113.7 ns | 92.44 ns | +23.0 % | yes |
| delay at 0.4 V, crossing to OUT | ss_cold | 41 ns | 36.76 ns | +11.5 % |  |
| delay at 0.6 V, slowest edge | ss_cold | 154.3 ns | 132.7 ns | +16.3 % |  |
| delay at 0.6 V, to the crossing of OP and ON | ss_cold | 113.3 ns | 96.12 ns | +17.9 % |  |
| delay at 0.6 V, crossing to OUT | ss_cold | 40.96 ns | 36.58 ns | +12.0 % |  |
| delay at 0.8 V, slowest edge | ss_cold | 284.7 ns | 158.3 ns | +79.9 % | yes |
| delay at 0.8 V, to the crossing of OP and ON | ss_cold | 233.5 ns | 121 ns | +93.0 % | yes |
| delay at 0.8 V, crossing to OUT | ss_cold | 51.24 ns | 37.3 ns | +37.4 % | yes |

The delay at ss_cold in its parts:

| Common mode | Node capacitance | Slew | Regeneration | Buffer rise | Buffer fall | Hand total | Bench crossing rise | Bench crossing fall | Bench rise | Bench fall |
| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |
| 0.4 V | 201 fF | 113.7 ns | 10.4 ns | 13.4 ns | 30.6 ns | 154.7 ns | 91.7 ns | 92.4 ns | 111.4 ns | 129.2 ns |
| 0.6 V | 200 fF | 113.3 ns | 10.4 ns | 13.4 ns | 30.6 ns | 154.3 ns | 94.1 ns | 96.1 ns | 113.4 ns | 132.7 ns |
| 0.8 V | 188 fF | 233.5 ns | 21.4 ns | 13.5 ns | 29.9 ns | 284.7 ns | 131.4 ns | 121.0 ns | 152.5 ns | 158.3 ns |

The capacitance on OP where OP and ON cross, at ss_cold:

| Device | 0.4 V | 0.6 V | 0.8 V |
| --- | --- | --- | --- |
| M10 gate and drain | 52.7 fF | 52.7 fF | 50.2 fF |
| M11 drain | 35.3 fF | 35.3 fF | 32.5 fF |
| M12 gate | 97.5 fF | 97.5 fF | 91.5 fF |
| M2P drain | 11.6 fF | 11.0 fF | 10.2 fF |
| M5 drain | 1.7 fF | 1.7 fF | 1.7 fF |
| MB2 gate | 2.3 fF | 2.3 fF | 2.3 fF |

## sky130A, candidate sizing

| Figure | Corner | Hand | Bench | Difference | Beyond 20 % |
| --- | --- | --- | --- | --- | --- |
| reference current | ff_hot | 0.4827 uA | 0.4535 uA | +6.4 % |  |
| reference current | ss_cold | 0.3782 uA | 0.3662 uA | +3.3 % |  |
| NMOS tail | ff_hot | 3.862 uA | 2.97 uA | +30.0 % | yes |
| PMOS tail | ff_hot | 9.655 uA | 8.986 uA | +7.4 % |  |
| supply, OUT high | ff_hot | 23.99 uA | 21.18 uA | +13.2 % |  |
| buffer amplifier (MB1), OUT high | ff_hot | 2.077 uA | 1.733 uA | +19.9 % |  |
| buffer gain stage (MB6), OUT high | ff_hot | 1.299 uA | 1.383 uA | -6.0 % |  |
| start-up (MS1), OUT high | ff_hot | 0.3348 uA | 0.3997 uA | -16.2 % |  |
| supply, OUT low | ff_hot | 22.69 uA | 18.95 uA | +19.7 % |  |
| buffer amplifier (MB1), OUT low | ff_hot | 2.077 uA | 1.779 uA | +16.8 % |  |
| buffer gain stage (MB6), OUT low | ff_hot | 0 uA | 2.014e-05 uA | -2.01e-05 uA |  |
| start-up (MS1), OUT low | ff_hot | 0.3348 uA | 0.3997 uA | -16.2 % |  |
| delay at 0.4 V, slowest edge | ss_cold | 84.64 ns | 76.7 ns | +10.3 % |  |
| delay at 0.4 V, to the crossing of OP and ON | ss_cold | 48.44 ns | 42.12 ns | +15.0 % |  |
| delay at 0.4 V, crossing to OUT | ss_cold | 36.2 ns | 34.58 ns | +4.7 % |  |
| delay at 0.6 V, slowest edge | ss_cold | 84.19 ns | 81.14 ns | +3.8 % |  |
| delay at 0.6 V, to the crossing of OP and ON | ss_cold | 48.03 ns | 46.49 ns | +3.3 % |  |
| delay at 0.6 V, crossing to OUT | ss_cold | 36.16 ns | 34.65 ns | +4.4 % |  |
| delay at 0.8 V, slowest edge | ss_cold | 136.2 ns | 92.74 ns | +46.9 % | yes |
| delay at 0.8 V, to the crossing of OP and ON | ss_cold | 96.72 ns | 58.38 ns | +65.7 % | yes |
| delay at 0.8 V, crossing to OUT | ss_cold | 39.51 ns | 34.36 ns | +15.0 % |  |

The delay at ss_cold in its parts:

| Common mode | Node capacitance | Slew | Regeneration | Buffer rise | Buffer fall | Hand total | Bench crossing rise | Bench crossing fall | Bench rise | Bench fall |
| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |
| 0.4 V | 85 fF | 48.4 ns | 4.5 ns | 13.4 ns | 31.7 ns | 84.6 ns | 40.5 ns | 42.1 ns | 55.0 ns | 76.7 ns |
| 0.6 V | 84 fF | 48.0 ns | 4.5 ns | 13.4 ns | 31.7 ns | 84.2 ns | 45.2 ns | 46.5 ns | 59.5 ns | 81.1 ns |
| 0.8 V | 80 fF | 96.7 ns | 8.7 ns | 13.4 ns | 30.8 ns | 136.2 ns | 62.4 ns | 58.4 ns | 78.0 ns | 92.7 ns |

The capacitance on OP where OP and ON cross, at ss_cold:

| Device | 0.4 V | 0.6 V | 0.8 V |
| --- | --- | --- | --- |
| M10 gate and drain | 18.8 fF | 18.8 fF | 18.1 fF |
| M11 drain | 13.3 fF | 13.3 fF | 12.5 fF |
| M12 gate | 37.1 fF | 37.1 fF | 35.3 fF |
| M2P drain | 11.8 fF | 11.1 fF | 10.4 fF |
| M5 drain | 1.8 fF | 1.8 fF | 1.7 fF |
| MB2 gate | 2.3 fF | 2.3 fF | 2.3 fF |

## sky130A, earlier sizing

| Figure | Corner | Hand | Bench | Difference | Beyond 20 % |
| --- | --- | --- | --- | --- | --- |
| reference current | tt | 0.3975 uA | 0.3768 uA | +5.5 % |  |
| reference current | ff_hot | 0.4827 uA | 0.4535 uA | +6.4 % |  |
| reference current | ss_cold | 0.3782 uA | 0.3662 uA | +3.3 % |  |
| NMOS tail | ff_hot | 3.862 uA | 2.97 uA | +30.0 % | yes |
| PMOS tail | ff_hot | 5.793 uA | 5.397 uA | +7.3 % |  |
| supply, OUT high | ff_hot | 19.47 uA | 17.07 uA | +14.1 % |  |
| buffer amplifier (MB1), OUT high | ff_hot | 2.077 uA | 1.924 uA | +8.0 % |  |
| buffer gain stage (MB6), OUT high | ff_hot | 0.6497 uA | 0.6707 uA | -3.1 % |  |
| start-up (MS1), OUT high | ff_hot | 0.3348 uA | 0.3997 uA | -16.2 % |  |
| supply, OUT low | ff_hot | 18.82 uA | 15.36 uA | +22.6 % | yes |
| buffer amplifier (MB1), OUT low | ff_hot | 2.077 uA | 1.779 uA | +16.8 % |  |
| buffer gain stage (MB6), OUT low | ff_hot | 0 uA | 2.014e-05 uA | -2.01e-05 uA |  |
| start-up (MS1), OUT low | ff_hot | 0.3348 uA | 0.3997 uA | -16.2 % |  |
| delay at 0.4 V, slowest edge | ss_cold | 433.3 ns | 344.7 ns | +25.7 % | yes |
| delay at 0.4 V, to the crossing of OP and ON | ss_cold | 360 ns | 289 ns | +24.6 % | yes |
| delay at 0.4 V, crossing to OUT | ss_cold | 73.32 ns | 55.7 ns | +31.6 % | yes |
| delay at 0.6 V, slowest edge | ss_cold | 432.6 ns | 333.4 ns | +29.7 % | yes |
| delay at 0.6 V, to the crossing of OP and ON | ss_cold | 359.3 ns | 278.6 ns | +29.0 % | yes |
| delay at 0.6 V, crossing to OUT | ss_cold | 73.26 ns | 54.8 ns | +33.7 % | yes |
| delay at 0.8 V, slowest edge | ss_cold | 552.5 ns | 317.5 ns | +74.0 % | yes |
| delay at 0.8 V, to the crossing of OP and ON | ss_cold | 468.7 ns | 263.8 ns | +77.7 % | yes |
| delay at 0.8 V, crossing to OUT | ss_cold | 83.82 ns | 53.7 ns | +56.1 % | yes |

The delay at ss_cold in its parts:

| Common mode | Node capacitance | Slew | Regeneration | Buffer rise | Buffer fall | Hand total | Bench crossing rise | Bench crossing fall | Bench rise | Bench fall |
| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |
| 0.4 V | 376 fF | 360.0 ns | 34.1 ns | 12.6 ns | 39.3 ns | 433.3 ns | 288.3 ns | 289.0 ns | 316.6 ns | 344.7 ns |
| 0.6 V | 376 fF | 359.3 ns | 34.0 ns | 12.6 ns | 39.3 ns | 432.6 ns | 266.6 ns | 278.6 ns | 293.6 ns | 333.4 ns |
| 0.8 V | 364 fF | 468.7 ns | 44.9 ns | 12.6 ns | 39.0 ns | 552.5 ns | 281.3 ns | 263.8 ns | 307.9 ns | 317.5 ns |

The capacitance on OP where OP and ON cross, at ss_cold:

| Device | 0.4 V | 0.6 V | 0.8 V |
| --- | --- | --- | --- |
| M10 gate and drain | 103.3 fF | 103.3 fF | 100.9 fF |
| M11 drain | 65.9 fF | 65.9 fF | 63.3 fF |
| M12 gate | 191.4 fF | 191.4 fF | 185.6 fF |
| M2P drain | 11.7 fF | 11.0 fF | 10.3 fF |
| M5 drain | 1.7 fF | 1.7 fF | 1.7 fF |
| MB2 gate | 2.3 fF | 2.3 fF | 2.3 fF |

## ihp-sg13g2, committed sizing

| Figure | Corner | Hand | Bench | Difference | Beyond 20 % |
| --- | --- | --- | --- | --- | --- |
| reference current | tt | 0.4144 uA | 0.4101 uA | +1.0 % |  |
| reference current | ff_hot | 0.3775 uA | 0.4231 uA | -10.8 % |  |
| reference current | ss_cold | 0.4436 uA | 0.4214 uA | +5.3 % |  |
| NMOS tail | ff_hot | 4.53 uA | 5.45 uA | -16.9 % |  |
| PMOS tail | ff_hot | 1.51 uA | 1.696 uA | -11.0 % |  |
| supply, OUT high | ff_hot | 15.4 uA | 17.94 uA | -14.2 % |  |
| buffer amplifier (MB1), OUT high | ff_hot | 1.55 uA | 1.464 uA | +5.9 % |  |
| buffer gain stage (MB6), OUT high | ff_hot | 0.5686 uA | 0.5698 uA | -0.2 % |  |
| start-up (MS1), OUT high | ff_hot | 0.06766 uA | 0.08548 uA | -20.8 % | yes |
| supply, OUT low | ff_hot | 14.83 uA | 17.39 uA | -14.7 % |  |
| buffer amplifier (MB1), OUT low | ff_hot | 1.55 uA | 1.45 uA | +6.9 % |  |
| buffer gain stage (MB6), OUT low | ff_hot | 0 uA | 0.02484 uA | -0.0248 uA |  |
| start-up (MS1), OUT low | ff_hot | 0.06766 uA | 0.08548 uA | -20.8 % | yes |
| delay at 0.4 V, slowest edge | ss_cold | 114 ns | 59.06 ns | +93.0 % | yes |
| delay at 0.4 V, to the crossing of OP and ON | ss_cold | 89.41 ns | 42.3 ns | +111.4 % | yes |
| delay at 0.4 V, crossing to OUT | ss_cold | 24.56 ns | 16.76 ns | +46.5 % | yes |
| delay at 0.6 V, slowest edge | ss_cold | 55.95 ns | 56.52 ns | -1.0 % |  |
| delay at 0.6 V, to the crossing of OP and ON | ss_cold | 36.73 ns | 39.85 ns | -7.8 % |  |
| delay at 0.6 V, crossing to OUT | ss_cold | 19.22 ns | 16.67 ns | +15.3 % |  |
| delay at 0.8 V, slowest edge | ss_cold | 64.91 ns | 60.49 ns | +7.3 % |  |
| delay at 0.8 V, to the crossing of OP and ON | ss_cold | 44.77 ns | 43.67 ns | +2.5 % |  |
| delay at 0.8 V, crossing to OUT | ss_cold | 20.14 ns | 16.82 ns | +19.7 % |  |

The delay at ss_cold in its parts:

| Common mode | Node capacitance | Slew | Regeneration | Buffer rise | Buffer fall | Hand total | Bench crossing rise | Bench crossing fall | Bench rise | Bench fall |
| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |
| 0.4 V | 109 fF | 89.4 ns | 12.0 ns | 2.8 ns | 12.6 ns | 114.0 ns | 39.2 ns | 42.3 ns | 47.1 ns | 59.1 ns |
| 0.6 V | 147 fF | 36.7 ns | 6.0 ns | 2.8 ns | 13.2 ns | 56.0 ns | 39.0 ns | 39.9 ns | 46.9 ns | 56.5 ns |
| 0.8 V | 137 fF | 44.8 ns | 7.1 ns | 2.8 ns | 13.1 ns | 64.9 ns | 45.3 ns | 43.7 ns | 53.6 ns | 60.5 ns |

The capacitance on OP where OP and ON cross, at ss_cold:

| Device | 0.4 V | 0.6 V | 0.8 V |
| --- | --- | --- | --- |
| M10 gate and drain | 23.4 fF | 31.0 fF | 29.2 fF |
| M11 drain | 15.3 fF | 24.9 fF | 22.6 fF |
| M12 gate | 48.0 fF | 69.0 fF | 63.9 fF |
| M2P drain | 12.7 fF | 12.3 fF | 11.8 fF |
| M5 drain | 5.9 fF | 6.0 fF | 6.0 fF |
| MB2 gate | 3.5 fF | 3.5 fF | 3.5 fF |

## Figures beyond 20 %

On sky130A with the committed sizing the delay at 0.8 V lies 79.9 % over the bench, its crossing 93.0 % over and the rest 37.4 % over. The crossing at 0.4 V lies 23.0 % over, while the whole delay there lies 19.8 % over. The NMOS tail at ff_hot lies 30.0 % over the bench.

On sky130A with the candidate sizing the delay at 0.8 V lies 46.9 % over the bench and its crossing 65.7 % over, and the NMOS tail at ff_hot 30.0 % over.

On sky130A with the earlier sizing the delay lies 25.7 %, 29.7 % and 74.0 % over the bench at 0.4 V, 0.6 V and 0.8 V, its crossing 24.6 %, 29.0 % and 77.7 % over and the rest 31.6 %, 33.7 % and 56.1 % over. The NMOS tail at ff_hot lies 30.0 % over the bench and the supply with OUT low 22.6 % over.

On ihp-sg13g2 the delay at 0.4 V lies 93.0 % over the bench, its crossing 111.4 % over and the rest 46.5 % over, and the start-up branch 20.8 % under it in both states.

Every other figure lies within 20 %. The delay at 0.4 V and 0.6 V lies 19.8 % and 16.3 % over the bench for the committed sky130A sizing and 10.3 % and 3.8 % over for the candidate, and on ihp-sg13g2 the delay at 0.6 V and 0.8 V lies within 7.3 %. The supply lies 12 % to 20 % over the bench on sky130A in both states and 14 % to 15 % under it on ihp-sg13g2.

At 0.8 V on sky130A and at 0.4 V on ihp-sg13g2 the model takes one input pair as off at ss_cold (the sky130A PMOS tail keeps 35 mV there), so the other pair alone feeds the nodes in the budget, while on the bench the pair that the model takes as off still carries part of its tail. The latch of 1 x 4 um fingers crosses about 25 % later in the budget than on the bench, the latch of 1 x 2 um 18 % to 23 % later and that of 0.42 x 2 um 3 % to 15 % later. This was not resolved here. The rest after the crossing reads long, because the budget adds the slews of Y, Z and OUT after the decision, while on the bench Y starts to move before OP and ON cross. The NMOS tail is budgeted in saturation, which the sky130A pair at 0.6 V and ff_hot is not, and this is the main part of the supply's excess with OUT low.

## Against the earlier budget

The earlier budget counted the gates of M10, M12 and MB2 alone on a decision node, slewed each node from the fold to the balanced point at the whole imbalance gm_tot times the overdrive, and counted the buffer as three slews at balanced currents. It read the delay of the earlier sky130A sizing 161.7 ns, 161.7 ns and 196.8 ns (53 %, 52 % and 38 % short) and that of ihp-sg13g2 42.3 ns, 24.9 ns and 28.4 ns (28 % to 56 % short), with one supply figure for both output states (run Reference and tail currents of the self-cascode bias, section Budgets against the bring-up). Three things moved it. The node capacitance with every drain, overlap and Miller term is 376 fF on the earlier sky130A sizing against 374 fF of gates alone, because the diode M10 with its gate and drain tied and the drain of M11 hold less than their gates, so the capacitance alone did not explain the shortfall. The crossing starts from the latched state at 10 mV beyond the other trip, whose nodes lie 676 mV apart on that sizing against 200 mV at the fold, and the difference of the nodes moves at the imbalance over the node capacitance, where each node alone receives half of it. Each buffer device is read at its own finger size, which raises the sky130A MB6 from 0.055 uA to 0.124 uA at ss_cold.

Two ihp-sg13g2 figures lie further from the bench than with the earlier budget. The delay at 0.4 V, which the earlier budget read 28.3 % short, now reads 93.0 % over, because the transient drives the nodes with the PMOS pair alone from the latched start, where the earlier budget's slew from the fold happened to come closer. The supply with OUT low, earlier 12.1 % under the bench, now lies 14.7 % under it, because MB6 is budgeted at zero in that state (0.025 uA on the bench). The earlier budget held MB6 at about 0.5 uA in both states, which made up part of the shortfall of the reference and the NMOS tail.

## Sizer

`dibso size comparator --kit sky130 --spec specs/supply_monitor.toml --no-search` no longer stops for want of tables, for the committed sizing (on main it stops with "no output curves at tt, W = 1 um, L = 2 um") nor with `--sizing tests/cases/budget/candidate/sky130.json`. It refuses both with exit code 2: "cmp_pair_n.MTAIL leaves saturation at ss_cold, 0.7 V common mode: 0.039 V across it, 0.101 V needed". At 0.7 V and ss_cold the model has neither pair working, since the PMOS tail of 20 fingers keeps 0.1348 V where it needs 0.1353 V (the tail of 12 fingers of the earlier sizing keeps 0.160 V), and a point without a working pair is refused. The same command on the earlier sizing exits 0 and prints the delay budget of 433.3 ns, 432.6 ns and 552.5 ns.

## Not run

No corner other than ss_cold and ff_hot was run, no Monte Carlo sample was drawn, and no layout was drawn or extracted, so every delay here is of the schematic without wiring. The sign-off delay and supply benches were not run. The candidate was compared on sky130A only, and ihp-sg13g2 on its committed sizing. The cause of the later crossing of the sky130A latches of long fingers in the budget was not found. No output curves of sg13_lv_pmos at the MB6 finger of 0.15 x 6 um were made, because one run of its product of sizes did not finish.
