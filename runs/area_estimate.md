# Area estimate against the drawn cells

The area estimate (dibso/area.py) gives the bounding box of each cell from its device sizes, using the row rules of the layout code. For the four row cells (cmp_pair_n, cmp_pair_p, cmp_mirror and cmp_latch) it lays out the same common-centroid rows, channels, trunks and tap ring as the layout, and its figure was held to the bounding box of the top cell in each GDS. The channels of the rows keep a rail or an empty track between every two signal tracks, and the estimate counts those tracks in the same way. The other cells are estimated in the style of the row cells only.

## Commands

The cells were built with KLayout 0.30.8 on two cores from the layout code and estimate of commit 7beff11:

    python3 -m dibso.cli build --kit ihp-sg13g2 /tmp/chan_sg13g2
    python3 -m dibso.cli build --kit sky130 /tmp/chan_sky130
    $PYTHON_EXE tests/cases/cell_areas.py ihp-sg13g2=/tmp/chan_sg13g2 sky130=/tmp/chan_sky130

To check the estimate away from the committed sizes, the drawn cells were also built and measured with the sizings in tests/cases/area, which change the finger width, length and count of cmp_pair_n, cmp_pair_p and cmp_latch and keep the other cells as committed:

    python3 -m dibso.cli build --kit ihp-sg13g2 --sizing tests/cases/area/sg13g2_other.json \
        --cell cmp_pair_n --cell cmp_pair_p --cell cmp_mirror --cell cmp_latch /tmp/chan_sg13g2_other
    python3 -m dibso.cli build --kit sky130 --sizing tests/cases/area/sky130_other.json \
        --cell cmp_pair_n --cell cmp_pair_p --cell cmp_mirror --cell cmp_latch /tmp/chan_sky130_other
    $PYTHON_EXE tests/cases/cell_areas.py ihp-sg13g2=/tmp/chan_sg13g2_other sky130=/tmp/chan_sky130_other \
        --sizing ihp-sg13g2=tests/cases/area/sg13g2_other.json --sizing sky130=tests/cases/area/sky130_other.json

The layouts of the other sizings were measured only. DRC, LVS and extraction were not run on them.

## Committed sizings

| Cell | Kit | Estimate (um2) | Drawn (um2) | Drawn box (um) | Estimate against drawn |
| --- | --- | --- | --- | --- | --- |
| cmp_bias | ihp-sg13g2 | 2528.01 | not drawn | | |
| cmp_pair_n | ihp-sg13g2 | 611.60 | 611.60 | 19.590 x 31.220 | +0.00% |
| cmp_pair_p | ihp-sg13g2 | 633.12 | 633.12 | 20.010 x 31.640 | +0.00% |
| cmp_mirror | ihp-sg13g2 | 544.69 | 544.69 | 26.390 x 20.640 | +0.00% |
| cmp_latch | ihp-sg13g2 | 802.70 | 802.70 | 64.630 x 12.420 | +0.00% |
| cmp_buffer | ihp-sg13g2 | 996.93 | not drawn | | |
| comparator | ihp-sg13g2 | 7646.32 | not drawn | | |
| cmp_bias | sky130 | 1409.72 | not drawn | | |
| cmp_pair_n | sky130 | 581.07 | 581.07 | 23.640 x 24.580 | +0.00% |
| cmp_pair_p | sky130 | 926.75 | 926.75 | 29.430 x 31.490 | +0.00% |
| cmp_mirror | sky130 | 608.24 | 608.24 | 34.190 x 17.790 | +0.00% |
| cmp_latch | sky130 | 1218.72 | 1218.72 | 101.560 x 12.000 | +0.00% |
| cmp_buffer | sky130 | 612.21 | not drawn | | |
| comparator | sky130 | 6695.89 | not drawn | | |

## Other sizings of the drawn cells

The rows of the cells that keep their committed sizes are left out here, because their figures are those of the table above.

| Cell | Kit | Estimate (um2) | Drawn (um2) | Drawn box (um) | Estimate against drawn |
| --- | --- | --- | --- | --- | --- |
| cmp_pair_n | ihp-sg13g2 | 616.81 | 616.81 | 22.660 x 27.220 | +0.00% |
| cmp_pair_p | ihp-sg13g2 | 747.91 | 747.91 | 19.870 x 37.640 | +0.00% |
| cmp_latch | ihp-sg13g2 | 387.97 | 387.97 | 28.910 x 13.420 | +0.00% |
| cmp_pair_n | sky130 | 664.50 | 664.50 | 25.000 x 26.580 | +0.00% |
| cmp_pair_p | sky130 | 727.31 | 727.31 | 30.910 x 23.530 | +0.00% |
| cmp_latch | sky130 | 272.72 | 272.72 | 19.480 x 14.000 | +0.00% |

Every row cell agrees with its estimate to the printed digits on both kits and at both sizings. No constant of the estimate was changed to reach this. The agreement holds the estimate to the layout code as it stands, so a change of the row rules in the layout must be repeated in the estimate. The test test_estimate_against_drawn_cell holds each estimate within 1% of the drawn figures above.

## Estimated only

The measuring script treats cmp_bias, cmp_buffer and the comparator as undrawn, so their rows above are estimates only. On ihp-sg13g2 they are drawn as blocks of one polarity and a resistor block routed over a channel, and the top cell from the drawn cells, which the estimate does not model. Their drawn areas in `signoff run signoff/comparator_sg13g2.toml --only drc,lvs,pex,lef,rebuilt` on commit 7beff11 are 2725.5 um2 for cmp_bias, 843.57 um2 for cmp_buffer and 10298 um2 for the comparator. The estimate places the transistors of each polarity of such a cell in one block of two rows in the style of the row cells, with the fingers shared between the rows to even their lengths, and every net of the block on its own track with a rail or an empty track between two signals. The bias resistor is estimated as its series segments side by side inside a p-tap ring, with an assumed 0.5 um between segments and 1 um of contact head at each end. The comparator is the sum of its cells plus an assumed quarter of that sum for placing and routing them. On sky130A these cells are not drawn.
