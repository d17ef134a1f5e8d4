# Start-up of the self-cascode reference

The start-up bench was run with `signoff sim` in ngspice 45 on the schematic of the comparator on both kits, one ngspice thread a run, with the netlists and the start-up bench of commit 718de10 (the runs themselves were made in a scratch checkout whose netlists and bench decks equal that commit's, comments aside). The start-up pull-up MS1 has its gate on VCN, and on sky130A it is 1 x 1 um x 4 um. The bench reads the current of MP1 through a copy of MP1 held at VBP (manual page Benches, section Start-up). Each run covers the 1 us, 100 us and 1 ms ramps and the dip to 0.5 V, each with INP 50 mV above INN and then below.

Each figure is reference_pct, the current 10 us after the end of the ramp or the dip in percent of its value 100 us after, which the bench sets to 0 where that final value is under 50 nA. The startup row needs at least 90%.

## Corners of the specification

    taskset -c 4,5 signoff sim signoff/comparator_sg13g2.toml startup --schematic -j 2
    taskset -c 6,7 signoff sim signoff/comparator_sky130.toml startup -j 2

| Kit | Corner | Lowest reading over the four events | Final current |
| --- | --- | --- | --- |
| ihp-sg13g2 | tt | 100 | 0.410 uA |
| ihp-sg13g2 | ss_cold | 100 | 0.421 uA |
| ihp-sg13g2 | ss_hot | 100 | 0.430 uA |
| ihp-sg13g2 | ff_cold | 100 | 0.368 uA |
| ihp-sg13g2 | ff_hot | 100 | 0.423 uA |
| sky130A | tt | 100 | 0.377 uA |
| sky130A | ss_cold | 100 | 0.367 uA |
| sky130A | ss_hot | 100 | 0.414 uA |
| sky130A | ff_cold | 100 | 0.388 uA |
| sky130A | ff_hot | 100 | 0.461 uA |

OUT was correct in every run, the startup_settled and startup_reference rows were met at every corner, and every run read the reference at 100% just before the dip.

The first form of the start-up had MS1 on VBN. On the sky130A schematic it missed the startup row at tt, ss_cold and ff_cold (0.12% to 0.83% after the fast ramps, and no start after the 1 ms ramp at ss_cold and ff_cold), because VBN, which nothing holds while MC3 is off, rose with VDD in the zero state (0.85 V at 1.8 V) and MS1 never lifted SX. VCN is held by the diode MCB, so MS1 on VCN is on hard in the zero state. With MS1 at 1 x 20 um on VCN the reference still missed after the fast ramps at ss_cold and ff_cold at 1.62 V (0.47% and 4.5%), and at 1 x 8 um it missed in 7 readings of the 40 samples at ss_cold and 1.62 V (13% at worst), so MS1 of sky130A is 4 um long. On the ihp-sg13g2 schematic the 1 us ramp at ss_cold stopped with a time step too small on OUT at a largest step of 50 ns, so the bench steps that ramp by 20 ns.

## Crossings at 10% low supply

    taskset -c 4,5 signoff sim signoff/comparator_sg13g2.toml startup --schematic --corner ss_cold,ff_hot --at vdd=1.08 -j 2
    taskset -c 6,7 signoff sim signoff/comparator_sky130.toml startup --corner ss_cold,ff_hot --at vdd=1.62 -j 2

| Kit | Crossing | Lowest reading | Final current |
| --- | --- | --- | --- |
| ihp-sg13g2 | ss_cold at 1.08 V | 100 | 0.417 uA |
| ihp-sg13g2 | ff_hot at 1.08 V | 100 | 0.420 uA |
| sky130A | ss_cold at 1.62 V | 100 | 0.366 uA |
| sky130A | ff_hot at 1.62 V | 100 | 0.460 uA |

## Mismatch at ss_cold

    taskset -c A,B signoff sim MC_KIT startup [--schematic] --corner ss_cold [--at vdd=LOW] -j 2

MC_KIT is a scratch configuration (not committed) that holds the kit's sign-off configuration without its faults, with one more row on reference_pct at ss_cold with samples = 40. The seeds are signoff's fixed seeds 1 to 40. LOW is 1.08 V on ihp-sg13g2 and 1.62 V on sky130A.

| Kit | Supply | Samples run to the end | Lowest reading | Final current of the running reference |
| --- | --- | --- | --- | --- |
| ihp-sg13g2 | 1.2 V | 38 of 40 | 100 | 0.299 uA to 0.554 uA |
| ihp-sg13g2 | 1.08 V | 38 of 40 | 100 | 0.296 uA to 0.549 uA |
| sky130A | 1.8 V | 40 of 40 | 100 | 0.218 uA to 0.520 uA |
| sky130A | 1.62 V | 40 of 40 | 100 | 0.217 uA to 0.519 uA |

On ihp-sg13g2 two samples at each supply stopped with a time step too small on OUT during the 1 ms ramp, so the start-up of those samples is not measured.

## Start-up branch once running

The printouts of the bias bench (tests/cases/bias_points, run Reference and tail currents of the self-cascode bias) give the drain current of the injector MS3 and of the pull-up MS1 with the reference running, at 0.6 V and OUT high.

| Corner | MS3, ihp-sg13g2 | MS1, ihp-sg13g2 | MS3, sky130A | MS1, sky130A |
| --- | --- | --- | --- | --- |
| tt | 5.5 fA | 57.8 nA | under 1 fA | 51.5 nA |
| ss_cold | under 1 fA | 28.6 nA | under 1 fA | 1.6 nA |
| ss_hot | 0.64 pA | 23.7 nA | under 1 fA | 167.3 nA |
| ff_cold | under 1 fA | 138.4 nA | under 1 fA | 9.5 nA |
| ff_hot | 0.38 nA | 85.5 nA | under 1 fA | 399.7 nA |

The injector carries at most 0.09% of the reference (ihp-sg13g2 ff_hot), under the bound of 1%. The sense branch, MS1 into MS2, does not feed the reference, and its current (up to 38% of the reference on ihp-sg13g2 and 88% on sky130A, at ff_cold and ff_hot) is counted in the supply budget.

## Without the start-up branch

The same corner commands were run in a copy of commit 9d7824b with the dead_start patch of that commit applied, which takes MS1, MS2 and MS3 out of the netlists of cmp_bias, with -j 2 over the five corners in one command (63.5 s on ihp-sg13g2, 35.6 s on sky130A).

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

The mismatch sets on the extracted ihp-sg13g2 comparator, any extracted sky130A run (the top cell has no layout), the other crossings of both kits, ramps that do not start at 0 V, and dips to levels other than 0.5 V.
