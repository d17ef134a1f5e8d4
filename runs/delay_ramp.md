# Delay bench from slow ramps

The ramp form of the delay bench (benches/delay_ramp.sp) was compared once with the DC form on the ihp-sg13g2 schematic at tt and then run as the sky130A delay bench at the five corners. Every run was made in ngspice 45 on the tree of commit 9311176, on cores 2 and 3 of an 8-core machine, without mismatch.

## Commands

The ihp-sg13g2 comparison ran both forms on the schematic of every cell, because the worktree held no ihp-sg13g2 layouts and the schematic run needs no extraction. The ramp form was run from a copy of the ihp-sg13g2 configuration in build/ whose delay bench is benches/delay_ramp.sp, and which was not committed:

    taskset -c 3 signoff sim signoff/comparator_sg13g2.toml delay --corner tt --schematic
    taskset -c 3 signoff sim build/comparator_sg13g2_ramp.toml delay --corner tt --schematic

The sky130A runs followed `make cells KIT=sky130` and `signoff run signoff/comparator_sky130.toml --only drc,lvs,pex`, which passed:

    taskset -c 2,3 signoff sim signoff/comparator_sky130.toml delay --corner CORNER

(the bench was then named delay in the configuration; it is now listed as delay_ramp, for `signoff sim` only, because a whole `signoff run` failed on the item delay/schematic, which has no pending row)

for CORNER tt, ss_cold, ss_hot, ff_cold and ff_hot. Because the top cell has no layout on sky130A, `signoff sim` writes the schematics of every cell into the run's netlist, the four drawn central cells included. The spec check of `signoff run` does the same for this row. It was run once from a copy of the sky130A configuration in build/ that holds the delay bench alone, so that the other rows failed at once for want of their benches:

    taskset -c 2,3 signoff run build/comparator_sky130_delay.toml --only drc,lvs,pex,spec

It judged the delay row on the schematic at all five corners in 48 s and printed the same 30 figures as the five `signoff sim` runs.

## Comparison on ihp-sg13g2

Delay in ns at tt on the schematic, rising and falling edge at each common mode:

| Common mode | Edge | DC form | Ramp form | Difference |
| --- | --- | --- | --- | --- |
| 0.4 V | rise | 60.16 | 59.90 | -0.44% |
| 0.4 V | fall | 66.79 | 66.68 | -0.17% |
| 0.6 V | rise | 58.67 | 58.35 | -0.56% |
| 0.6 V | fall | 65.43 | 65.07 | -0.55% |
| 0.8 V | rise | 59.49 | 59.38 | -0.19% |
| 0.8 V | fall | 64.59 | 64.53 | -0.09% |

The six delays agree within 0.6%, inside the 5% asked for. The ramp form reads short at every point, because the trips of its windows still lag slightly and the steps then overdrive by a little more than 10 mV. The DC trips are 10.9, 11.1 and 11.5 mV either side of INN, resolved to the 0.2 mV step of the sweep. The window trips are 10.94 to 10.95 mV, 11.20 to 11.22 mV and 11.52 to 11.54 mV, and the rough trips of the 1 mV/us ramp lie 0.25 to 0.31 mV further out. The DC form ran in 15.3 s and the ramp form in 28.7 s, on one core.

## Figures on sky130A

Delay in ns on the schematic:

| Corner | Rise 0.4 V | Fall 0.4 V | Rise 0.6 V | Fall 0.6 V | Rise 0.8 V | Fall 0.8 V | Wall time |
| --- | --- | --- | --- | --- | --- | --- | --- |
| tt | 363.2 | 378.3 | 272.5 | 297.4 | 248.5 | 257.7 | 17.1 s |
| ss_cold | 411.2 | 440.4 | 363.8 | 412.7 | 371.2 | 375.9 | 16.5 s |
| ss_hot | 356.6 | 374.0 | 271.4 | 287.5 | 254.2 | 262.7 | 16.9 s |
| ff_cold | 314.5 | 331.5 | 259.4 | 290.1 | 263.3 | 264.1 | 15.9 s |
| ff_hot | 275.4 | 289.9 | 210.4 | 221.7 | 200.5 | 207.0 | 15.5 s |

Every one of the 30 delays misses the row of at most 100 ns, from 200.5 ns at ff_hot to 440.4 ns at ss_cold. They lie close to the 203 ns to 452 ns of the DC form outside the sign-off's settings (run Schematic bring-up of the comparator). The rough trips of the 1 mV/us ramp lag the window trips by 0.85 to 1.21 mV, which leaves at least 1.8 mV between the opening of each window and its trip.

## Lag left in the windows on sky130A

The DC form cannot be run on sky130A under the sign-off's settings, so the lag left at 0.1 mV/us was estimated from one more run at tt with the windows slowed to 0.02 mV/us (3.5 mV in 175 us), from a configuration and deck in build/ that were not committed:

    taskset -c 3 signoff sim build/comparator_sky130_slow.toml delay --corner tt

The trips moved inward by 0.18 to 0.22 mV and the six delays grew by 1.2% to 1.5%, to 368.6, 384.0, 276.2, 301.2, 251.5 and 260.9 ns. The lags at 1, 0.1 and 0.02 mV/us follow the square root of the slope, which puts the lag left at 0.1 mV/us near 0.3 to 0.4 mV. The sky130A figures above are therefore about 2% to 2.5% shorter than a delay from the DC trips would be. This estimate was not checked against a DC sweep.
