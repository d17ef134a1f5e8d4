# Benches

The benches are plain ngspice decks in benches/, each with a title line. They instantiate the top cell comparator by name (the latch bench cmp_latch alone), feed it from {vdd} and print every figure as `name = number`. The sign-off supplies the models, the temperature, the mismatch seed and the cells, with the extracted netlists of the drawn cells and the schematics of the others. The common mode is changed with alterparam and reset inside one run, which keeps the run's mismatch sample.

| Bench | Method | Prints |
| --- | --- | --- |
| trip | INN at 0.4 V to 0.8 V in 0.1 V steps. INP swept by DC from 60 mV below INN to 60 mV above and back in 0.2 mV steps, each sweep starting on the far side so that it follows one branch of the hysteresis. The trips are where OUT crosses VDD/2, interpolated. | offset_mv and hyst_mv at each common mode, offset_0v4_mv, offset_0v6_mv and offset_0v8_mv |
| trip_ramp | the same common-mode points, with INP ramped at 1 mV/us from 60 mV below INN to 60 mV above and back in one transient | offset_mv and hyst_mv at each common mode, offset_0v4_mv, offset_0v6_mv and offset_0v8_mv |
| delay | at 0.4, 0.6 and 0.8 V the DC trip sweeps first, then INP steps with a 1 ns edge from 10 mV below the lower trip to 10 mV above the upper trip and back, 50 fF on OUT. The delay runs from the input midpoint to OUT at VDD/2. | delay_ns for each edge and common mode |
| delay_ramp | the steps, load and delay of the delay bench at the same common-mode points, with the trips from ramps of INP. A ramp at 1 mV/us from 60 mV below INN to 60 mV above and back finds the trips roughly, and windows of 3.5 mV at 0.1 mV/us, which open 3 mV before each rough trip, find them again. | delay_ns for each edge and common mode |
| supply | operating points at 0.4, 0.6 and 0.8 V, each with INP 50 mV below and then 50 mV above INN | idd_ua for each output state at each common mode, six in all |
| latch | cmp_latch alone, fed by two currents into OP and ON at totals of 2, 4 and 8 uA, whose share ramps from -0.5 to 0.5 and back over 2 ms each way (see Decision stage, section Latch-alone bench) | r_eff_up_NUA and r_eff_down_NUA, the current ratio at which OP and ON cross in each direction |
| psrr | INN at 0.6 V. A ramp of INP at 1 mV/us from 20 mV below INN to 20 mV above and back finds the trips roughly. Windows of 1.5 mV at 0.1 mV/us then cross each trip, first without ripple and then with a 1 MHz ripple of 20 mV amplitude on VDD at eight phases 45 degrees apart, so that one run trips near the worst phase. PSRR is the ripple over the largest shift of either trip, in dB. | psrr_db |
| startup | VDD ramped from 0 V to {vdd} in 1 us, 100 us and 1 ms, and a dip from {vdd} to 0.5 V and back 50 us after a 10 us ramp, each with INP 50 mV above INN at 0.6 V and then 50 mV below. OUT is read 10 us after the end of each ramp and of the dip. With INP above INN the current of MP1 of the reference is also read then, and 50 us and 100 us after. | startup_ok for each of the eight runs, and reference_pct, reference_drift_pct and reference_ua for the four runs with INP above INN, and reference_before_dip_pct |

The offset is the mean of the two trips less the common mode and the hysteresis their difference, both rounded to 1 uV, because exact symmetry otherwise leaves residues near 1e-16 mV that read as a missing unit prefix.

## Ramp form on sky130A

Under the sign-off's ngspice settings the DC sweep of the sky130A comparator falls back to gmin stepping at every step and jumps to the other branch, so the hysteresis reads negative and a run takes about 9 minutes (run DC trip bench on the sky130A schematic). The sky130A configuration therefore runs trip_ramp as its trip bench and delay_ramp as its delay bench, so the delay row is measured at every corner and common mode. Each trip lags the ramp by the delay times the slope. On trip_ramp this widens the hysteresis by about twice the delay in mV per us (about 0.8 mV at 400 ns) and leaves the offset alone.

In delay_ramp the lag would add to the 10 mV overdrive of the steps and shorten the delay, so each trip is found again at a tenth of the slope. At 1 mV/us the trips lag by 0.25 to 0.31 mV on the ihp-sg13g2 schematic at tt and by 0.85 to 1.21 mV on the sky130A schematic, which leaves the windows at least 1.8 mV of lead. At tt on the ihp-sg13g2 schematic the six delays lie 0.1% to 0.6% under those of the delay bench (run Delay bench from slow ramps) and 0.03% to 0.9% under those of the bring-up transient (run Delay routes on the sky130A schematic with the self-cascode bias). On sky130A, where the DC form cannot be run, windows at 0.02 mV/us instead of 0.1 mV/us move the trips by 0.18 to 0.22 mV and lengthen the delays by 1.2% to 1.5% at tt. The lags at the three slopes follow the square root of the slope, which puts the lag left at 0.1 mV/us near 0.3 to 0.4 mV, so delay_ramp reads about 2% to 2.5% short on sky130A. The figures are in the run record Delay bench from slow ramps.

## Supply ripple

The ripple moves each trip by about 10 uV on the ihp-sg13g2 schematic, which is close to the error of the trips themselves at the bench's 40 ns step. Shifts under 5 uV therefore read as 5 uV, and psrr_db is at most 72.0 dB. The eight phases leave the worst phase at most 22.5 degrees away from a sampled one. The figure moves by 1.5 to 2 dB between a 40 ns and a 50 ns step, and at 50 ns the tt run stopped with a time step too small on OUT, so the step must not be raised.

## Supply current

The supply bench reads the current at the three common-mode levels of the offset rows, because the tails of both input pairs follow the common mode and the supply row must hold at each. The six values come in the order 0.4 V with OUT low, 0.4 V with OUT high, then 0.6 V and 0.8 V in the same way. The supply_current row holds every one of them.

## Start-up

The start-up bench judges the bias reference itself. OUT alone cannot show a dead reference, because the comparator still resolves 50 mV on leakage with the reference held off, and startup_ok then reads 1.

### Reading the reference

VBP is no port of the comparator, so the bench reads it as the net xdut.vbp of the top cell. The extracted netlist of the comparator keeps the schematic's name of that net (vbp in Magic's flat netlist of ihp-sg13g2), so the same probe serves the schematic and the layout. A bench-side copy of MP1, held with its gate and drain at an ideal copy of VBP and its source at VDD, turns that voltage into the reference current without loading VBP. The copy's subcircuit bias_mirror_copy is in benches/copies/KIT.spice, which each configuration loads through its [spice] include. Over a mismatch sample the copy draws its own mismatch, so reference_ua carries the copy's own error of a few percent, while reference_pct, a ratio of two readings of the same copy, does not.

| Figure | Meaning |
| --- | --- |
| startup_ok | 1 where OUT lies above 90% of VDD with INP above INN, or under 10% with INP below, 10 us after the end of the ramp or the dip |
| reference_pct | current of the copy 10 us after the end of the ramp or the dip, in percent of its value 100 us after it, and 0 where that final value is under 50 nA |
| reference_drift_pct | change of the copy's current between 50 us and 100 us after the end of the ramp or the dip, in percent of the final value (of 50 nA where the final value is smaller) |
| reference_ua | final current of the copy |
| reference_before_dip_pct | current of the copy just before the dip, in percent of its final value, which shows that the dip interrupts a running reference and is not its first start |

A reference held in its zero state reaches 90% of its own final value, which is close to zero, so a final current under 50 nA counts as no start. The run then prints "the reference did not start" and reference_pct is 0. Without mismatch a running reference carries 0.37 uA to 0.46 uA at the corners of both kits and a held-off one under 0.3 nA, so the floor lies far from both. The startup_reference row holds the final current to 0.25 uA to 0.5 uA. It catches an injector that never turns off, which sinks VBP straight to VSS and makes MP1 carry several microamperes that the percentage alone would pass.

### Rows

| Row | Figure | Limit |
| --- | --- | --- |
| startup | startup.reference_pct | at least 90% |
| startup_output | startup.startup_ok | 1 |
| startup_settled | startup.reference_drift_pct | within 1% either way |
| startup_reference | startup.reference_ua | 0.25 uA to 0.5 uA |

### Time step and cost

The transient steps at most 20 ns on the 1 us ramp, 50 ns on the 100 us ramp and the dip, and 200 ns on the 1 ms ramp, which moves VDD by 0.02% a step. With larger steps OUT stopped the run with a time step too small on ihp-sg13g2: on the 1 us ramp at 50 ns (schematic, ss_cold), on the 100 us ramp at 100 ns (extracted, tt) and on the 1 ms ramp at 500 ns (4 of 40 mismatch samples). With 200 ns on the 1 ms ramp, 2 of the 40 ihp-sg13g2 mismatch samples at ss_cold still stopped that way at nominal and at 10% low supply, and the sign-off counts such a run as a failure of its rows. Near the zero state the start time depends on the step. In a scratch deck that read the time of the last rise through 90%, the sky130A schematic at ss_cold with the first pull-up on VBN reached it 78.0 us, 91.5 us and 65.4 us after the 100 us ramp with steps of 20 ns, 100 ns and 1 us. A reference that starts at once is hardly sensitive to it, and in the same deck on the ihp-sg13g2 schematic at tt, ss_cold and ff_hot the three steps moved that time by at most 0.05 us after the 1 us ramp and 2.3 us after the slower ramps, all long before the check. The runs with INP below INN stop 1 us after the output check, since the reference is read with INP above INN only.

With the steps of an earlier form of the bench (50 ns, 100 ns and 200 ns), one run at one corner took 22.1 s to 22.7 s on the ihp-sg13g2 schematic, 27.6 s at tt on the extracted ihp-sg13g2 comparator and 12.9 s to 13.0 s on the sky130A schematic, with one ngspice thread (run Start-up of the self-cascode reference). The whole start-up bench over the five corners of the extracted ihp-sg13g2 comparator with the present steps took 194 s on two cores with two runs at a time.

## Cross-checks

The DC trip points were compared once with a ramp of 0.1 mV/us on the ihp-sg13g2 schematic at tt (run Trip points from DC and from a slow ramp). The bench outputs at tt on ihp-sg13g2 are held by tests to the figures of the schematic bring-up.

## Crossings

The crossing runs put the supply and trip benches, without mismatch, at ten corners of ihp-sg13g2 that the specification does not list: ss at -40 C and ff at 125 C with the supply 10% low (1.08 V), sf and fs at -40 C and 125 C with typical passives, and ss transistors with bcs passives and ff transistors with wcs passives at -40 C and 125 C. They are defined in their own configuration, which includes the locked limits and adds the crossing corners, and they are run by `make crossings KIT=ihp-sg13g2` into build/crossings, outside CI. A crossing fails where the supply exceeds 25 uA, the hysteresis leaves 10 to 30 mV, the offset leaves 9 mV either side, or a trip falls outside the sweep. The figures are in the run record Corner crossings on ihp-sg13g2.

## Faults of the specification rows

Three faults plant a design error in the committed sizing, so that the netlists and the layouts are built with it, and must fail a row of the specification. They are patches in tests/faults, each fault copy is rebuilt with `make cells`, and the sign-off runs only the row that each must fail. The first two belong to the ihp-sg13g2 sign-off. The third belongs to both, and since cmp_bias has no sky130A layout, it also takes the start-up branch out of the committed netlist that the sky130A sign-off simulates.

| Fault | Patch | Must fail |
| --- | --- | --- |
| wide_input | six fingers of M1N against the four of M2N, so the NMOS pair is 50% wider on one side | offset_spread_0v8, where the NMOS pair works alone |
| doubled_latch | twelve fingers each of M11 and M12 against the four of M10 and M13, twice the cross-coupled width | hysteresis |
| dead_start | the start-up branch MS1, MS2 and MS3 of cmp_bias left out of the cell plan, both sizings and the committed netlists of cmp_bias | startup |

The faults change finger counts rather than finger widths, because a sizing with unequal finger widths in a matched group is refused.

The dead_start fault is caught only at the corners where the reference stays in its zero state without the branch. On the ihp-sg13g2 schematic these are ss_cold, and ff_cold after the 1 us ramp only, because at tt, ss_hot and ff_hot the reference starts without the branch within 10 us of every ramp and the dip. On sky130A the reference stays off without the branch at every corner (run Start-up of the self-cascode reference).
