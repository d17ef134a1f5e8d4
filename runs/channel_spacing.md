# Spacing of the row channel tracks

The row channels of every drawn row cell now keep a rail (VDD or VSS) or an empty track between every two signal tracks, in the lower channel of sources and drains and in the upper channel of gates. The order is the one the block router already used for its channels (track_order, now in the layout module of tracks so that the area estimate can count the tracks without KLayout). The circuit, the sizing and the benches are unchanged, and the extracted netlists still match the committed schematics.

The change moves the OP and ON tracks of cmp_latch from 0.3 um apart to one rail track or one empty track apart along the 64 um rows. It costs one track in every channel that had two neighbouring signals, so every row cell grows in height.

## Commands

Before is the branch point 83a78f1, measured on a copy of the tree. After is commit 7beff11. Both were measured with the same commands on ihp-sg13g2:

    taskset -c 2,3 make cells KIT=ihp-sg13g2
    taskset -c 2,3 signoff run signoff/comparator_sg13g2.toml --only drc,lvs,pex,lef,rebuilt
    taskset -c 2 signoff sim signoff/comparator_sg13g2.toml delay --corner tt
    taskset -c 2 signoff sim signoff/comparator_sg13g2.toml delay --corner ss_hot

At 83a78f1 only drc, lvs and pex were run in that order, and a later run of lef and rebuilt failed rebuilt, because the abstracts of cmp_bias, cmp_buffer and the comparator were built but not committed. At 7beff11 all five steps pass on ihp-sg13g2, and `signoff run signoff/comparator_sky130.toml --only drc,lvs,pex,lef,rebuilt` passes after `make cells KIT=sky130`.

The wiring capacitance is the sum of the Cw lines of build/signoff/comparator_sg13g2/netlists/comparator.spice that name the net, to every other net and to the rails. The coupling is the sum of the Cw lines between OP and ON.

## Results

| Figure | Before (83a78f1) | After (7beff11) |
| --- | --- | --- |
| Delay at tt (ns) | 129.25 to 167.34 | 113.18 to 149.19 |
| Delay at ss_hot (ns) | 163.06 to 218.35 | 144.25 to 197.18 |
| Wiring of OP (fF) | 109.7 | 89.2 |
| Wiring of ON (fF) | 105.7 | 84.8 |
| Coupling OP to ON (fF) | 49.7 | 26.1 |
| Wiring of Y in cmp_buffer (fF) | 18.7 | 18.7 |
| Wiring of Z in cmp_buffer (fF) | 16.0 | 15.3 |
| Wiring of VB in cmp_buffer (fF) | 24.8 | 23.1 |

The delay row (at most 100 ns) is still missed at both corners. The rising delays are the lower figure of each range and the falling delays the upper one. At ss_hot after the change, the sign-off reports 5 values instead of 6, because two falling delays (at 0.6 V and 0.8 V common mode) are equal to the printed digits.

In the cells' own extractions of the same runs (build/signoff/comparator_sg13g2/netlists), the OP to ON coupling falls from 32.1 fF to 10.8 fF in cmp_latch, while cmp_mirror goes from 2.1 fF to 2.4 fF and cmp_buffer from 3.2 fF to 2.5 fF. The rest of the remaining coupling lies in the top-level routing. The buffer nodes hardly change, because their wiring lies in the block channels and trunks of cmp_buffer, which already kept signals apart.

## Areas

The areas are the figures of the same sign-off runs (um2).

| Cell | Before (83a78f1) | After (7beff11) |
| --- | --- | --- |
| cmp_pair_n | 541.08 | 611.60 |
| cmp_pair_p | 561.08 | 633.12 |
| cmp_mirror | 449.69 | 544.69 |
| cmp_latch | 725.15 | 802.70 |
| cmp_buffer | 788.84 | 843.57 |
| cmp_bias | 2725.5 | 2725.5 |
| comparator | 9835.3 | 10298 |

On sky130A the row cells are 581.07 um2 (cmp_pair_n), 926.75 um2 (cmp_pair_p), 608.24 um2 (cmp_mirror) and 1218.7 um2 (cmp_latch), against 515.82, 845.52, 513.88 and 1125.28 um2 before. The record Area estimate against the drawn cells holds the estimate to these drawings.

## Trunks apart as well, tried and dropped

The vertical trunks of every block on the third metal were also put in track order, a rail or an empty trunk between every two signal trunks. In the cell extractions of that trial the OP to ON coupling of cmp_latch fell only from 10.8 fF to 9.5 fF, that of cmp_mirror from 2.4 fF to 0.9 fF, and the VB to Y coupling of cmp_buffer from 8.2 fF to 4.6 fF. The wider blocks moved their pins, and in the comparator a third-metal column of one row then met a column of the other row, so DRC (M3.b, M3.e, V3.b) and LVS failed with VDD shorted to OP and ON. The block router does not check that the columns of the two rows stay apart, and fixing it was beyond this change, so the trial was reverted and no delay was measured for it. Shorter trunk runs were not tried, because OP, ON, Y, Z and VB are ports of their blocks and their trunks must reach the pins at the top edge.
