# Bias start-up on the sky130A schematic

The bias_startup bench was run with `signoff sim` in ngspice 45 at the five corners of the sky130A specification, on the schematic of the comparator (the sky130A top cell has no layout), without mismatch, with the bench and configuration of commit a5b6b2b, on one core. The command was

    PYTHONPATH=/work/wt-biasstart taskset -c 5 signoff sim signoff/comparator_sky130.toml bias_startup --corner CORNER

with CORNER tt, ss_cold, ss_hot, ff_cold and ff_hot. One run covers both ramps. The time is the wall time of the whole command.

## Results

The reference over R1 is read 10 us after the end of the ramp and compared with 90% of its value 1 ms after the ramp. A negative start time means that the reference passed 90% before the supply had finished ramping.

| Corner | Ramp | bias_start_ok | bias_start_us | Final value | Value at the check | startup_branch_na | Time |
| --- | --- | --- | --- | --- | --- | --- | --- |
| tt | 1 us | 1 | 6.26 | 46.71 mV | 46.71 mV | 0.0072 | 19.7 s |
| tt | 100 us | 0 | 10.84 | 46.71 mV | 6.36 mV | 0.0072 | |
| ss_cold | 1 us | 0 | 46.55 | 37.20 mV | 0.16 mV | 0.0020 | 18.1 s |
| ss_cold | 100 us | 0 | 134.57 | 37.20 mV | 0.07 mV | 0.0019 | |
| ss_hot | 1 us | 1 | 2.09 | 61.07 mV | 61.07 mV | 0.130 | 18.8 s |
| ss_hot | 100 us | 1 | -11.62 | 61.07 mV | 61.07 mV | 0.130 | |
| ff_cold | 1 us | 0 | 23.61 | 38.00 mV | 0.17 mV | 0.0024 | 21.3 s |
| ff_cold | 100 us | 0 | 107.87 | 38.00 mV | 0.05 mV | 0.0022 | |
| ff_hot | 1 us | 1 | 1.25 | 61.76 mV | 61.76 mV | 0.529 | 19.5 s |
| ff_hot | 100 us | 1 | -20.79 | 61.76 mV | 61.76 mV | 0.529 | |

bias_hold_drift_pct read 0 in every run. The criterion of bias_start_ok is met at ss_hot and ff_hot and missed at tt, ss_cold and ff_cold. The bias_startup row that these runs judged was later taken out of the sky130A configuration, which lists the bench for `signoff sim` only, because the pending list takes no new row of that kind, so the miss stands in the expected failure of the bench tests instead. The reference starts in every run, but at the cold corners it takes 24 to 135 us after the ramp, and at tt 10.8 us after the 100 us ramp, which is past the check.

An earlier set of the same five commands, on commit 9549407 before the drift figure was added, gave the same bias_start_ok, bias_start_us, final values and start-up branch currents.

## Start-up branch and the supply budget

Once the reference runs, the start-up branch MS1, MS2, MS3 draws 1.9 to 2.4 pA at the cold corners, 7.2 pA at tt and 0.13 to 0.53 nA at the hot corners, read as the drain current of MS3 at the end of the hold. The supply budget dibso.budget.supply_branches_ua does not count this branch. Its branches are the reference, the NMOS tail mirror, the two pairs, M5 and M6 and the buffer, on the stated assumption that the start-up branch carries no current once the reference runs. The largest measured current, 0.53 nA at ff_hot, is 0.002% of the 25 uA limit of the supply_current row. The supply bench measures the whole supply current and includes the branch.

## ihp-sg13g2 at tt

The bench was run once on ihp-sg13g2 at tt with a scratch configuration that is not committed. It held the ihp-sg13g2 library of the comparator_sg13g2 configuration, the bias_startup bench and row, and the init line `set startup_drain = "@n.xdut.xbias.xms3_1.nsg13_lv_nmos[ids]"`. The schematic was forced with --schematic, because no ihp-sg13g2 layout is built in this worktree.

    PYTHONPATH=/work/wt-biasstart taskset -c 5 signoff sim SCRATCH.toml bias_startup --corner tt --schematic

| Ramp | bias_start_ok | bias_start_us | Final value | startup_branch_na |
| --- | --- | --- | --- | --- |
| 1 us | 1 | -0.14 | 55.39 mV | 4.43 |
| 100 us | 1 | -21.26 | 55.39 mV | 4.43 |

The command took 33.1 s. The final value agrees with the 55.39 mV of the start-up bench at tt (run Supply ripple and start-up on the ihp-sg13g2 schematic).

## Without the start-up devices

A scratch copy of the sky130A configuration pointed cmp_bias at a copy of its netlist without MS1, MS2 and MS4. MS3 was kept so that the bench's current probe finds its device, and alone it cannot inject current into the reference. The same command with the scratch configuration was run at the five corners.

| Corner | 1 us ramp | 100 us ramp |
| --- | --- | --- |
| tt | no start, 2.0 uV at the end | no start, 2.0 uV |
| ss_cold | no start, 0.04 uV | no start, 0.04 uV |
| ff_cold | no start, 0.11 uV | no start, 0.12 uV |
| ss_hot | starts 52.0 us after the ramp, bias_start_ok 0 | starts 10.2 us after the ramp, bias_start_ok 0 |
| ff_hot | starts 27.0 us after the ramp, bias_start_ok 0 | starts 16.0 us before the end of the ramp, bias_start_ok 1 |

Without its start-up devices the reference stays off at tt and at both cold corners, and at the hot corners leakage starts it late.

## Time step

Before the bench was written, scratch decks outside the sign-off (a variant of the bench with other holds and steps, run by a script that is not committed) ran the 1 us ramp with the sky130A models at ss and -40 C with typical passives. The first passage of 90% came 15.7 us after the ramp with steps up to 1 us, and 46.1, 46.9, 47.2 and 47.1 us with steps up to 100, 50, 20 and 10 ns. The bench therefore steps at most 50 ns, and its start times carry an error of about 1 us.

## Not run

Mismatch samples, extracted netlists (no sky130A layout of cmp_bias or the top cell exists), ramps other than 1 us and 100 us, supplies that start above 0 V or ramp down and up again, ihp-sg13g2 at corners other than tt, and a whole `signoff run`.
