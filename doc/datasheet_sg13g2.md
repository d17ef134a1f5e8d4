# Comparator on ihp-sg13g2

The comparator is a continuous-time comparator with hysteresis for supply and power-on-reset monitors, drawn on ihp-sg13g2 for a 1.2 V supply. Its preamplifier has an NMOS and a PMOS input pair, so the input common mode may lie anywhere from 0.4 V to 0.8 V. The two pairs feed the decision nodes OP and ON, directly from the PMOS pair and through the mirror cmp_mirror from the NMOS pair. The decision stage cmp_latch loads them with a diode pair and a cross-coupled pair whose ratio sets the hysteresis. A self-biased amplifier and an inverter in cmp_buffer drive OUT rail to rail. The bias cmp_bias is a resistorless self-cascode current reference with a sensed start-up, mirrored to both tails, the NMOS tail through a cascode (manual page Bias reference). The cells and their layouts are described in the manual page Cells, and the schematic in Comparator schematic.

## Pins

| Pin | Direction | Description |
| --- | --- | --- |
| VDD | supply | 1.2 V |
| VSS | ground | ground and substrate |
| INP | input | non-inverting input |
| INN | input | inverting input |
| OUT | output | high when INP has risen past the upper trip point, low when it has fallen past the lower one |

The pins are labelled on Metal4 in the top cell comparator, whose LEF abstract is designs/comparator/sg13g2/comparator.lef.

## Conditions

Every row holds at the five corners of the specification, on the netlists that Magic extracted from the layouts (wiring capacitance, without resistance).

| Corner | Transistors | Temperature | Passives |
| --- | --- | --- | --- |
| tt | typical | 27 C | typical |
| ss_cold | slow | -40 C | high resistance, high capacitance |
| ss_hot | slow | 125 C | high resistance, high capacitance |
| ff_cold | fast | -40 C | low resistance, low capacitance |
| ff_hot | fast | 125 C | low resistance, low capacitance |

The mismatch rows run 40 samples with fixed seeds at tt, and the extremes rows also at ss_cold and ff_hot. The benches are described in the manual page Benches.

## Figures

The table is the one that `signoff run signoff/comparator_sg13g2.toml` wrote (spec/table.md) on commit f607a55, unchanged. Worst is the figure nearest its limit, and Least and Greatest span every corner, sample and common mode of the row.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Input offset at 0.4 V common mode, standard deviation over mismatch | at most 3 | 1.1737 | mV | tt, sigma of 40 samples | 1.1737 | 1.1737 | met |
| Input offset at 0.4 V common mode, mean plus and minus three standard deviations | at least -9, at most 9 | 3.6511 | mV | tt, 3sigma of 40 samples | -3.3911 | 3.6511 | met |
| Input offset at 0.6 V common mode, standard deviation over mismatch | at most 3 | 1.2148 | mV | tt, sigma of 40 samples | 1.2148 | 1.2148 | met |
| Input offset at 0.6 V common mode, mean plus and minus three standard deviations | at least -9, at most 9 | 3.762 | mV | tt, 3sigma of 40 samples | -3.527 | 3.762 | met |
| Input offset at 0.8 V common mode, standard deviation over mismatch | at most 3 | 1.3007 | mV | tt, sigma of 40 samples | 1.3007 | 1.3007 | met |
| Input offset at 0.8 V common mode, mean plus and minus three standard deviations | at least -9, at most 9 | 4.0195 | mV | tt, 3sigma of 40 samples | -3.7845 | 4.0195 | met |
| Hysteresis from 0.4 V to 0.8 V common mode in every mismatch sample | at least 10, at most 30 | 24.6 | mV | tt sample 19 | 19.4 | 24.6 | met |
| Input offset at 0.4 V common mode, standard deviation over mismatch at the slow-cold and fast-hot corners | at most 3 | 1.1883 | mV | ff_hot, sigma of 40 samples | 1.1772 | 1.1883 | met |
| Input offset at 0.4 V common mode, mean plus and minus three standard deviations at the slow-cold and fast-hot corners | at least -9, at most 9 | 3.6999 | mV | ff_hot, 3sigma of 40 samples | -3.4299 | 3.6999 | met |
| Input offset at 0.6 V common mode, standard deviation over mismatch at the slow-cold and fast-hot corners | at most 3 | 1.2344 | mV | ss_cold, sigma of 40 samples | 1.1959 | 1.2344 | met |
| Input offset at 0.6 V common mode, mean plus and minus three standard deviations at the slow-cold and fast-hot corners | at least -9, at most 9 | 3.8358 | mV | ss_cold, 3sigma of 40 samples | -3.5708 | 3.8358 | met |
| Input offset at 0.8 V common mode, standard deviation over mismatch at the slow-cold and fast-hot corners | at most 3 | 1.5273 | mV | ss_cold, sigma of 40 samples | 1.2283 | 1.5273 | met |
| Input offset at 0.8 V common mode, mean plus and minus three standard deviations at the slow-cold and fast-hot corners | at least -9, at most 9 | 4.672 | mV | ss_cold, 3sigma of 40 samples | -4.492 | 4.672 | met |
| Hysteresis from 0.4 V to 0.8 V common mode in every mismatch sample at the slow-cold and fast-hot corners | at least 10, at most 30 | 13.8 | mV | ff_hot sample 37 | 13.8 | 20.4 | met |
| Input offset from 0.4 V to 0.8 V common mode without mismatch | at least -9, at most 9 | 0 | mV | tt | 0 | 0 | met |
| Hysteresis from 0.4 V to 0.8 V common mode without mismatch | at least 10, at most 30 | 14.6 | mV | ff_hot | 14.6 | 25 | met |
| Delay at 10 mV overdrive past each trip point into 50 fF, at 0.4, 0.6 and 0.8 V common mode | at most 100 | 203.14 | ns | ss_cold | 91.521 | 203.14 | missed |
| Supply current in either output state | at most 25 | 21.596 | uA | ff_hot | 7.9339 | 21.596 | met |
| Layout area of the comparator | at most 3000 | 10298 | um2 | the bounding box of comparator | 10298 | 10298 | missed |
| Input offset at 0.4 V common mode, standard deviation over mismatch (stretch) | at most 1.5 | 1.1737 | mV | tt, sigma of 40 samples | 1.1737 | 1.1737 | met (stretch) |
| Input offset at 0.6 V common mode, standard deviation over mismatch (stretch) | at most 1.5 | 1.2148 | mV | tt, sigma of 40 samples | 1.2148 | 1.2148 | met (stretch) |
| Input offset at 0.8 V common mode, standard deviation over mismatch (stretch) | at most 1.5 | 1.3007 | mV | tt, sigma of 40 samples | 1.3007 | 1.3007 | met (stretch) |
| Power-supply rejection at 1 MHz (stretch) | no limit | 64.437 | dB | tt | 64.415 | 72.041 | measured (stretch) |
| Output correct 10 us after supply ramps of 1 us, 10 us and 1 ms from 0 V, with INP 50 mV above and below INN | at least 1 | 1 |  | tt | 1 | 1 | met |

## Open rows

Two rows of the specification are missed and stand on signoff/pending with their reasons.

The delay is 91.5 ns at best and 203.1 ns at worst (ss_cold) against 100 ns. With every wiring capacitor removed from the extracted netlist the slowest edge is 70.5 ns at ss_cold, so the row is lost to wiring. The decision nodes carry about 89 fF of wiring each, about half of it inside cmp_latch, and the buffer nodes Y, Z and VB cost about as much on the falling edge (run record Delay against the wiring capacitance on ihp-sg13g2).

The area is 10298 um2 against 3000 um2. The drawn cells of the committed hand sizing take 6163 um2 on their own, cmp_bias 2726 um2 of it, and the two rows of cells with their routing channel take the rest.

The start-up row is the project's own and is met at every corner. The PSRR row is a stretch row without a limit and is given for information.
