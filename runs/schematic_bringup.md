# Schematic bring-up of the comparator

The bias of these runs, a beta multiplier with the resistor R1, has since been replaced by a resistorless self-cascode reference, so the bias figures here describe the earlier design only. The record Start-up of the self-cascode reference and the record Reference and tail currents of the self-cascode bias hold the present ones.

The top cell comparator, with the bias, mirror and buffer around the drawn central cells, was run in ngspice 45 from the committed netlists on both kits, with the decision stage and mirrors of the manual page Decision stage. Offset and hysteresis are nominal, without mismatch.

Command: `python3 tests/cases/bringup.py --kit KIT --corner CORNER` for both kits and the corners tt, ss_cold, ss_hot, ff_cold and ff_hot, on the working tree that became commit f2784a6, whose netlists it ran. Each kit and corner ran in its own folder under /tmp/latch/bringup with one ngspice thread and rndseed=1.

## Decks

| Deck | Contents |
| --- | --- |
| tests/cases/bringup_dc.sp | operating points with INP 50 mV above and below INN at 0.6 V (branch currents, supply current, OUT), operating points with the inputs balanced at 0.4 V, 0.6 V and 0.8 V (tail and drain nodes), and DC sweeps of INP from 60 mV below to 60 mV above INN and back in 0.2 mV steps at 0.4 V, 0.6 V and 0.8 V |
| tests/cases/bringup_delay.sp | INP steps with a 1 ns edge from 10 mV below the lower trip to 10 mV above the upper trip and back, 50 fF on OUT, delay from the input midpoint to OUT at VDD/2 |

The corners are those of the locked limits files. On ihp-sg13g2 the models are mos_tt, mos_ss and mos_ff with res_typ, res_wcs and res_bcs. On sky130A they are the tt, ss and ff sections with the high and low passive corners swapped in at the slow and fast corners, as the sign-off does. The trips are where OUT crosses VDD/2, interpolated between sweep points.

## ihp-sg13g2

| Figure | tt | ss_cold | ss_hot | ff_cold | ff_hot |
| --- | --- | --- | --- | --- | --- |
| reference current (MN1) | 0.460 uA | 0.310 uA | 0.539 uA | 0.418 uA | 0.757 uA |
| NMOS tail | 3.92 uA | 2.42 uA | 4.62 uA | 3.59 uA | 6.73 uA |
| PMOS tail | 1.76 uA | 1.16 uA | 2.08 uA | 1.58 uA | 2.92 uA |
| supply, INP 50 mV above INN | 13.09 uA | 8.41 uA | 14.72 uA | 12.87 uA | 21.60 uA |
| supply, INP 50 mV below INN | 12.47 uA | 7.93 uA | 14.28 uA | 11.95 uA | 20.92 uA |
| OUT, INP above and below | 1.200 V, 0.000 V | 1.200 V, 0.000 V | 1.200 V, 0.000 V | 1.200 V, 0.000 V | 1.200 V, 0.000 V |
| start-up chain current | 4.4 nA | 0.16 nA | 3.3 nA | 13 nA | 19 nA |
| trips at 0.4 V | +10.9, -10.9 mV | +8.7, -8.7 mV | +11.7, -11.7 mV | +8.9, -8.9 mV | +7.3, -7.3 mV |
| trips at 0.6 V | +11.1, -11.1 mV | +8.9, -8.9 mV | +12.1, -12.1 mV | +9.1, -9.1 mV | +7.5, -7.5 mV |
| trips at 0.8 V | +11.5, -11.5 mV | +9.1, -9.1 mV | +12.5, -12.5 mV | +9.3, -9.3 mV | +7.9, -7.9 mV |
| hysteresis, 0.4 V to 0.8 V | 21.8 to 23.0 mV | 17.4 to 18.2 mV | 23.4 to 25.0 mV | 17.8 to 18.6 mV | 14.6 to 15.8 mV |
| offset, 0.4 V to 0.8 V | 0.0 mV | 0.0 mV | 0.0 mV | 0.0 mV | 0.0 mV |
| delay, rise and fall, slowest | 66.8 ns | 77.3 ns | 89.8 ns | 52.8 ns | 70.1 ns |
| VDS of M1N at 0.8 V | 0.27 V | 0.29 V | 0.25 V | 0.29 V | 0.26 V |

## sky130A

| Figure | tt | ss_cold | ss_hot | ff_cold | ff_hot |
| --- | --- | --- | --- | --- | --- |
| reference current (MN1) | 0.349 uA | 0.259 uA | 0.393 uA | 0.330 uA | 0.496 uA |
| NMOS tail | 1.94 uA | 0.87 uA | 2.50 uA | 1.51 uA | 3.33 uA |
| PMOS tail | 4.11 uA | 3.01 uA | 4.65 uA | 3.85 uA | 5.87 uA |
| supply, INP 50 mV above INN | 10.46 uA | 6.11 uA | 13.05 uA | 8.79 uA | 17.10 uA |
| supply, INP 50 mV below INN | 8.73 uA | 4.93 uA | 11.46 uA | 7.02 uA | 15.35 uA |
| OUT, INP above and below | 1.800 V, 0.000 V | 1.800 V, 0.000 V | 1.800 V, 0.000 V | 1.800 V, 0.000 V | 1.800 V, 0.000 V |
| start-up chain current | 0.0053 nA | 0.00088 nA | 0.13 nA | 0.00092 nA | 0.53 nA |
| trips at 0.4 V | +8.7, -8.7 mV | +7.3, -7.3 mV | +9.3, -9.3 mV | +7.1, -7.1 mV | +9.3, -9.1 mV |
| trips at 0.6 V | +8.9, -8.9 mV | +7.5, -7.5 mV | +10.1, -10.1 mV | +7.3, -7.3 mV | +10.1, -10.1 mV |
| trips at 0.8 V | +9.3, -9.3 mV | +7.9, -7.9 mV | +10.5, -10.5 mV | +7.9, -7.9 mV | +10.5, -10.5 mV |
| hysteresis, 0.4 V to 0.8 V | 17.4 to 18.6 mV | 14.6 to 15.8 mV | 18.6 to 21.0 mV | 14.2 to 15.8 mV | 18.4 to 21.0 mV |
| offset, 0.4 V to 0.8 V | 0.0 mV | 0.0 mV | 0.0 mV | 0.0 mV | 0.1 mV |
| delay, rise and fall, slowest | 386.3 ns | 451.9 ns | 383.0 ns | 339.7 ns | 297.7 ns |
| VDS of M1N at 0.8 V | 0.56 V | 0.51 V | 0.66 V | 0.50 V | 0.64 V |

The tail currents are read at 0.6 V with OUT high. Each OUT level lies within 0.4 mV of its rail.

## Misses

The sky130A delay misses the 100 ns row at every corner, from 203 ns (ff_hot) to 452 ns (ss_cold, 0.4 V). The decision stage of eight and ten fingers of 1 x 4 um that holds the hysteresis band at every corner puts more gate capacitance on the decision nodes than the first cut, whose delay was 142 ns to 447 ns.

The ihp-sg13g2 reference leaves the 0.25 uA to 0.5 uA window at ss_hot (0.54 uA) and ff_hot (0.76 uA), as in the first cut. The start-up chain still carries up to 19 nA at ff_hot once the reference runs.

Every other figure meets its row. The hysteresis lies between 14.6 mV and 25.0 mV on ihp-sg13g2 and between 14.2 mV and 21.0 mV on sky130A at every corner, the supply current stays under 25 uA and the ihp-sg13g2 delay under 90 ns.

## First cut

The first cut, with four fingers of 2.0 um against four of 2.5 um in the decision stage at L = 2 um, ran with the same command on commit 967ec36. Its ihp-sg13g2 hysteresis fell to 1.8 mV to 2.2 mV at ff_hot, because the latch alone flipped at a current ratio of 0.997 there, against 13.4 mV to 14.2 mV at tt. Its sky130A hysteresis lay between 13.4 mV and 20.2 mV, its slowest edge at each corner took 52 ns to 81 ns on ihp-sg13g2, and its delays ran from 142 ns to 447 ns on sky130A.

## Simulator settings

The ihp-sg13g2 runs load every OSDI module of the kit, since the resistors are r3_cmc devices. The sky130A runs leave out ngbehavior=hsa. With it, every step of the trip sweep falls back to gmin stepping and lands on the other branch of the hysteresis (on the first cut at tt and 0.4 V the up sweep tripped at -7.1 mV and the down sweep at +6.7 mV), and the latch alone shows the same. The sign-off sets ngbehavior=hsa for sky130A, so the trip bench there must cope with it.
