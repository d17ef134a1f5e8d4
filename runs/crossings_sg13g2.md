# Corner crossings on ihp-sg13g2

The supply and trip benches were run once without mismatch at ten crossings of the ihp-sg13g2 corners, in ngspice 45 under signoff 1.6c, on the design of commit 8a64c7f (the runs were made from commit e404e92, which adds only the configuration and the make target). The command was

    make crossings KIT=ihp-sg13g2

which runs `taskset -c 4 signoff sim signoff/crossings_sg13g2.toml BENCH --corner NAME --samples 0 -j 1` for each bench and crossing into build/crossings. It took 3 min 24 s on one core shared with another run, and exited 0. The locked rows supply_current, offset_nominal and hysteresis judge each run, and a missed row or a trip outside the sweep makes `signoff sim` exit 1, which the target reports by run after all runs.

Every cell was simulated from its schematic, the four drawn central cells included. With the top cell held to its schematic, `signoff sim` writes the schematics of all cells into the run's netlist whether or not `--schematic` is given (the netlist of the supply run at tt is the same with and without it, and the runs go ahead with no GDS in build/sg13g2). The extracted central cells were therefore not simulated at the crossings.

## Results

The supply current is given with INP 50 mV below and 50 mV above INN at 0.6 V common mode. The offset and the hysteresis are given at 0.4, 0.6 and 0.8 V common mode. The passives are those of the resistor and capacitor libraries (typ where the corner names none); the HBT library stays at typ.

| Crossing | Process | Temperature | Supply | Passives | IDD, INP below | IDD, INP above | Offset 0.4 / 0.6 / 0.8 V | Hysteresis 0.4 / 0.6 / 0.8 V |
| --- | --- | --- | --- | --- | --- | --- | --- | --- |
| ss_cold_low | ss | -40 C | 1.08 V | wcs | 7.12 uA | 7.31 uA | 0 / 0 / 0 mV | 17.4 / 17.8 / 18.6 mV |
| ff_hot_low | ff | 125 C | 1.08 V | bcs | 19.89 uA | 20.39 uA | 0 / 0 / 0 mV | 14.6 / 15.0 / 15.8 mV |
| sf_cold | sf | -40 C | 1.2 V | typ | 9.61 uA | 10.32 uA | 0 / 0 / 0 mV | 17.4 / 17.8 / 18.6 mV |
| sf_hot | sf | 125 C | 1.2 V | typ | 16.71 uA | 17.30 uA | 0 / 0 / 0 mV | 21.8 / 22.2 / 23.0 mV |
| fs_cold | fs | -40 C | 1.2 V | typ | 9.93 uA | 10.58 uA | 0 / 0 / 0 mV | 17.4 / 17.8 / 18.6 mV |
| fs_hot | fs | 125 C | 1.2 V | typ | 17.52 uA | 18.06 uA | 0 / 0 / 0 mV | 17.0 / 17.4 / 18.2 mV |
| ss_bcs_cold | ss | -40 C | 1.2 V | bcs | 9.43 uA | 9.91 uA | 0 / 0 / 0 mV | 17.4 / 18.2 / 18.6 mV |
| ss_bcs_hot | ss | 125 C | 1.2 V | bcs | 16.97 uA | 17.39 uA | 0 / 0 / 0 mV | 23.8 / 24.6 / 25.4 mV |
| ff_wcs_cold | ff | -40 C | 1.2 V | wcs | 10.17 uA | 11.09 uA | 0 / 0 / 0 mV | 17.4 / 17.8 / 18.2 mV |
| ff_wcs_hot | ff | 125 C | 1.2 V | wcs | 17.94 uA | 18.64 uA | 0 / 0 / 0 mV | 13.8 / 14.6 / 15.0 mV |

No crossing misses. Every supply current is below 25 uA, every hysteresis lies between 10 and 30 mV, every offset lies within 9 mV, and every trip lies within 12.7 mV of INN, well inside the sweep of 60 mV either side. The comparator decides at every crossing, and no bias or latch operating point had to be probed.

For comparison, the same two commands at the five corners of the specification (`taskset -c 4 signoff sim signoff/crossings_sg13g2.toml BENCH --corner NAME --samples 0 -j 1`, not part of the make target) gave these figures.

| Corner | IDD, INP below | IDD, INP above | Hysteresis 0.4 / 0.6 / 0.8 V |
| --- | --- | --- | --- |
| tt | 12.47 uA | 13.09 uA | 21.8 / 22.2 / 23.0 mV |
| ss_cold | 7.93 uA | 8.41 uA | 17.4 / 17.8 / 18.2 mV |
| ss_hot | 14.28 uA | 14.72 uA | 23.4 / 24.2 / 25.0 mV |
| ff_cold | 11.95 uA | 12.87 uA | 17.8 / 18.2 / 18.6 mV |
| ff_hot | 20.92 uA | 21.60 uA | 14.6 / 15.0 / 15.8 mV |

Two crossings widen the range of the hysteresis beyond the corners of the specification. ss_bcs_hot reads 25.4 mV at 0.8 V against 25.0 mV at ss_hot, and ff_wcs_hot reads 13.8 mV at 0.4 V against 14.6 mV at ff_hot. The greatest supply current stays that of ff_hot (21.60 uA), because the low supply at ff_hot_low lowers it by about 1 uA.

## Extracted comparator

Once the whole comparator was drawn, the same target was run again on commit f607a55 with the layouts of build/sg13g2 (`make crossings KIT=ihp-sg13g2`, on two cores shared with a sign-off run). Every run now simulated the top cell as Magic extracted it, as the header of each run's cell netlist says. Every supply current and every hysteresis at the five common modes equals the schematic figure of the table above to the printed digits, because the extraction adds capacitance only and both benches are operating points and DC sweeps. No crossing misses after extraction either. The delay, which the wiring does change, was not run at the crossings.

## Mismatch at ss_bcs_hot

ss_bcs_hot, the crossing with the widest hysteresis, was also run with 40 mismatch samples (`taskset -c 4 signoff sim signoff/crossings_sg13g2.toml trip --corner ss_bcs_hot --samples 40 -j 1`, 537 s on one core shared with the make target). Every mismatch row of the specification is met there.

| Figure | 0.4 V | 0.6 V | 0.8 V |
| --- | --- | --- | --- |
| offset sigma | 1.31 mV | 1.33 mV | 1.37 mV |
| offset, mean less 3 sigma | -4.09 mV | -4.16 mV | -4.27 mV |
| offset, mean plus 3 sigma | 3.76 mV | 3.81 mV | 3.92 mV |

The hysteresis of the samples runs from 22.6 to 26.6 mV over the five common modes, the widest in sample 34, 3.4 mV inside the 30 mV limit. The offset sigma also meets the stretch bar of 1.5 mV at all three common modes.

## Limits of these runs

The offset without mismatch is 0 at every crossing, because the circuit is symmetric, so the offset criterion only shows that the sweep found both trips. The offset rows of the specification are mismatch spreads, and the nominal runs do not test them. Mismatch was run at ss_bcs_hot only, and the other nine crossings have no mismatch figures. The trips are read on the 0.2 mV grid of the DC sweep, so each hysteresis is known to about 0.4 mV. The trip bench took about 7.5 s a run, not 1 s.
`signoff validate` also accepts sf and fs corners with res, cap and hbt set, but those forms were not run.
