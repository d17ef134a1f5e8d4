# Area estimate against the drawn cells

The area estimate (dibso/area.py) gives the bounding box of each cell from its device sizes, using the row rules of the layout code. For the three drawn cells it lays out the same common-centroid rows, channels, trunks and tap ring as the layout, and its figure was held to the bounding box of the top cell in each GDS. The other cells and the top cell have no layout yet, so their figures are estimates only.

## Commands

The cells were built with KLayout 0.30.8 on one core from the layout code of commit 9fbc67e, which this branch leaves unchanged, and measured with the estimate of commit d821dfd:

    python3 -m dibso.cli build --kit ihp-sg13g2 /tmp/area_sg13g2
    python3 -m dibso.cli build --kit sky130 /tmp/area_sky130
    $PYTHON_EXE tests/cases/cell_areas.py ihp-sg13g2=/tmp/area_sg13g2 sky130=/tmp/area_sky130

To check the estimate away from the committed sizes, the drawn cells were also built and measured with the sizings in tests/cases/area, which change the finger width, length and count of every drawn cell and keep the other cells as committed:

    python3 -m dibso.cli build --kit ihp-sg13g2 --sizing tests/cases/area/sg13g2_other.json \
        --cell cmp_pair_n --cell cmp_pair_p --cell cmp_latch /tmp/area_sg13g2_other
    python3 -m dibso.cli build --kit sky130 --sizing tests/cases/area/sky130_other.json \
        --cell cmp_pair_n --cell cmp_pair_p --cell cmp_latch /tmp/area_sky130_other
    $PYTHON_EXE tests/cases/cell_areas.py ihp-sg13g2=/tmp/area_sg13g2_other sky130=/tmp/area_sky130_other \
        --sizing ihp-sg13g2=tests/cases/area/sg13g2_other.json --sizing sky130=tests/cases/area/sky130_other.json

The layouts of the other sizings were measured only. DRC, LVS and extraction were not run on them.

## Committed sizings

| Cell | Kit | Estimate (um2) | Drawn (um2) | Drawn box (um) | Estimate against drawn |
| --- | --- | --- | --- | --- | --- |
| cmp_bias | ihp-sg13g2 | 2029.71 | not drawn | | |
| cmp_pair_n | ihp-sg13g2 | 541.08 | 541.08 | 19.590 x 27.620 | +0.00% |
| cmp_pair_p | ihp-sg13g2 | 561.08 | 561.08 | 20.010 x 28.040 | +0.00% |
| cmp_mirror | ihp-sg13g2 | 449.69 | not drawn | | |
| cmp_latch | ihp-sg13g2 | 725.15 | 725.15 | 64.630 x 11.220 | +0.00% |
| cmp_buffer | ihp-sg13g2 | 733.70 | not drawn | | |
| comparator | ihp-sg13g2 | 6300.50 | not drawn | | |
| cmp_bias | sky130 | 1155.29 | not drawn | | |
| cmp_pair_n | sky130 | 515.82 | 515.82 | 23.640 x 21.820 | +0.00% |
| cmp_pair_p | sky130 | 845.52 | 845.52 | 29.430 x 28.730 | +0.00% |
| cmp_mirror | sky130 | 513.88 | not drawn | | |
| cmp_latch | sky130 | 1125.28 | 1125.28 | 101.560 x 11.080 | +0.00% |
| cmp_buffer | sky130 | 463.96 | not drawn | | |
| comparator | sky130 | 5774.70 | not drawn | | |

## Other sizings of the drawn cells

The rows of the undrawn cells are left out here, because those cells keep their committed sizes and figures.

| Cell | Kit | Estimate (um2) | Drawn (um2) | Drawn box (um) | Estimate against drawn |
| --- | --- | --- | --- | --- | --- |
| cmp_pair_n | ihp-sg13g2 | 535.23 | 535.23 | 22.660 x 23.620 | +0.00% |
| cmp_pair_p | ihp-sg13g2 | 676.37 | 676.37 | 19.870 x 34.040 | +0.00% |
| cmp_latch | ihp-sg13g2 | 353.28 | 353.28 | 28.910 x 12.220 | +0.00% |
| cmp_pair_n | sky130 | 595.50 | 595.50 | 25.000 x 23.820 | +0.00% |
| cmp_pair_p | sky130 | 642.00 | 642.00 | 30.910 x 20.770 | +0.00% |
| cmp_latch | sky130 | 254.80 | 254.80 | 19.480 x 13.080 | +0.00% |

Every drawn cell agrees with its estimate to the printed digits on both kits and at both sizings. No constant of the estimate was changed to reach this. The agreement holds the estimate to the layout code as it stands, so a change of the row rules in the layout must be repeated in the estimate. The test test_estimate_against_drawn_cell holds each estimate within 1% of the drawn figures above.

## cmp_mirror drawn afterwards

cmp_mirror was drawn later as one common-centroid group of M3, M5, M4 and M6, with the sizes of the committed sizings. Its area figure in `signoff run signoff/comparator_sg13g2.toml --only drc,lvs` and in the same run on sky130A, on the tree that became commit 768308d, is 449.69 um2 on ihp-sg13g2 and 513.88 um2 on sky130A. That equals the estimate the cell had while it was undrawn (the table above), because for four devices of one finger size the two rows of the undrawn estimate are the rows that the drawing makes for one group.

## Estimated only

The bias, the output buffer and the comparator are not drawn, and nothing here checks their figures. The estimate places the transistors of each polarity of such a cell in one block of two rows in the style of the drawn cells, with the fingers shared between the rows to even their lengths, and every net of the block on its own track. The bias resistor is estimated as its series segments side by side inside a p-tap ring, with an assumed 0.5 um between segments and 1 um of contact head at each end. The comparator is the sum of its cells plus an assumed quarter of that sum for placing and routing them. These figures are a first guide to the floor plan and will change when the cells are drawn.
