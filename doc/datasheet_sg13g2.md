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

The table is the one that `signoff run signoff/comparator_sg13g2.toml` wrote (spec/table.md) on commit 54573b0 in the CI run of that commit, unchanged. Worst is the figure nearest its limit, and Least and Greatest span every corner, sample and common mode of the row.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Input offset at 0.4 V common mode, standard deviation over mismatch | at most 3 | 1.4588 | mV | tt, sigma of 40 samples | 1.4588 | 1.4588 | met |
| Input offset at 0.4 V common mode, mean plus and minus three standard deviations | at least -9, at most 9 | 4.6815 | mV | tt, 3sigma of 40 samples | -4.0715 | 4.6815 | met |
| Input offset at 0.6 V common mode, standard deviation over mismatch | at most 3 | 1.4633 | mV | tt, sigma of 40 samples | 1.4633 | 1.4633 | met |
| Input offset at 0.6 V common mode, mean plus and minus three standard deviations | at least -9, at most 9 | 4.675 | mV | tt, 3sigma of 40 samples | -4.105 | 4.675 | met |
| Input offset at 0.8 V common mode, standard deviation over mismatch | at most 3 | 1.5105 | mV | tt, sigma of 40 samples | 1.5105 | 1.5105 | met |
| Input offset at 0.8 V common mode, mean plus and minus three standard deviations | at least -9, at most 9 | 4.8364 | mV | tt, 3sigma of 40 samples | -4.2264 | 4.8364 | met |
| Hysteresis from 0.4 V to 0.8 V common mode in every mismatch sample | at least 10, at most 30 | 26 | mV | tt sample 8 | 19.8 | 26 | met |
| Input offset at 0.4 V common mode, standard deviation over mismatch at the slow-cold and fast-hot corners | at most 3 | 1.5155 | mV | ff_hot, sigma of 40 samples | 1.3894 | 1.5155 | met |
| Input offset at 0.4 V common mode, mean plus and minus three standard deviations at the slow-cold and fast-hot corners | at least -9, at most 9 | 4.8641 | mV | ff_hot, 3sigma of 40 samples | -4.2291 | 4.8641 | met |
| Input offset at 0.6 V common mode, standard deviation over mismatch at the slow-cold and fast-hot corners | at most 3 | 1.507 | mV | ff_hot, sigma of 40 samples | 1.4283 | 1.507 | met |
| Input offset at 0.6 V common mode, mean plus and minus three standard deviations at the slow-cold and fast-hot corners | at least -9, at most 9 | 4.8311 | mV | ff_hot, 3sigma of 40 samples | -4.2111 | 4.8311 | met |
| Input offset at 0.8 V common mode, standard deviation over mismatch at the slow-cold and fast-hot corners | at most 3 | 1.6984 | mV | ss_cold, sigma of 40 samples | 1.5278 | 1.6984 | met |
| Input offset at 0.8 V common mode, mean plus and minus three standard deviations at the slow-cold and fast-hot corners | at least -9, at most 9 | 5.4002 | mV | ss_cold, 3sigma of 40 samples | -4.7902 | 5.4002 | met |
| Hysteresis from 0.4 V to 0.8 V common mode in every mismatch sample at the slow-cold and fast-hot corners | at least 10, at most 30 | 12.2 | mV | ff_hot sample 7 | 12.2 | 23.6 | met |
| Input offset from 0.4 V to 0.8 V common mode without mismatch | at least -9, at most 9 | 0.1 | mV | ss_cold | 0 | 0.1 | met |
| Hysteresis from 0.4 V to 0.8 V common mode without mismatch | at least 10, at most 30 | 13.8 | mV | ff_hot | 13.8 | 25.4 | met |
| Delay at 10 mV overdrive past each trip point into 50 fF, at 0.4, 0.6 and 0.8 V common mode | at most 100 | 198.7 | ns | ss_hot | 87.319 | 198.7 | missed |
| Supply current in either output state | at most 25 | 17.943 | uA | ff_hot | 14.194 | 17.943 | met |
| Layout area of the comparator | at most 3000 | 8440.5 | um2 | the bounding box of comparator | 8440.5 | 8440.5 | missed |
| Input offset at 0.4 V common mode, standard deviation over mismatch (stretch) | at most 1.5 | 1.4588 | mV | tt, sigma of 40 samples | 1.4588 | 1.4588 | met (stretch) |
| Input offset at 0.6 V common mode, standard deviation over mismatch (stretch) | at most 1.5 | 1.4633 | mV | tt, sigma of 40 samples | 1.4633 | 1.4633 | met (stretch) |
| Input offset at 0.8 V common mode, standard deviation over mismatch (stretch) | at most 1.5 | 1.5105 | mV | tt, sigma of 40 samples | 1.5105 | 1.5105 | missed (stretch) |
| Power-supply rejection at 1 MHz (stretch) | no limit | 69.345 | dB | tt | 68.784 | 72.041 | measured (stretch) |
| Reference current 10 us after supply ramps of 1 us, 100 us and 1 ms from 0 V and after a dip to 0.5 V, in percent of its value 100 us after, with a final current under 50 nA read as 0 | at least 90 | 100 | % | tt | 100 | 100 | met |
| Output correct 10 us after the same ramps and dip, with INP 50 mV above and below INN | at least 1 | 1 |  | tt | 1 | 1 | met |
| Change of the reference current between 50 us and 100 us after each ramp and the dip | at least -1, at most 1 | 0 | % | tt | 0 | 0 | met |
| Reference current 100 us after each ramp and the dip, read through the copy of MP1 | at least 0.25, at most 0.5 | 0.43 | uA | ss_hot | 0.36811 | 0.43 | met |

## Open rows

Two rows of the specification are missed and stand on signoff/pending with their reasons.

The delay is 87.3 ns at best and 198.7 ns at worst (ss_hot) against 100 ns, 27 of its 30 values over the limit. The flatter reference has not brought it down, because the wiring of the decision nodes and of the buffer nodes Y, Z and VB sets most of it and the top cell still has its routing channel (earlier run record Delay against the wiring capacitance on ihp-sg13g2).

The area is 8440.52 um2 against 3000 um2. The drawn cells take 4371.28 um2 on their own, cmp_bias 619.25 um2 of it in compact rows without a resistor, and the two rows of cells with their routing channel take the rest.

The start-up rows are the project's own. The reference reads at least 90% of its final current 10 us after every ramp and the dip, OUT is correct, the reference settles within 1% and lies between 0.25 uA and 0.5 uA at every corner. The PSRR row is a stretch row without a limit and is given for information.
