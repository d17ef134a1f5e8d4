# Delay against the wiring capacitance on ihp-sg13g2

The extracted comparator on ihp-sg13g2 misses the delay row of at most 100 ns, with 113 ns to 149 ns at tt and 142 ns to 201 ns at ss_cold. The delay was measured again on copies of the sign-off delay runs from which the wiring capacitors of chosen nets had been removed, to find which wiring costs the delay. Magic writes these capacitors as lines `Cw<n> NET1 NET2 VALUE` in the extracted netlist, apart from the device capacitances, which stay in. Removing a line removes the capacitance of the net to ground, to the supplies and to its neighbours alike.

## Commands

The tree was main at commit 686b992, built and extracted in its own worktree on two cores, with the delay runs on one core:

    taskset -c 2,3 make cells KIT=ihp-sg13g2
    taskset -c 2,3 signoff run signoff/comparator_sg13g2.toml --only drc,lvs,pex
    taskset -c 2 signoff sim signoff/comparator_sg13g2.toml delay --corner tt
    taskset -c 2 signoff sim signoff/comparator_sg13g2.toml delay --corner ss_cold

DRC, LVS and extraction passed. The extracted top cell is identical to that of the earlier sign-off run on 686b992. Because each `signoff sim` replaces the folder build/signoff/comparator_sg13g2.sim.delay, the measurement at each corner ran right after the delay run of that corner:

    taskset -c 2 python3 tests/cases/wiring_delay.py build/signoff/comparator_sg13g2.sim.delay/spec/delay/CORNER \
        --drop op,on --drop xbuffer_y,xbuffer_z,xbuffer_vb,xbuffer_tb --drop all \
        --cells build/signoff/comparator_sg13g2/netlists

for CORNER tt and ss_cold, with PYTHONPATH set to the worktree. The script copies the delay run folder once for the run as it is and once per group, removes the Cw lines that touch a net of the group (every Cw line for `all`), writes a .spiceinit with the kit's OSDI models and one ngspice thread, and runs `ngspice -b run.sp` in each copy. The deck is the delay bench of the sign-off, with a 50 fF load and 10 mV overdrive at 0.4 V, 0.6 V and 0.8 V common mode. Every figure of the next two sections was printed by these runs.

## Delay without the wiring

The delay in ns at tt is:

| Wiring removed | Removed | Of it between the group's nets | Rise 0.4 V | Fall 0.4 V | Rise 0.6 V | Fall 0.6 V | Rise 0.8 V | Fall 0.8 V |
| --- | --- | --- | --- | --- | --- | --- | --- | --- |
| none | 0.0 fF |  | 116.0 | 149.2 | 113.2 | 146.3 | 114.4 | 145.1 |
| OP, ON | 147.8 fF | 26.1 fF | 73.1 | 108.4 | 71.7 | 107.0 | 72.5 | 106.1 |
| Y, Z, VB, TB of the buffer | 43.9 fF | 18.4 fF | 98.1 | 101.7 | 95.4 | 99.0 | 96.5 | 97.9 |
| every Cw line | 509.8 fF |  | 56.6 | 62.0 | 55.4 | 60.8 | 56.4 | 60.0 |

The delay in ns at ss_cold is:

| Wiring removed | Removed | Of it between the group's nets | Rise 0.4 V | Fall 0.4 V | Rise 0.6 V | Fall 0.6 V | Rise 0.8 V | Fall 0.8 V |
| --- | --- | --- | --- | --- | --- | --- | --- | --- |
| none | 0.0 fF |  | 148.9 | 198.5 | 142.1 | 191.7 | 158.7 | 200.7 |
| OP, ON | 147.8 fF | 26.1 fF | 84.2 | 137.5 | 81.3 | 134.3 | 89.0 | 137.9 |
| Y, Z, VB, TB of the buffer | 43.9 fF | 18.4 fF | 124.4 | 129.2 | 118.3 | 122.6 | 133.9 | 131.3 |
| every Cw line | 509.8 fF |  | 62.1 | 70.1 | 59.4 | 67.3 | 66.8 | 70.5 |

The rows without removal equal the figures of the sign-off delay runs. A capacitor between two nets of a group is counted once in the removed capacitance, so the 147.8 fF of OP and ON is 89.2 fF and 84.8 fF less their coupling of 26.1 fF. These figures agree to the nanosecond with an earlier trial by hand on the extracted netlist of a sign-off run on 686b992.

## Where the wiring lies

The wiring capacitance of each net was summed over the Cw lines of each cell's own extracted netlist, with the net under the name it has in that cell (DP2 for OP and DP1 for ON in cmp_pair_p, y, z, vb and tb in cmp_buffer). The top-cell routing is the total of the flat top-cell extraction less the sum of the cells, so it also holds any difference between the flat and the per-cell extraction. The figures are in fF and are the same at both corners:

| Net | cmp_pair_p | cmp_mirror | cmp_latch | cmp_buffer | Top-cell routing | Total |
| --- | --- | --- | --- | --- | --- | --- |
| OP | 13.4 | 14.3 | 44.8 | 5.3 | 11.4 | 89.2 |
| ON | 12.1 | 11.4 | 42.7 | 6.6 | 12.0 | 84.8 |
| Y | 0.0 | 0.0 | 0.0 | 18.7 | 0.0 | 18.7 |
| Z | 0.0 | 0.0 | 0.0 | 15.3 | 0.0 | 15.3 |
| VB | 0.0 | 0.0 | 0.0 | 23.1 | 0.0 | 23.1 |
| TB | 0.0 | 0.0 | 0.0 | 5.3 | 0.0 | 5.3 |

cmp_bias and cmp_pair_n hold none of these nets and are left out here. The coupling between OP and ON is 26.1 fF of the totals above. Half of the decision-node wiring lies in cmp_latch, and the buffer nets lie wholly inside cmp_buffer.

## Trials on the netlist only

Two devices of the buffer were widened in the copied netlist of the ss_cold delay run, to see whether a sizing change alone would recover the falling edge. No layout or sizing of the design was changed. The widths were edited by hand with sed on a copy of cells.spice, on the width alone (the drain and source areas were left as extracted):

    sed -i '/^X56 xbuffer_z xbuffer_vb /s/ w=0\.15u / w=0.6u /' cells.spice
    sed -i '/^X56 xbuffer_z xbuffer_vb /s/ w=0\.15u / w=1u /' cells.spice
    sed -i '/^X85 xbuffer_tb xbuffer_vb /s/ w=0\.5u / w=1u /' cells.spice

Each copy was then measured with

    taskset -c 2 python3 tests/cases/wiring_delay.py /tmp/wiring/trials/TRIAL --drop op,on --work /tmp/wiring/trials/work

MB6 is the pull-up of Z (X56, w=0.15u l=6u) and MB1 the tail of the buffer's input pair (X85, w=0.5u l=6u). The delay in ns at ss_cold is:

| Trial | Wiring removed | Rise 0.4 V | Fall 0.4 V | Rise 0.6 V | Fall 0.6 V | Rise 0.8 V | Fall 0.8 V |
| --- | --- | --- | --- | --- | --- | --- | --- |
| MB6 at w=0.6u | none | 149.9 | 155.2 | 143.1 | 148.5 | 159.7 | 157.4 |
| MB6 at w=0.6u | OP, ON | 85.3 | 95.6 | 82.4 | 92.5 | 90.1 | 96.0 |
| MB6 at w=1u | none | 151.0 | 149.5 | 144.1 | 142.7 | 160.8 | 151.7 |
| MB6 at w=1u | OP, ON | 86.4 | 89.8 | 83.6 | 86.7 | 91.2 | 90.2 |
| MB6 at w=0.6u, MB1 at w=1u | none | 143.0 | 153.0 | 136.2 | 146.2 | 152.9 | 155.2 |
| MB6 at w=0.6u, MB1 at w=1u | OP, ON | 78.4 | 93.8 | 75.4 | 90.7 | 83.3 | 94.2 |

A wider MB6 brings the falling edge down to the rising edge, but the rising edge stays at 136 ns to 161 ns with the wiring in place, so the row is still missed by 55 ns to 61 ns. Only with the decision-node wiring removed as well do these trials meet 100 ns.

## Layout attempts

Three changes of the layout code were tried against the delay row before this record, each measured with `signoff sim signoff/comparator_sg13g2.toml delay` on the extracted comparator after `signoff run ... --only drc,lvs,pex` passed on it.

| Attempt | Commit or trial | Slowest edge at tt | Kept |
| --- | --- | --- | --- |
| first routed top cell, tracks in port order, cells split by width | 7d2a397 | 177.4 ns | replaced |
| a rail or an empty track between signal tracks of the block channels, placement by shortest signal tracks | 83a78f1 | 167.3 ns | yes |
| the same rule in the row channels of every cell | 7beff11 (run Spacing of the row channel tracks) | 149.2 ns | yes |
| unmatched rows cut at 16 um instead of 12 um, on a copy of the tree at 686b992 | trial | 206 ns at ss_cold against 201 ns | no |

The placement that keeps every two routing columns apart (commit f607a55) moved the slowest edge at ss_cold from 200.7 ns to 203.1 ns in its sign-off run.

## Conclusion

With every wiring capacitor removed the slowest delay is 62.0 ns at tt and 70.5 ns at ss_cold, so the devices alone would meet the limit of 100 ns with about 30 ns to spare at ss_cold. The wiring of the decision nodes OP and ON costs 57 ns to 70 ns at ss_cold, depending on the edge and common mode, and 63 ns on the slowest figure. The wiring of the buffer nodes costs about 69 ns on the falling edge at ss_cold and about 24 ns on the rising edge, and 67 ns on the slowest figure. Each therefore costs about 60 ns to 70 ns of the slowest delay. Neither removal alone meets the row, and the two costs of the slowest figure, 63 ns and 67 ns, nearly add up to the 130 ns of the whole wiring. The steps left are the remaining layout work, a compact buffer cell and shorter top-level routes of OP and ON, or a sizing with less capacitance on the decision nodes. The trials above show that widening the buffer's pull-up alone does not suffice.

## Not run

The measurement ran at tt and ss_cold only, not at the other delay corners. The trials ran at ss_cold only and were not carried into the sizing or the layout. No corner was rerun after a change of layout, because none was made.
