# Benches

The benches are plain ngspice decks in benches/, each with a title line. They instantiate the top cell comparator by name (the latch bench cmp_latch alone), feed it from {vdd} and print every figure as `name = number`. The sign-off supplies the models, the temperature, the mismatch seed and the cells, with the extracted netlists of the drawn cells and the schematics of the others. The common mode is changed with alterparam and reset inside one run, which keeps the run's mismatch sample.

| Bench | Method | Prints |
| --- | --- | --- |
| trip | INN at 0.4 V to 0.8 V in 0.1 V steps. INP swept by DC from 60 mV below INN to 60 mV above and back in 0.2 mV steps, each sweep starting on the far side so that it follows one branch of the hysteresis. The trips are where OUT crosses VDD/2, interpolated. | offset_mv and hyst_mv at each common mode, offset_0v4_mv, offset_0v6_mv and offset_0v8_mv |
| trip_ramp | the same common-mode points, with INP ramped at 1 mV/us from 60 mV below INN to 60 mV above and back in one transient | offset_mv and hyst_mv at each common mode, offset_0v4_mv, offset_0v6_mv and offset_0v8_mv |
| delay | at 0.4, 0.6 and 0.8 V the DC trip sweeps first, then INP steps with a 1 ns edge from 10 mV below the lower trip to 10 mV above the upper trip and back, 50 fF on OUT. The delay runs from the input midpoint to OUT at VDD/2. | delay_ns for each edge and common mode |
| delay_ramp | the steps, load and delay of the delay bench at the same common-mode points, with the trips from ramps of INP. A ramp at 1 mV/us from 60 mV below INN to 60 mV above and back finds the trips roughly, and windows of 3.5 mV at 0.1 mV/us, which open 3 mV before each rough trip, find them again. | delay_ns for each edge and common mode |
| supply | operating points at 0.6 V with INP 50 mV below and 50 mV above INN | idd_ua for each output state |
| latch | cmp_latch alone, fed by two currents into OP and ON at totals of 2, 4 and 8 uA, whose share ramps from -0.5 to 0.5 and back over 2 ms each way (see Decision stage, section Latch-alone bench) | r_eff_up_NUA and r_eff_down_NUA, the current ratio at which OP and ON cross in each direction |
| psrr | INN at 0.6 V. A ramp of INP at 1 mV/us from 20 mV below INN to 20 mV above and back finds the trips roughly. Windows of 1.5 mV at 0.1 mV/us then cross each trip, first without ripple and then with a 1 MHz ripple of 20 mV amplitude on VDD at eight phases 45 degrees apart, so that one run trips near the worst phase. PSRR is the ripple over the largest shift of either trip, in dB. | psrr_db |
| startup | VDD ramped from 0 V to {vdd} in 1 us, 10 us and 1 ms, with INP 50 mV above INN at 0.6 V and then 50 mV below. OUT is read 10 us after the end of the ramp and must lie above 90% of VDD with INP above INN and under 10% with INP below. | startup_ok (1 or 0) and bias_nr_mv, the voltage over R1 of the reference, for each of the six runs |
| bias_startup | VDD ramped from 0 V to {vdd} in 1 us and in 100 us and held for 1 ms after the ramp, with INP 50 mV above INN at 0.6 V. The voltage over R1 of the reference, v(xdut.xbias.nr), is read 10 us after the end of the ramp and must be at least 90% of its value at the end of the hold. | bias_start_ok (1 or 0), bias_start_us, startup_branch_na and bias_hold_drift_pct for each ramp |

The offset is the mean of the two trips less the common mode and the hysteresis their difference, both rounded to 1 uV, because exact symmetry otherwise leaves residues near 1e-16 mV that read as a missing unit prefix.

## Ramp form on sky130A

Under the sign-off's ngspice settings the DC sweep of the sky130A comparator falls back to gmin stepping at every step and jumps to the other branch, so the hysteresis reads negative and a run takes about 9 minutes (run DC trip bench on the sky130A schematic). The sky130A configuration therefore runs trip_ramp as its trip bench. It lists delay_ramp under that name for `signoff sim` only, so no row runs it: the delay row on the schematic would fail as an item that has no pending row, and rows cannot be added to the pending list here. Each trip lags the ramp by the delay times the slope. On trip_ramp this widens the hysteresis by about twice the delay in mV per us (about 0.8 mV at 400 ns) and leaves the offset alone.

In delay_ramp the lag would add to the 10 mV overdrive of the steps and shorten the delay, so each trip is found again at a tenth of the slope. At 1 mV/us the trips lag by 0.25 to 0.31 mV on the ihp-sg13g2 schematic at tt and by 0.85 to 1.21 mV on the sky130A schematic, which leaves the windows at least 1.8 mV of lead. At tt on the ihp-sg13g2 schematic the six delays lie 0.1% to 0.6% under those of the delay bench. On sky130A, where the DC form cannot be run, windows at 0.02 mV/us instead of 0.1 mV/us move the trips by 0.18 to 0.22 mV and lengthen the delays by 1.2% to 1.5% at tt. The lags at the three slopes follow the square root of the slope, which puts the lag left at 0.1 mV/us near 0.3 to 0.4 mV, so delay_ramp reads about 2% to 2.5% short on sky130A. The figures are in the run record Delay bench from slow ramps.

## Supply ripple and start-up

The ripple moves each trip by about 10 uV on the ihp-sg13g2 schematic, which is close to the error of the trips themselves at the bench's 40 ns step. Shifts under 5 uV therefore read as 5 uV, and psrr_db is at most 72.0 dB. The eight phases leave the worst phase at most 22.5 degrees away from a sampled one. The figure moves by 1.5 to 2 dB between a 40 ns and a 50 ns step, and at 50 ns the tt run stopped with a time step too small on OUT, so the step must not be raised.

The start-up check reads OUT only. On the ihp-sg13g2 schematic the reference leaves the zero state without its start-up device MS4, and the comparator still resolves 50 mV with NG tied to VSS, where only bias_nr_mv (about 1 mV instead of 55 mV) shows the dead reference. The sign-off prints bias_nr_mv and the measured values beside startup_ok, and no row judges them.

## Bias start-up

The bias_startup bench judges the reference itself, which the start-up bench cannot do through OUT. The reference is read 10 us after the end of the ramp, because the start-up bench reads OUT then and that reading relies on a running bias. The final value is the voltage over R1 1 ms after the ramp. The slowest start on the sky130A schematic, at ss_cold after the 100 us ramp, ends about 135 us after the ramp (run Bias start-up on the sky130A schematic), so the hold is more than seven times longer, and bias_hold_drift_pct, the change over its second half, shows whether the value has settled.

A reference held in the zero state also reaches 90% of its own final value, which is close to zero. A final value under 10 mV therefore counts as no start, and the run prints `bias_start_ok = 0`, the line "the reference did not start" and no bias_start_us. The running reference holds 37 to 62 mV over R1 at the sky130A corners and the held-off one under 0.1 mV, so the floor lies far from both.

| Figure | Meaning |
| --- | --- |
| bias_start_ok | 1 where the final value is at least 10 mV and the reference 10 us after the ramp is at least 90% of it |
| bias_start_us | time from the end of the ramp to the first rise of the reference through 90% of its final value, negative where it gets there while the supply still ramps |
| startup_branch_na | drain current of MS3 at the end of the hold, the current that the start-up branch MS1, MS2, MS3 keeps drawing once the reference runs |
| bias_hold_drift_pct | change of the final value between 500 us and 1 ms after the ramp, in percent of the final value |

The drain current of MS3 is a device vector whose name depends on the kit, so the configuration sets it in the ngspice variable startup_drain through its [spice] init lines. The sky130A configuration names `@m.xdut.xbias.xms3_1.msky130_fd_pr__nfet_01v8[id]`, and an ihp-sg13g2 configuration would name `@n.xdut.xbias.xms3_1.nsg13_lv_nmos[ids]`. A configuration that sets no name stops the run with an ngspice error. The save of the vector follows each reset, because reset drops device vectors from the save list. Extracted netlists renumber the devices, so once cmp_bias has a layout the bench must run with --schematic.

The sky130A configuration lists the bench so that `signoff sim` runs it, but holds no row to its figure yet. On the sky130A schematic the reference is later than 10 us after the ramp at tt (100 us ramp), ss_cold and ff_cold (both ramps), although it starts in every run (run Bias start-up on the sky130A schematic), so such a row would fail there, and the sign-off runs no bench that no row uses.

The transient step is at most 50 ns. With steps up to 1 us the start after the 1 us ramp at ss_cold came about 30 us early, and between 100 ns and 10 ns it moved by about 1 us.

## Cross-checks

The DC trip points were compared once with a ramp of 0.1 mV/us on the ihp-sg13g2 schematic at tt (run Trip points from DC and from a slow ramp). The bench outputs at tt on ihp-sg13g2 are held by tests to the figures of the schematic bring-up.

## Crossings

The crossing runs put the supply and trip benches, without mismatch, at ten corners of ihp-sg13g2 that the specification does not list: ss at -40 C and ff at 125 C with the supply 10% low (1.08 V), sf and fs at -40 C and 125 C with typical passives, and ss transistors with bcs passives and ff transistors with wcs passives at -40 C and 125 C. They are defined in their own configuration, which includes the locked limits and adds the crossing corners, and they are run by `make crossings KIT=ihp-sg13g2` into build/crossings, outside CI. A crossing fails where the supply exceeds 25 uA, the hysteresis leaves 10 to 30 mV, the offset leaves 9 mV either side, or a trip falls outside the sweep. The figures are in the run record Corner crossings on ihp-sg13g2.

## Faults of the specification rows

Two faults of the ihp-sg13g2 sign-off plant a design error in the committed sizing, so that the netlists and the layouts are built with it, and must fail a row of the specification after extraction. They are patches in tests/faults, each fault copy is rebuilt with `make cells`, and the sign-off runs only the row that each must fail.

| Fault | Patch | Must fail |
| --- | --- | --- |
| wide_input | six fingers of M1N against the four of M2N, so the NMOS pair is 50% wider on one side | offset_spread_0v8, where the NMOS pair works alone |
| doubled_latch | twelve fingers each of M11 and M12 against the four of M10 and M13, twice the cross-coupled width | hysteresis |

The faults change finger counts rather than finger widths, because a sizing with unequal finger widths in a matched group is refused.
