# Supply ripple and start-up on the ihp-sg13g2 schematic

The bias of these runs, a beta multiplier with the resistor R1, has since been replaced by a resistorless self-cascode reference, so the bias figures here describe the earlier design only. The record Start-up of the self-cascode reference and the record Reference and tail currents of the self-cascode bias hold the present ones.

The psrr and startup benches were run with `signoff sim` in ngspice 45 on the schematic of the comparator (every cell from its committed netlist, because none of the listed layouts is built in this worktree), without mismatch, at commit b4b39aa, on one core. The commands were

    PYTHONPATH=/work/wt-benches taskset -c 3 signoff sim signoff/comparator_sg13g2.toml psrr --schematic --corner CORNER
    PYTHONPATH=/work/wt-benches taskset -c 3 signoff sim signoff/comparator_sg13g2.toml startup --schematic --corner CORNER

with CORNER tt, ss_cold and ff_hot. The times are wall times of the whole command.

| Corner | psrr_db | Largest trip shift | psrr time | startup_ok (six runs) | bias_nr_mv | startup time |
| --- | --- | --- | --- | --- | --- | --- |
| tt | 67.9 dB | 8.0 uV | 11.7 s | 1 in every run | 55.39 | 5.6 s |
| ss_cold | 64.4 dB | 12.0 uV | 13.8 s | 1 in every run | 40.62 | 5.6 s |
| ff_hot | 72.0 dB | 5 uV floor | 10.9 s | 1 in every run | 82.51 | 4.7 s |

The shift column is 20 mV divided by the figure. At ff_hot the shift lies under the 5 uV floor of the bench, so 72.0 dB is a bound and not a measurement.

With a 50 ns step in the windows, before the step was lowered to 40 ns, the same psrr command gave 66.0 dB at ss_cold and 72.0 dB at ff_hot in 9.6 s and 8.6 s, and the run at tt stopped with a time step too small on OUT at 28 us.

The tests in tests/test_benches.py run both benches at tt on the committed schematic outside sign-off. In them the reference also starts without MS4, and the output check also passes with NG tied to VSS.

Not run: the other corners ss_hot and ff_cold, mismatch samples, sky130A, and a whole `signoff run`.
