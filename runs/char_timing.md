# dibso char run times

Each device was characterised with the command in the first line of its tables, with `--jobs 6` on the 8-core development machine while other work shared it, so the wall times are indicative only.

| Device | Command | ngspice time, sweeps | ngspice time, mismatch | Wall time |
| --- | --- | --- | --- | --- |
| sg13_lv_nmos | `dibso char --kit ihp-sg13g2 --device sg13_lv_nmos --L 0.13,0.25,0.5,1,2,4 --jobs 6` | 4.7 s | 84.6 s | 16.36 s |
| sg13_lv_pmos | `dibso char --kit ihp-sg13g2 --device sg13_lv_pmos --L 0.13,0.25,0.5,1,2,4 --jobs 6` | 4.7 s | 94.8 s | 17.80 s |
| nfet_01v8 | `dibso char --kit sky130 --device nfet_01v8 --L 0.15,0.25,0.5,1,2,4 --jobs 6` | 195.3 s | 417.5 s | 111.39 s |
| pfet_01v8 | `dibso char --kit sky130 --device pfet_01v8 --L 0.15,0.25,0.5,1,2,4 --jobs 6` | 182.1 s | 383.7 s | 99.36 s |

A sky130A run spends about 4 s loading the models, an ihp-sg13g2 run about 0.1 s, so the sky130A devices take six to seven times as long.

The mismatch runs at the added widths and the output curves were run with `--jobs 3` on the same machine, again shared with other work. The wall time is the shell's clock around the command, and the ngspice time is the sum that the command prints.

| Device | Command | ngspice time, sweeps | ngspice time, mismatch or curves | Wall time |
| --- | --- | --- | --- | --- |
| sg13_lv_nmos | `dibso char --kit ihp-sg13g2 --device sg13_lv_nmos --L 0.13,0.25,0.5,1,2,4 --widths 0.5,1,2,4 --jobs 3` | 3.9 s | 80.5 s | 28.6 s |
| pfet_01v8 | `dibso char --kit sky130 --device pfet_01v8 --L 0.15,0.25,0.35,0.5,1,2,4 --widths 1,2,4,6 --jobs 3` | 123.7 s | 343.8 s | 161.2 s |
| sg13_lv_nmos | `dibso char --kit ihp-sg13g2 --device sg13_lv_nmos --L 4 --curves 0.5 --jobs 3` | | 0.7 s | 0.5 s |
| sg13_lv_pmos | `dibso char --kit ihp-sg13g2 --device sg13_lv_pmos --L 1 --curves 2 --jobs 3` | | 0.7 s | 0.5 s |
| nfet_01v8 | `dibso char --kit sky130 --device nfet_01v8 --L 4 --curves 1 --jobs 3` | | 18.3 s | 7.4 s |
| pfet_01v8 | `dibso char --kit sky130 --device pfet_01v8 --L 2 --curves 2 --jobs 3` | | 17.2 s | 7.0 s |
| sg13_lv_nmos | `dibso char --kit ihp-sg13g2 --device sg13_lv_nmos --L 2 --curves 2,2.5 --out tests/cases/first_cut --jobs 3` | | 1.3 s | 0.7 s |

The output curves and mismatch of nfet_01v8 at the 0.42 um finger of the decision stage, and the capacitance tables, were run with `--jobs 2` under `taskset -c 6,7` on two cores of the same machine while other work shared it. The wall time is the shell's clock around the command, and the ngspice time is the sum that the command prints. The mismatch command rewrites the sweep, mismatch and Pelgrom tables of nfet_01v8 together, and the rows at 1, 2 and 4 um came out equal to the committed ones, because each size draws from its own seed.

| Device | Command | ngspice time, sweeps | ngspice time, mismatch, curves or capacitances | Wall time |
| --- | --- | --- | --- | --- |
| nfet_01v8 | `dibso char --kit sky130 --device nfet_01v8 --L 2,4 --curves 0.42,1 --jobs 2` | | 163.9 s | 84.6 s |
| nfet_01v8 | `dibso char --kit sky130 --device nfet_01v8 --L 0.15,0.25,0.5,1,2,4 --widths 0.42,1,2,4 --jobs 2` | 165.3 s | 614.2 s | 391.9 s |
| nfet_01v8 | `dibso char --kit sky130 --device nfet_01v8 --L 0.15,0.5,1,2,4 --capacitance 0.42,0.5,1 --jobs 2` | | 142.8 s | 72.4 s |
| pfet_01v8 | `dibso char --kit sky130 --device pfet_01v8 --L 0.15,0.35,0.5,2,4 --capacitance 0.42,1,2,6 --jobs 2` | | 131.0 s | 67.8 s |
| sg13_lv_nmos | `dibso char --kit ihp-sg13g2 --device sg13_lv_nmos --L 0.13,0.5,2,4 --capacitance 0.5,1 --jobs 2` | | 3.1 s | 1.9 s |
| sg13_lv_pmos | `dibso char --kit ihp-sg13g2 --device sg13_lv_pmos --L 0.13,0.5,1,6 --capacitance 0.15,1,2,4 --jobs 2` | | 4.1 s | 2.4 s |

A capacitance run puts every width of one length on the same terminals, so a sky130A table of 15 or 20 finger sizes takes 25 runs, about 5 s each. An output-curve run of sg13_lv_pmos at 2 x 6 um and ss_hot was still running after 5 minutes and was stopped, so no curves of that device were made at 0.15 x 6 um.
