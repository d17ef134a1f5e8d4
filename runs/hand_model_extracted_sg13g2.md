# Hand model and budgets against the extracted ihp-sg13g2 comparator

The hand model and the budgets of the committed ihp-sg13g2 sizing were compared with the spec benches of `signoff run signoff/comparator_sg13g2.toml` on commit af5e641, in which every cell of the comparator is drawn and extracted (parasitics = "c", so wiring capacitance without resistance). Three comparisons were made:

- the hand model (`dibso.model.predict_point`) against the trip bench at tt and ss_cold, at 0.4 V and 0.8 V common mode, for the hysteresis and the offset sigma
- the supply budget (`dibso.budget.supply_current_ua`) against the supply bench at ff_hot, in both output states
- the delay budget (`dibso.budget.comparator_delay_ns`) against the delay bench at ss_cold, at 0.4 V, 0.6 V and 0.8 V.

The figures were made from the sign-off run on commit af5e641. The layout of later commits may differ, and with it the extracted figures.

## Method

The hand hysteresis is compared with the hysteresis of the nominal run at the same corner, without mismatch. The hand offset sigma is compared with the sample standard deviation (divided by n - 1 = 39) of the offsets of the 40 mismatch samples at that corner and common mode. This is the statistic of the sign-off table, whose offset sigma of 1.3671 mV at tt and 0.4 V is the figure below. The supply budget holds one figure for both output states and is compared with the bench current with INP 50 mV below INN (OUT low) and 50 mV above (OUT high). The delay budget is compared with the slower of the rising and falling edge at each common mode, with the overdrive of 10 mV and the load of 50 fF of the supply-monitor specification.

The hand model needs the NMOS and PMOS tail currents. As in the record Hand model against the ihp-sg13g2 schematic, they were taken from the schematic bring-up with OUT high at 0.6 V common mode, run again at tt and ss_cold on commit af5e641. They differ from those of that record (3.58 and 1.75 uA at tt, 2.44 and 1.15 uA at ss_cold), because the sizing changed after commit 9b99228.

The difference is the hand figure less the bench figure, over the bench figure. A row lies beyond its band when the magnitude of the difference exceeds 25 % for the offset sigma and 20 % for the hysteresis and the budgets.

## Commands

The bring-up ran on commit af5e641 on one core, with one ngspice thread (ngspice 45):

    taskset -c 4 python3 tests/cases/bringup.py --kit ihp-sg13g2 --corner tt --no-delay --work /tmp/compare/bringup/tt > ihp-sg13g2_tt.txt
    taskset -c 4 python3 tests/cases/bringup.py --kit ihp-sg13g2 --corner ss_cold --no-delay --work /tmp/compare/bringup/ss_cold > ihp-sg13g2_ss_cold.txt

The tables below were printed from the spec folder of the sign-off run, the two printouts and the extracted netlist of the top cell of the same run by

    taskset -c 4 python3 tests/cases/hand_against_extracted.py SPEC --bringup ihp-sg13g2_tt.txt \
        --bringup ihp-sg13g2_ss_cold.txt --netlist comparator.spice

with the script, dibso/model.py and dibso/budget.py as in this commit. The sign-off run itself was not repeated.

## Hysteresis and offset sigma

| Corner | NMOS tail | PMOS tail |
| --- | --- | --- |
| tt | 3.92 uA | 1.762 uA |
| ss_cold | 2.42 uA | 1.16 uA |

| Figure | Corner | Hand | Bench | Difference | Band | Beyond band |
| --- | --- | --- | --- | --- | --- | --- |
| hysteresis at 0.4 V | tt | 21.18 mV | 21.8 mV | -2.8 % | 20 % |  |
| offset sigma at 0.4 V | tt | 1.221 mV | 1.367 mV | -10.7 % | 25 % |  |
| hysteresis at 0.8 V | tt | 21.2 mV | 23 mV | -7.8 % | 20 % |  |
| offset sigma at 0.8 V | tt | 1.646 mV | 1.434 mV | +14.8 % | 25 % |  |
| hysteresis at 0.4 V | ss_cold | 16.94 mV | 17.4 mV | -2.6 % | 20 % |  |
| offset sigma at 0.4 V | ss_cold | 1.221 mV | 1.346 mV | -9.3 % | 25 % |  |
| hysteresis at 0.8 V | ss_cold | 16.91 mV | 18.2 mV | -7.1 % | 20 % |  |
| offset sigma at 0.8 V | ss_cold | 1.663 mV | 1.568 mV | +6.1 % | 25 % |  |

The hysteresis lies within 8 % and the offset sigma within 15 % of the bench at each point. The nominal hysteresis of the extracted bench equals that of the schematic bring-up above at tt (21.8 mV, 22.2 mV and 23 mV at 0.4 V, 0.6 V and 0.8 V), as expected of a DC figure from an extraction that adds capacitance alone.

## Supply current

| Figure | Corner | Hand | Bench | Difference | Band | Beyond band |
| --- | --- | --- | --- | --- | --- | --- |
| supply, OUT low | ff_hot | 15.79 uA | 20.92 uA | -24.5 % | 20 % | yes |
| supply, OUT high | ff_hot | 15.79 uA | 21.6 uA | -26.9 % | 20 % | yes |

## Delay

| Figure | Corner | Hand | Bench | Difference | Band | Beyond band |
| --- | --- | --- | --- | --- | --- | --- |
| delay at 0.4 V, slower edge | ss_cold | 31.93 ns | 225.9 ns | -85.9 % | 20 % | yes |
| delay at 0.6 V, slower edge | ss_cold | 31.93 ns | 217.3 ns | -85.3 % | 20 % | yes |
| delay at 0.8 V, slower edge | ss_cold | 37.66 ns | 228.8 ns | -83.5 % | 20 % | yes |

| Common mode | Hand node capacitance | Hand total | Bench rise | Bench fall |
| --- | --- | --- | --- | --- |
| 0.4 V | 120.4 fF | 31.9 ns | 173.9 ns | 225.9 ns |
| 0.6 V | 120.4 fF | 31.9 ns | 165.6 ns | 217.3 ns |
| 0.8 V | 109.1 fF | 37.7 ns | 186.0 ns | 228.8 ns |

The hand node capacitance is `dibso.budget.decision_node_capacitance_ff` at ss_cold, as the delay budget uses it. The wiring capacitance is the sum of the Cw lines of the extracted netlist that end on each decision node:

| Node | Wiring capacitance | Of it to the other decision node |
| --- | --- | --- |
| OP | 109.7 fF | 49.7 fF |
| ON | 105.7 fF | 49.7 fF |

## Misses

The supply budget lies 24.5 % below the bench with OUT low and 26.9 % below with OUT high. The extracted bench gives the same currents as the schematic bring-up (20.92 uA and 21.6 uA in the record Budgets against the schematic bring-up, on the same sizing and schematic), so the miss is that of the schematic and not of the layout. Its likely cause is the reference current of the budget, which lies 24 % below the bench at ff_hot because of the gate voltages of MN1 and MN2 and the body term of MN2, as that record explains. The tails and the supply current follow it.

The delay budget lies 84 % to 86 % below the bench at each common mode, and the falling edge is the slower one throughout. The schematic bring-up of the same sizing gave 73.8 ns to 77.3 ns, 2.0 to 2.4 times the budget, because the budget counts only the gates of M10, M12 and MB2 on a decision node. The extracted bench is 2.9 to 3.0 times the schematic again. The likely cause is the wiring capacitance of the decision nodes. Each of OP and ON carries about 106 fF to 110 fF of wiring, as much as the whole of the budget's node capacitance, and 49.7 fF of it couples OP to ON, which counts about twice because the two nodes move in opposite senses during regeneration. The slew and the regeneration both scale with the node capacitance. The buffer nodes carry less wiring (18.7 fF on Y, 16.0 fF on Z and 17.4 fF on OUT, against the 50 fF load).

## Commit f607a55

The same comparison was printed again from the spec folder and the extracted top cell of `signoff run signoff/comparator_sg13g2.toml` on commit f607a55, whose row cells keep a rail or an empty track between every two signal tracks and whose top cell is placed so that no two routing columns meet. The bring-up printouts above were used again, because the sizing and the schematic did not change. The command was the one above with the new spec folder and netlist.

The hysteresis and the supply currents are the same as on commit af5e641, and the delay is 12 % to 13 % shorter with less wiring on the decision nodes. The offset sigma moved by up to 14 % without any change of the circuit, because the extracted devices are numbered in another order and so draw other mismatch samples. Forty samples leave about 11 % of sampling error in a sigma, so the two runs agree within it. At tt and 0.8 V the hand sigma now lies 26.5 % over the bench, beyond the band of 25 %, and this miss stands under dibso:prediction:sg13g2 on the pending list.

### Trip bench

| Corner | NMOS tail | PMOS tail |
| --- | --- | --- |
| tt | 3.92 uA | 1.762 uA |
| ss_cold | 2.42 uA | 1.16 uA |

| Figure | Corner | Hand | Bench | Difference | Band | Beyond band |
| --- | --- | --- | --- | --- | --- | --- |
| hysteresis at 0.4 V | tt | 21.18 mV | 21.8 mV | -2.8 % | 20 % |  |
| offset sigma at 0.4 V | tt | 1.221 mV | 1.174 mV | +4.0 % | 25 % |  |
| hysteresis at 0.8 V | tt | 21.2 mV | 23 mV | -7.8 % | 20 % |  |
| offset sigma at 0.8 V | tt | 1.646 mV | 1.301 mV | +26.5 % | 25 % | yes |
| hysteresis at 0.4 V | ss_cold | 16.94 mV | 17.4 mV | -2.6 % | 20 % |  |
| offset sigma at 0.4 V | ss_cold | 1.221 mV | 1.177 mV | +3.7 % | 25 % |  |
| hysteresis at 0.8 V | ss_cold | 16.91 mV | 18.2 mV | -7.1 % | 20 % |  |
| offset sigma at 0.8 V | ss_cold | 1.663 mV | 1.527 mV | +8.9 % | 25 % |  |

### Supply bench

| Figure | Corner | Hand | Bench | Difference | Band | Beyond band |
| --- | --- | --- | --- | --- | --- | --- |
| supply, OUT low | ff_hot | 15.79 uA | 20.92 uA | -24.5 % | 20 % | yes |
| supply, OUT high | ff_hot | 15.79 uA | 21.6 uA | -26.9 % | 20 % | yes |

### Delay bench

| Figure | Corner | Hand | Bench | Difference | Band | Beyond band |
| --- | --- | --- | --- | --- | --- | --- |
| delay at 0.4 V, slower edge | ss_cold | 31.93 ns | 200.9 ns | -84.1 % | 20 % | yes |
| delay at 0.6 V, slower edge | ss_cold | 31.93 ns | 193.9 ns | -83.5 % | 20 % | yes |
| delay at 0.8 V, slower edge | ss_cold | 37.66 ns | 203.1 ns | -81.5 % | 20 % | yes |

| Common mode | Hand node capacitance | Hand total | Bench rise | Bench fall |
| --- | --- | --- | --- | --- |
| 0.4 V | 120.4 fF | 31.9 ns | 150.0 ns | 200.9 ns |
| 0.6 V | 120.4 fF | 31.9 ns | 143.1 ns | 193.9 ns |
| 0.8 V | 109.1 fF | 37.7 ns | 160.0 ns | 203.1 ns |

Wiring capacitance of the decision nodes in the extracted netlist:

| Node | Wiring capacitance | Of it to the other decision node |
| --- | --- | --- |
| OP | 90.6 fF | 26.8 fF |
| ON | 87.6 fF | 26.8 fF |

## Not run

The sign-off run and its extraction were not repeated. The hand model was not compared at ff_hot, nor at 0.6 V common mode for the trip bench, and no sky130A comparison was made. The share of the delay miss due to wiring was measured later, in the record Delay against the wiring capacitance on ihp-sg13g2.
