# Area estimate against the drawn cells

The area estimate (dibso/area.py) gives the bounding box of each cell from its device sizes, using the row rules of the layout code. For the four row cells (cmp_pair_n, cmp_pair_p, cmp_mirror and cmp_latch) it lays out the same common-centroid rows, channels, trunks and tap ring as the layout, and for cmp_bias on ihp-sg13g2 it runs the same plan of compact rows that the layout draws (dibso/layout/compact.py). Each figure was held to the bounding box of the top cell in each GDS. The channels of the row cells keep a rail or an empty track between every two signal tracks, and the estimate counts those tracks in the same way. The buffer, the sky130A bias and the top cell are estimated in the style of the row cells only.

## Commands

The cells were built with KLayout 0.30.8 on two cores from the layout code, estimate and test sizings of commit baa3e74:

    python3 -m dibso.cli build --kit ihp-sg13g2 /tmp/layout/rec_ihp-sg13g2
    python3 -m dibso.cli build --kit sky130 /tmp/layout/rec_sky130
    $PYTHON_EXE tests/cases/cell_areas.py ihp-sg13g2=/tmp/layout/rec_ihp-sg13g2 sky130=/tmp/layout/rec_sky130

To check the estimate away from the committed sizes, the cells were also built and measured with the sizings in tests/cases/area, which change the finger width, length and count of cmp_pair_n, cmp_pair_p, cmp_latch and, on ihp-sg13g2, cmp_bias (MN2 16 fingers, MP3 2, MC2 3 um wide, MR 3 um, MCB 8 um and MS1 12 um long) and keep the other cells as committed:

    python3 -m dibso.cli build --kit ihp-sg13g2 --sizing tests/cases/area/sg13g2_other.json /tmp/layout/rec_ihp-sg13g2_other
    python3 -m dibso.cli build --kit sky130 --sizing tests/cases/area/sky130_other.json /tmp/layout/rec_sky130_other
    $PYTHON_EXE tests/cases/cell_areas.py ihp-sg13g2=/tmp/layout/rec_ihp-sg13g2_other sky130=/tmp/layout/rec_sky130_other \
        --sizing ihp-sg13g2=tests/cases/area/sg13g2_other.json --sizing sky130=tests/cases/area/sky130_other.json

The measuring script compares every cell that is drawn on the kit, the buffer and the top cell included. The ihp-sg13g2 layouts of the other sizing passed `signoff run signoff/comparator_sg13g2.toml --only drc,lvs` in a scratch copy of the project whose committed sizing and netlists were replaced by them. The sky130A layouts of the other sizing were measured only; DRC, LVS and extraction were not run on them.

## Committed sizings

| Cell | Kit | Estimate (um2) | Drawn (um2) | Drawn box (um) | Estimate against drawn |
| --- | --- | --- | --- | --- | --- |
| cmp_bias | ihp-sg13g2 | 619.25 | 619.25 | 23.280 x 26.600 | +0.00% |
| cmp_pair_n | ihp-sg13g2 | 927.95 | 927.95 | 26.650 x 34.820 | +0.00% |
| cmp_pair_p | ihp-sg13g2 | 633.12 | 633.12 | 20.010 x 31.640 | +0.00% |
| cmp_mirror | ihp-sg13g2 | 544.69 | 544.69 | 26.390 x 20.640 | +0.00% |
| cmp_latch | ihp-sg13g2 | 802.70 | 802.70 | 64.630 x 12.420 | +0.00% |
| cmp_buffer | ihp-sg13g2 | 996.93 | 843.57 | 30.410 x 27.740 | +18.18% |
| comparator | ihp-sg13g2 | 5655.81 | 8440.52 | 106.090 x 79.560 | -32.99% |
| cmp_bias | sky130 | 3957.82 | not drawn | | |
| cmp_pair_n | sky130 | 671.47 | 671.47 | 24.560 x 27.340 | +0.00% |
| cmp_pair_p | sky130 | 926.75 | 926.75 | 29.430 x 31.490 | +0.00% |
| cmp_mirror | sky130 | 608.24 | 608.24 | 34.190 x 17.790 | +0.00% |
| cmp_latch | sky130 | 1218.72 | 1218.72 | 101.560 x 12.000 | +0.00% |
| cmp_buffer | sky130 | 612.21 | not drawn | | |
| comparator | sky130 | 9994.01 | not drawn | | |

## Other sizings of the drawn cells

The rows of the cells that keep their committed sizes are left out here, because their figures are those of the table above.

| Cell | Kit | Estimate (um2) | Drawn (um2) | Drawn box (um) | Estimate against drawn |
| --- | --- | --- | --- | --- | --- |
| cmp_bias | ihp-sg13g2 | 531.90 | 531.90 | 15.280 x 34.810 | +0.00% |
| cmp_pair_n | ihp-sg13g2 | 887.31 | 887.31 | 28.790 x 30.820 | +0.00% |
| cmp_pair_p | ihp-sg13g2 | 747.91 | 747.91 | 19.870 x 37.640 | +0.00% |
| cmp_latch | ihp-sg13g2 | 387.97 | 387.97 | 28.910 x 13.420 | +0.00% |
| cmp_pair_n | sky130 | 760.49 | 760.49 | 25.920 x 29.340 | +0.00% |
| cmp_pair_p | sky130 | 727.31 | 727.31 | 30.910 x 23.530 | +0.00% |
| cmp_latch | sky130 | 272.72 | 272.72 | 19.480 x 14.000 | +0.00% |

Every row cell and the compact cmp_bias agree with their estimates to the printed digits on both kits and at both sizings. No constant of the estimate was changed to reach this. The agreement holds the estimate to the layout code as it stands, so a change of the row rules or of the compact plan in the layout must be repeated in the estimate; the compact plan is one module that both use, and the drawing refuses a kit finger whose shape differs from the plan's. The test test_estimate_against_drawn_cell holds each estimate within 1% of the drawn figures above.

## Estimated only

cmp_buffer is drawn on ihp-sg13g2 as blocks of one polarity routed over a channel, and the estimate places its transistors of each polarity in one block of two rows in the style of the row cells, with the fingers shared between the rows to even their lengths; it lies 18.18% above the drawn box. The comparator is the sum of its cells plus an assumed quarter of that sum for placing and routing them, 32.99% under the drawn top cell, because the estimate does not place the cells in two rows around their channel. On sky130A the bias, the buffer and the top cell are not drawn, and their rows are estimates only.
