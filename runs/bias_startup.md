# Start-up of the self-cascode reference

The start-up bench was run with `signoff sim` in ngspice 45 on the schematic of the comparator on both kits, with the bench and configurations of commit 9d7824b (the bench and configurations of 1b9e23d are the same), on cores 2 and 3 of an 8-core machine, one ngspice thread a run. The reference is the resistorless self-cascode reference of cmp_bias with its start-up branch MS1, MS2 and MS3, as committed on 5f74323. The bench reads the current of MP1 through a copy of MP1 held at VBP (manual page Benches, section Start-up). Each run covers the 1 us, 100 us and 1 ms ramps and the dip to 0.5 V, each with INP 50 mV above INN and then below.

In the tables, each cell gives reference_pct, the current 10 us after the end of the ramp or the dip in percent of its value 100 us after, which the bench sets to 0 where that final value is under 50 nA. The startup row needs at least 90%.

## Corners of the specification

    PYTHONPATH=$PWD taskset -c 2,3 signoff sim signoff/comparator_sg13g2.toml startup --schematic --corner CORNER -j 1
    PYTHONPATH=$PWD taskset -c 2,3 signoff sim signoff/comparator_sky130.toml startup --corner CORNER -j 1

| Kit | Corner | 1 us ramp | 100 us ramp | 1 ms ramp | Dip | Final current | Time |
| --- | --- | --- | --- | --- | --- | --- | --- |
| ihp-sg13g2 | tt | 100 | 100 | 100 | 100 | 0.410 uA | 22.7 s |
| ihp-sg13g2 | ss_cold | 100 | 100 | 100 | 100 | 0.421 uA | 22.3 s |
| ihp-sg13g2 | ss_hot | 100 | 100 | 100 | 100 | 0.430 uA | 22.2 s |
| ihp-sg13g2 | ff_cold | 100 | 100 | 100 | 100 | 0.368 uA | 22.7 s |
| ihp-sg13g2 | ff_hot | 100 | 100 | 100 | 100 | 0.423 uA | 22.1 s |
| sky130A | tt | 100 | 0.83 | 100 | 100 | 0.377 uA | 13.0 s |
| sky130A | ss_cold | 0.22 | 0.12 | 0 (0.04 nA) | 100 | 0.367 uA | 12.9 s |
| sky130A | ss_hot | 100 | 100 | 100 | 100 | 0.414 uA | 13.0 s |
| sky130A | ff_cold | 0.22 | 0 (0.22 nA) | 0 (0.22 nA) | 100 | 0.388 uA | 12.9 s |
| sky130A | ff_hot | 100 | 100 | 100 | 100 | 0.461 uA | 12.9 s |

The final current is that of a run where the reference started. A 0 names the current at the end of the hold. OUT was correct in all eight runs at every corner of both kits, including the sky130A runs in which the reference never started. The reference ran at 100% just before the dip at every corner. With the truncation error tightened to trtol 1 (commit c7ee32a, since returned to the default) the sky130A reference at ss_cold had not started before the dip (0.6% of its final value) and read 1.05% after it, which shows how much a start near the zero state moves with the numerics.

The figure reference_drift_pct lay within 0.001% wherever the reference ran through the whole hold. At sky130A ss_cold the reference started between 50 us and 100 us after the 100 us ramp, and that run's drift of 99.9% also misses the startup_settled row.

The time is the wall time of the whole command. The same bench took 27.6 s at tt on the extracted ihp-sg13g2 comparator (the same command without --schematic, with the layouts of this worktree built by `make cells KIT=ihp-sg13g2`, whose DRC and LVS were not run here), with the same figures to 0.002 uA.

On the sky130A schematic the reference misses the startup row at tt, ss_cold and ff_cold. At ss_cold after the 1 ms ramp, a scratch deck that also saved the start-up nodes showed VBN rising with VDD in the zero state (0.44 V at a VDD of 0.9 V, 0.85 V at 1.8 V), so the pull-up MS1, whose gate is VBN, never lifts SX above 0.12 V and MS3 stays off. The reference settles under 0.1 nA with NG at 0.39 V, where MS2 already holds SX low. The start-up branch therefore hands over below the unstable middle point on this kit. On ihp-sg13g2 a scratch deck that read the time of the last rise through 90% at tt, ss_cold and ff_hot found it at most 0.75 us after the end of the 1 us ramp and before the end of the two slower ramps.

## Crossings at 10% low supply

    PYTHONPATH=$PWD taskset -c 2,3 signoff sim CROSSINGS startup --schematic --corner ss_cold_low,ff_hot_low -j 2
    PYTHONPATH=$PWD taskset -c 2,3 signoff sim signoff/comparator_sky130.toml startup --corner CORNER --at vdd=1.62 -j 1

CROSSINGS is a scratch configuration (not committed) that holds the library and corners of signoff/crossings_sg13g2.toml with the start-up bench, its include and the startup and startup_output rows. On sky130A, ss_cold and ff_hot were run with VDD at 1.62 V.

| Kit | Crossing | 1 us ramp | 100 us ramp | 1 ms ramp | Dip | Final current |
| --- | --- | --- | --- | --- | --- | --- |
| ihp-sg13g2 | ss_cold_low, 1.08 V | 100 | 100 | 100 | 100 | 0.417 uA |
| ihp-sg13g2 | ff_hot_low, 1.08 V | 100 | 100 | 100 | 100 | 0.420 uA |
| sky130A | ss_cold at 1.62 V | 0 | 0 | 0 | 0 | under 0.05 nA in every run |
| sky130A | ff_hot at 1.62 V | 100 | 100 | 100 | 100 | 0.460 uA |

At sky130A ss_cold and 1.62 V the reference starts in none of the four runs, the dip run included, since it had not started before the dip.

## Mismatch at ss_cold

    PYTHONPATH=$PWD taskset -c 2,3 signoff sim MC_KIT startup [--schematic] --corner ss_cold --samples 40 [--at vdd=LOW] -j 2

MC_KIT is a scratch configuration (not committed) that holds the library and include of the kit's sign-off with the startup and startup_output rows at ss_cold, each with samples = 40. The seeds are signoff's fixed seeds 1 to 40. LOW is 1.08 V on ihp-sg13g2 and 1.62 V on sky130A. A sample fails where any of its four readings is under 90%.

| Kit | Supply | Samples failing | Under 90% (1 us, 100 us, 1 ms, dip) | No start (1 us, 100 us, 1 ms, dip) | Final current of the running reference | Time |
| --- | --- | --- | --- | --- | --- | --- |
| ihp-sg13g2 | 1.2 V | 0 of 40 | 0, 0, 0, 0 | 0, 0, 0, 0 | 0.299 uA to 0.554 uA | 442 s |
| ihp-sg13g2 | 1.08 V | 0 of 38 | 0, 0, 0, 0 | 0, 0, 0, 0 | 0.296 uA to 0.526 uA | 460 s |
| sky130A | 1.8 V | 40 of 40 | 40, 40, 40, 21 | 0, 20, 40, 2 | 0.218 uA to 0.520 uA | 261 s |
| sky130A | 1.62 V | 40 of 40 | 40, 40, 40, 40 | 40, 40, 40, 40 | none started | 455 s |

A no start is a final current under 50 nA. Two ihp-sg13g2 samples at 1.08 V (15 and 26) stopped with a time step too small, on VBP during the 1 us ramp and on OUT during the 10 us ramp before the dip, so that set has 38 samples, and the sign-off would count each such run as a failure. The two sky130A sets and the ihp-sg13g2 set at 1.2 V lost no run. The ihp-sg13g2 set at 1.08 V and the sky130A set at 1.62 V ran beside other work on the same two cores, so their times are long. In the 21 sky130A samples whose dip reading is under 90%, the reference had not started before the dip (at most 29% of its final current), so those runs test a first start. OUT was correct in every run of every sample, except at sky130A ss_cold and 1.62 V, where it was wrong in 63 of 320 runs in 34 samples (after the 1 us and 100 us ramps only). The final current includes the mismatch of the bench's copy of MP1, so its spread is a little wider than that of MP1. Over mismatch it reaches 0.554 uA, above the 0.25 uA to 0.5 uA of the startup_reference row, which the sign-off applies without mismatch only.

With a step of at most 500 ns on the 1 ms ramp, an earlier run of the ihp-sg13g2 set at 1.2 V stopped in 4 of the 40 samples (3, 10, 11 and 22) with a time step too small on OUT, with INP below INN. Steps of 100 ns and 200 ns passed all four, 1 us stopped sample 10 again, so the bench steps the 1 ms ramp by 200 ns. A tighter truncation error (trtol 1) lost one sample in each ihp-sg13g2 set and raised the time of a set from 442 s to 711 s, so the bench keeps the default.

## Start-up branch once running

A scratch deck (not committed) ramped VDD in 10 us, ran for 100 us more and read the drain current of MS3 and the current of MP1 at the end, with the bench's copy of MP1 beside it.

    PYTHONPATH=$PWD taskset -c 2,3 signoff sim LEAK_KIT leak [--schematic] --corner tt,ss_cold,ss_hot,ff_cold,ff_hot -j 1

| Corner | MS3 on ihp-sg13g2 | Share of the reference | MS3 on sky130A | Share of the reference |
| --- | --- | --- | --- | --- |
| tt | 6.2 fA | 0.000002% | under 1 fA | under 0.000001% |
| ss_cold | under 1 fA | under 0.000001% | under 1 fA | under 0.000001% |
| ss_hot | 0.70 pA | 0.0002% | under 1 fA | under 0.000001% |
| ff_cold | under 1 fA | under 0.000001% | under 1 fA | under 0.000001% |
| ff_hot | 0.43 nA | 0.10% | 0.02 fA | under 0.000001% |

The branch stays under the 1% bound at every corner of both kits. The copy of MP1 carried 1.0000 to 1.0002 times the current of MP1 at every corner of both kits.

## Without the start-up branch

The same corner commands were run in a copy of commit 9d7824b with tests/faults/dead_start.patch applied, which takes MS1, MS2 and MS3 out of the netlists of cmp_bias, with -j 2 over the five corners in one command (63.5 s on ihp-sg13g2, 35.6 s on sky130A).

| Kit | Corner | 1 us ramp | 100 us ramp | 1 ms ramp | Dip |
| --- | --- | --- | --- | --- | --- |
| ihp-sg13g2 | tt | 100 | 100 | 100 | 100 |
| ihp-sg13g2 | ss_cold | 0 | 0 | 0 | 0 |
| ihp-sg13g2 | ss_hot | 100 | 100 | 100 | 100 |
| ihp-sg13g2 | ff_cold | 0.05 | 100 | 100 | 100 |
| ihp-sg13g2 | ff_hot | 100 | 100 | 100 | 100 |
| sky130A | every corner | 0 | 0 | 0 | 0 |

On ihp-sg13g2 the reference starts without its start-up branch at tt, ss_hot and ff_hot, and at ff_cold late after the 1 us ramp only. It stays off at ss_cold, under 13 pA at the end of every run. The dead_start fault is therefore caught on the ihp-sg13g2 schematic at ss_cold and ff_cold. On sky130A the reference stays under 0.3 nA at every corner, so the fault is caught at ss_hot and ff_hot, the two corners where the design passes. OUT was correct in every run, so only the reading of the reference shows the dead reference.

## Not run

The mismatch sets on the extracted ihp-sg13g2 comparator, any extracted sky130A run (the top cell has no layout), the other crossings of ihp-sg13g2 and sky130A, ramps that do not start at 0 V, dips to levels other than 0.5 V, and a whole `signoff run` of either configuration.
