# Budgets against the schematic bring-up

The bias described here, a beta multiplier with the resistor R1, has since been replaced by a resistorless self-cascode reference, so these figures describe the earlier design only. The record Reference and tail currents of the self-cascode bias gives the present reference, tails and budgets.

The budgets of dibso/budget.py (reference current, tail currents, supply current and comparator delay) were computed from the characterisation tables for the committed sizings of both kits and compared with the schematic bring-up of the comparator in ngspice 45. The currents are compared at ff_hot, where the supply current is greatest, and the delay at ss_cold, the corner at which the sizer judges the delay, at 0.4 V, 0.6 V and 0.8 V common mode. The reference current is also compared at tt.

## Commands

The bring-up ran on commit b8c7028, whose netlists, sizings and budgets it used, each kit and corner in its own folder on one core, with one ngspice thread and rndseed=1:

    taskset -c 1 python3 tests/cases/bringup.py --kit KIT --corner ff_hot --work /tmp/budget/bringup/KIT_ff_hot > KIT_ff_hot.txt
    taskset -c 1 python3 tests/cases/bringup.py --kit KIT --corner ss_cold --work /tmp/budget/bringup/KIT_ss_cold > KIT_ss_cold.txt
    taskset -c 1 python3 tests/cases/bringup.py --kit KIT --corner tt --no-delay --work /tmp/budget/bringup/KIT_tt > KIT_tt.txt

for KIT ihp-sg13g2 and sky130. The tables below were printed from these six printouts by

    python3 tests/cases/budget_comparison.py ihp-sg13g2_tt.txt ihp-sg13g2_ff_hot.txt ihp-sg13g2_ss_cold.txt \
        sky130_tt.txt sky130_ff_hot.txt sky130_ss_cold.txt

with dibso/budget.py as in commit b8c7028. The hand delay uses the overdrive of 10 mV and the load of 50 fF of the supply-monitor specification, as the delay bench does. The bring-up figures at tt, ff_hot and ss_cold agree with those of the record Schematic bring-up of the comparator to the digits printed there.

The bench figures are read as the bring-up prints them. The reference current is the drain current of MN1, the tails and the supply current with OUT high are read with INP 50 mV above INN at 0.6 V, and the supply current with OUT low with INP 50 mV below. The bench delay is the slower of the rising and falling edge. The difference is the hand figure less the bench figure, over the bench figure.

## ihp-sg13g2

| Figure | Corner | Hand | Bench | Difference | Beyond 20 % |
| --- | --- | --- | --- | --- | --- |
| reference current | tt | 0.3885 uA | 0.4604 uA | -15.6 % |  |
| reference current | ff_hot | 0.5741 uA | 0.7575 uA | -24.2 % | yes |
| reference current | ss_cold | 0.2795 uA | 0.3096 uA | -9.7 % |  |
| NMOS tail | ff_hot | 4.593 uA | 6.734 uA | -31.8 % | yes |
| PMOS tail | ff_hot | 2.296 uA | 2.925 uA | -21.5 % | yes |
| supply, OUT high | ff_hot | 15.79 uA | 21.6 uA | -26.9 % | yes |
| supply, OUT low | ff_hot | 15.79 uA | 20.92 uA | -24.5 % | yes |
| delay at 0.4 V, slowest edge | ss_cold | 31.93 ns | 76.82 ns | -58.4 % | yes |
| delay at 0.6 V, slowest edge | ss_cold | 31.93 ns | 73.75 ns | -56.7 % | yes |
| delay at 0.8 V, slowest edge | ss_cold | 37.66 ns | 77.28 ns | -51.3 % | yes |

| Common mode | Node capacitance | Slew | Regeneration | Buffer | Hand total | Bench rise | Bench fall |
| --- | --- | --- | --- | --- | --- | --- | --- |
| 0.4 V | 120 fF | 15.5 ns | 11.1 ns | 5.2 ns | 31.9 ns | 66.6 ns | 76.8 ns |
| 0.6 V | 120 fF | 15.5 ns | 11.1 ns | 5.2 ns | 31.9 ns | 63.8 ns | 73.8 ns |
| 0.8 V | 109 fF | 18.9 ns | 13.5 ns | 5.2 ns | 37.7 ns | 71.6 ns | 77.3 ns |

## sky130A

| Figure | Corner | Hand | Bench | Difference | Beyond 20 % |
| --- | --- | --- | --- | --- | --- |
| reference current | tt | 0.3304 uA | 0.3493 uA | -5.4 % |  |
| reference current | ff_hot | 0.4677 uA | 0.4956 uA | -5.6 % |  |
| reference current | ss_cold | 0.2493 uA | 0.2594 uA | -3.9 % |  |
| NMOS tail | ff_hot | 3.742 uA | 3.326 uA | +12.5 % |  |
| PMOS tail | ff_hot | 5.613 uA | 5.87 uA | -4.4 % |  |
| supply, OUT high | ff_hot | 17.56 uA | 17.1 uA | +2.7 % |  |
| supply, OUT low | ff_hot | 17.56 uA | 15.35 uA | +14.4 % |  |
| delay at 0.4 V, slowest edge | ss_cold | 216 ns | 451.9 ns | -52.2 % | yes |
| delay at 0.6 V, slowest edge | ss_cold | 216 ns | 420.3 ns | -48.6 % | yes |
| delay at 0.8 V, slowest edge | ss_cold | 254.1 ns | 382.4 ns | -33.5 % | yes |

| Common mode | Node capacitance | Slew | Regeneration | Buffer | Hand total | Bench rise | Bench fall |
| --- | --- | --- | --- | --- | --- | --- | --- |
| 0.4 V | 365 fF | 114.2 ns | 74.4 ns | 27.4 ns | 216.0 ns | 423.5 ns | 451.9 ns |
| 0.6 V | 365 fF | 114.2 ns | 74.4 ns | 27.4 ns | 216.0 ns | 372.0 ns | 420.3 ns |
| 0.8 V | 357 fF | 134.6 ns | 92.1 ns | 27.4 ns | 254.1 ns | 378.3 ns | 382.4 ns |

## Misses

Every delay lies below the bench by 33 % to 58 %. On ihp-sg13g2 the bench is 2.0 to 2.4 times the budget at every common mode, and on sky130A 1.5 to 2.1 times. The budget holds on each decision node only the gates of M10 and M12 and of the buffer input MB2. Reading the netlists, the same node OP also carries the drains of M10, M11, the mirror output M5 and the PMOS input M2P, and the gate-drain overlaps of M11 and M12 couple it to ON, where the difference grows twice as fast as on either node during regeneration. None of these is tabulated, so the slew and the regeneration, which both scale with the node capacitance, come out short. The M2P drains are the largest of them (four fingers of 4 um on ihp-sg13g2, eight of 6 um on sky130A). The budget also counts one buffer delay for both edges, while the falling edge of the bench is slower by 4 ns to 48 ns.

On ihp-sg13g2 the reference current at ff_hot lies 24 % below the bench, and the NMOS tail, the PMOS tail and the supply current follow it. At tt the reference is 16 % low and at ss_cold 10 % low. The NMOS tail misses by more than the reference (see Reasons). The supply current at ff_hot misses by 25 % to 27 %, of which the reference and the tails make up nearly all.

On sky130A every current lies within 15 % of the bench. The NMOS tail is read at 0.6 V common mode, where the tail of sky130A is not in saturation, and this shows. With the inputs balanced at 0.6 V the tail node TN sits at 81 mV at ff_hot (10 mV at ss_cold), and with INP 50 mV below INN the bench tail carries 2.77 uA against 3.33 uA with INP 50 mV above. The budget, which mirrors by W/L alone, lies 12.5 % above the bench tail with OUT high. With OUT low the supply current of the bench falls by 1.75 uA, which the budget, holding one figure for both states, does not follow (+14.4 %). The gain stage MB6 of the buffer carries nearly no current with OUT low on both kits (25 nA on ihp-sg13g2 and 20 nA on sky130A at ff_hot, against 0.58 uA and 0.67 uA with OUT high), while the budget counts its balanced current in both states.

## Reasons

The bias point of the schematic was read against the terms of the reference budget with

    taskset -c 1 python3 tests/cases/bias_points.py --kit KIT --corner CORNER --work /tmp/budget/bias_points

for both kits at tt, ff_hot and ss_cold, with the script as committed with this section. The script takes the operating point of the comparator with INP 50 mV above INN at 0.6 V, as the bring-up does for its currents, and sweeps the gate of MN2 alone at its bench current and VDS, once with its source at V(NR) and once grounded. It then evaluates the budget's own gate voltages at the bench currents and nodes.

| Figure | ihp-sg13g2 tt | ihp-sg13g2 ff_hot | ihp-sg13g2 ss_cold | sky130A tt | sky130A ff_hot | sky130A ss_cold |
| --- | --- | --- | --- | --- | --- | --- |
| MP1 current (bench) | 0.449 uA | 0.734 uA | 0.303 uA | 0.349 uA | 0.494 uA | 0.259 uA |
| MN1 current (bench) | 0.460 uA | 0.758 uA | 0.310 uA | 0.349 uA | 0.496 uA | 0.259 uA |
| R1, V(NR) over I(MN2) (bench) | 123.3 kohm | 113.2 kohm | 134.3 kohm | 134.0 kohm | 125.2 kohm | 143.6 kohm |
| R1 (hand) | 124.7 kohm | 114.7 kohm | 135.7 kohm | 134.0 kohm | 122.3 kohm | 147.2 kohm |
| V(NR) (bench) | 55.4 mV | 82.5 mV | 40.6 mV | 46.7 mV | 61.8 mV | 37.2 mV |
| VGS of MN1, hand and bench | 191.1, 181.1 mV | 67.8, 72.7 mV | 290.2, 272.7 mV | 507.1, 507.1 mV | 417.3, 425.7 mV | 581.3, 572.0 mV |
| VGS of MN2 with its source grounded, hand and bench | 132.1, 118.4 mV | -15.2, -22.2 mV | 246.5, 227.1 mV | 448.7, 448.8 mV | 342.6, 348.2 mV | 532.1, 525.7 mV |
| body shift of MN2 at V(NR), hand and bench | 12.6, 7.3 mV | 22.8, 12.3 mV | 6.1, 5.0 mV | 15.0, 11.6 mV | 19.2, 15.7 mV | 12.6, 9.1 mV |
| MP3 current (bench) | 0.918 uA | 1.501 uA | 0.618 uA | 0.698 uA | 0.990 uA | 0.518 uA |
| NMOS tail current (bench) | 3.92 uA | 6.73 uA | 2.42 uA | 1.94 uA | 3.33 uA | 0.87 uA |
| V(VBN), drain of MN3 (bench) | 278 mV | 214 mV | 340 mV | 620 mV | 564 mV | 670 mV |
| V(TN), drain of the NMOS tail (bench) | 387 mV | 478 mV | 313 mV | 52 mV | 100 mV | 20 mV |

The resistor is not the cause. The budget's R1 lies within 1.3 % of the bench on ihp-sg13g2 and within 2.5 % on sky130A. The budget returns the current of MP1, while the bench prints that of MN1, which carries MP2's current and the start-up injection. On ihp-sg13g2 at ff_hot MN1 carries 3 % more than MP1, and against MP1 the budget lies 21.7 % low rather than 24.2 %.

The miss on ihp-sg13g2 comes from the gate voltages of MN1 and MN2. At the bench currents the budget's VGS(MN1) less VGS(MN2) less the body term falls short of the bench drop on R1 by 9.0 mV at tt, 22.3 mV at ff_hot and 3.0 mV at ss_cold, and the current follows that drop. At ff_hot the largest part is the body term. The budget takes n - 1 from the steepest gm/ID of the table, which gives a shift of 22.8 mV where the kit model moves MN2 by 12.3 mV. MN2 also runs at a VGS of -22 mV with its source grounded, below the lowest VGS of the table (10 mV), where the extrapolation along the steepest slope puts it 7.0 mV high. MN1 stands at a VDS of 73 mV, about two thermal voltages, and needs 4.8 mV more than the budget gives it. At tt and ss_cold both gate voltages of the budget are 10 mV to 19 mV high, which largely cancels in the difference, and the body term is 5.3 mV and 1.1 mV too large. On sky130A the body term is also 3.4 mV to 3.5 mV too large, but the gate voltages agree within 10 mV and the reference within 6 %.

The NMOS tail of ihp-sg13g2 misses by more than the reference because the mirror from MN3 to the tail is not exact in the bench. MP3 carries 2.05 times MP1, as its W/L ratio of 2 gives, but the tail carries 4.49 times MN3 at ff_hot against its W/L ratio of 4, because its drain sits at 478 mV and that of MN3 at 214 mV. The PMOS tail carries 3.99 times MP1 and follows the reference miss alone. On sky130A the tail carries only 3.36 times MN3 at ff_hot, because its drain at 100 mV leaves it out of saturation.
