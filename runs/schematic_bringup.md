# Schematic bring-up of the comparator

The top cell comparator, with the first-cut bias, mirror and buffer around the drawn central cells, was run in ngspice 45 from the committed netlists on both kits. Offset and hysteresis are nominal, without mismatch.

Command: `python3 tests/cases/bringup.py --kit KIT --corner CORNER` for both kits and the corners tt, ss_cold, ss_hot, ff_cold and ff_hot, on the working tree of this change based on commit 967ec36. Each kit and corner ran in its own folder under build/bringup with one ngspice thread and rndseed=1.

## Decks

| Deck | Contents |
| --- | --- |
| tests/cases/bringup_dc.sp | operating points with INP 50 mV above and below INN at 0.6 V (branch currents, supply current, OUT), operating points with the inputs balanced at 0.4 V, 0.6 V and 0.8 V (tail and drain nodes), and DC sweeps of INP from 60 mV below to 60 mV above INN and back in 0.2 mV steps at 0.4 V, 0.6 V and 0.8 V |
| tests/cases/bringup_delay.sp | INP steps with a 1 ns edge from 10 mV below the lower trip to 10 mV above the upper trip and back, 50 fF on OUT, delay from the input midpoint to OUT at VDD/2 |

The corners are those of the locked limits files. On ihp-sg13g2 the models are mos_tt, mos_ss and mos_ff with res_typ, res_wcs and res_bcs. On sky130A they are the tt, ss and ff sections with the high and low passive corners swapped in at the slow and fast corners, as the sign-off does. The trips are where OUT crosses VDD/2, interpolated between sweep points.

## ihp-sg13g2

| Figure | tt | ss_cold | ss_hot | ff_cold | ff_hot |
| --- | --- | --- | --- | --- | --- |
| reference current (MN1) | 0.460 uA | 0.310 uA | 0.539 uA | 0.418 uA | 0.758 uA |
| NMOS tail | 3.58 uA | 2.44 uA | 4.25 uA | 3.18 uA | 5.81 uA |
| PMOS tail | 1.75 uA | 1.15 uA | 2.06 uA | 1.58 uA | 2.91 uA |
| supply, INP 50 mV above INN | 12.07 uA | 8.22 uA | 13.56 uA | 11.71 uA | 19.15 uA |
| supply, INP 50 mV below INN | 11.33 uA | 7.67 uA | 12.98 uA | 10.69 uA | 18.29 uA |
| OUT, INP above and below | 1.200 V, 0.000 V | 1.200 V, 0.000 V | 1.200 V, 0.000 V | 1.200 V, 0.000 V | 1.200 V, 0.000 V |
| start-up chain current | 4.5 nA | 0.15 nA | 3.4 nA | 12.9 nA | 20.1 nA |
| trips at 0.4 V | +6.7, -6.7 mV | +6.7, -6.7 mV | +6.1, -6.1 mV | +5.5, -5.5 mV | +0.9, -0.9 mV |
| trips at 0.6 V | +6.9, -6.9 mV | +6.9, -6.9 mV | +6.3, -6.3 mV | +5.7, -5.7 mV | +1.1, -1.1 mV |
| trips at 0.8 V | +7.1, -7.1 mV | +7.3, -7.3 mV | +6.5, -6.5 mV | +5.9, -5.9 mV | +1.1, -1.1 mV |
| hysteresis, 0.4 V to 0.8 V | 13.4 to 14.2 mV | 13.4 to 14.6 mV | 12.2 to 13.0 mV | 11.0 to 11.8 mV | 1.8 to 2.2 mV |
| offset, 0.4 V to 0.8 V | 0.0 mV | 0.0 mV | 0.0 mV | 0.0 mV | 0.0 mV |
| delay, rise and fall, slowest | 61.6 ns | 81.2 ns | 74.3 ns | 52.0 ns | 51.6 ns |

## sky130A

| Figure | tt | ss_cold | ss_hot | ff_cold | ff_hot |
| --- | --- | --- | --- | --- | --- |
| reference current (MN1) | 0.349 uA | 0.259 uA | 0.393 uA | 0.330 uA | 0.496 uA |
| NMOS tail | 1.82 uA | 0.86 uA | 2.31 uA | 1.43 uA | 2.85 uA |
| PMOS tail | 2.30 uA | 1.46 uA | 2.95 uA | 1.87 uA | 3.66 uA |
| supply, INP 50 mV above INN | 8.10 uA | 4.32 uA | 10.68 uA | 6.35 uA | 13.56 uA |
| supply, INP 50 mV below INN | 6.46 uA | 3.10 uA | 9.15 uA | 4.65 uA | 12.03 uA |
| OUT, INP above and below | 1.800 V, 0.000 V | 1.800 V, 0.000 V | 1.800 V, 0.000 V | 1.800 V, 0.000 V | 1.800 V, 0.000 V |
| start-up chain current | 0.006 nA | 0.001 nA | 0.14 nA | 0.001 nA | 0.58 nA |
| trips at 0.4 V | +8.1, -8.1 mV | +8.1, -8.1 mV | +8.9, -8.7 mV | +6.7, -6.7 mV | +7.5, -7.5 mV |
| trips at 0.6 V | +8.5, -8.5 mV | +8.1, -8.1 mV | +9.9, -9.9 mV | +6.9, -6.9 mV | +8.5, -8.5 mV |
| trips at 0.8 V | +8.9, -8.9 mV | +8.7, -8.7 mV | +10.1, -10.1 mV | +7.5, -7.5 mV | +8.7, -8.7 mV |
| hysteresis, 0.4 V to 0.8 V | 16.2 to 17.8 mV | 16.2 to 17.4 mV | 17.6 to 20.2 mV | 13.4 to 15.0 mV | 15.0 to 17.4 mV |
| offset, 0.4 V to 0.8 V | 0.0 mV | 0.0 mV | 0.1 mV | 0.0 mV | 0.0 mV |
| delay, rise and fall, slowest | 335.6 ns | 446.7 ns | 286.5 ns | 335.3 ns | 220.2 ns |

The tail currents are read at 0.6 V, where neither tail of sky130A is fully saturated. Each OUT level lies within 0.4 mV of its rail.

## Misses

The sky130A delay misses the 100 ns row at every corner and common mode, from 142 ns (ff_hot, 0.8 V) to 447 ns (ss_cold, 0.4 V). The time is spent in the latch. At ss_cold the gates of M10 and M12 alone put 180 fF on each decision node against a gm_10 of 11.8 uS, so the regeneration time constant is 61 ns with r = 1.25. Meeting the row needs the drawn latch and the PMOS pair's drains at about a quarter of their capacitance, because four times the current would put ff_hot near 50 uA.

The ihp-sg13g2 hysteresis misses the 10 mV to 30 mV row at ff_hot (1.8 mV to 2.2 mV). The latch alone, fed by two ideal current sources outside the cells, trips at i_on / i_op = 0.997 there against 0.855 at tt, so the drawn decision stage loses its positive feedback at fast and hot. On this kit the hysteresis falls with temperature (13.4 mV at -40 C and 12.2 mV at 125 C at ss, 11.0 mV at -40 C at ff), against the rise with absolute temperature that the hand model predicts.

The ihp-sg13g2 reference leaves the 0.25 uA to 0.5 uA window at ss_hot (0.54 uA) and ff_hot (0.76 uA). Its spread from ss_cold to ff_hot is 2.45, against 2.03 from the resistor alone.

The start-up branch is not free of current once the reference runs. The detector chain carries up to 20 nA (ihp-sg13g2, ff_hot), and the injection device MS4 leaks 4.6 nA there.

Every other figure meets its row: the supply current stays under 25 uA in both output states, OUT follows INP at every corner, the sky130A hysteresis lies between 13.4 mV and 20.2 mV, and the nominal offset is zero within the 0.2 mV step of the sweep. The offset rows themselves need the Monte Carlo of the trip bench.

## Simulator settings

The ihp-sg13g2 runs load every OSDI module of the kit, since the resistors are r3_cmc devices. The sky130A runs leave out ngbehavior=hsa. With it, every step of the trip sweep falls back to gmin stepping and lands on the other branch of the hysteresis (at tt and 0.4 V the up sweep tripped at -7.1 mV and the down sweep at +6.7 mV), and the latch alone shows the same. The sign-off sets ngbehavior=hsa for sky130A, so the trip bench there must cope with it.
