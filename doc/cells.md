# Cells

The matched cells hold the matched devices of the comparator: the two input pairs, the decision stage and the current mirror. Every gate finger is its own device in the netlist, at its drawn width, so the schematic and the extracted netlist carry the same mismatch draws. Dummies are drawn in the layout only. LVS drops them because all their terminals sit on the rail.

## Ports

| Cell | Port | Net |
| --- | --- | --- |
| cmp_pair_n | INP, INN | gates of M1N and M2N |
| | DN1, DN2 | drains of M1N and M2N |
| | VBN | gate of the tail MTAIL |
| | VCN | gate of the tail cascode MTC |
| | VSS | ground, tail source, substrate and p-tap ring |
| cmp_pair_p | INP, INN | gates of M1P and M2P |
| | DP1, DP2 | drains of M1P and M2P |
| | VBP | gate of the tail |
| | VDD | supply, tail source, n-well and n-tap ring |
| cmp_latch | OP, ON | decision nodes |
| | VSS | ground, sources, substrate and p-tap ring |
| cmp_mirror | DN1, DN2 | diodes M3 and M4, drains of the NMOS input pair |
| | OP, ON | drains of M5 and M6 into the decision nodes |
| | VDD | supply, sources, n-well and n-tap ring |

In cmp_latch, M10 (drain and gate at OP) and M13 (drain and gate at ON) are the diodes, and M11 (gate ON, drain OP) and M12 (gate OP, drain ON) are the cross pair. In cmp_mirror, M3 and M4 are the diodes and M5 and M6 their outputs, all four in one group (M3 M5 M4 M6).

## Layout

Each matched group is drawn as two rows of fingers, and each row holds half of each device's fingers. Where at most one device has an odd count in a row, every row is a palindrome and the second row starts one device later than the first (A B B A over B A A B). A palindrome places the fingers of each device in pairs mirrored about the row centre, with an odd count's middle finger on the centre itself. Where more devices have odd counts in a row, as in cmp_latch, no palindrome exists. The first row then spreads each device's fingers evenly along its length, and the second row is the first reversed (A B A B A B over B A B A B A). The reversal moves each finger of the first row to its mirror position in the second, so the two rows together hold each device symmetric about the group centre. Both forms therefore give every device of a group its centroid at the group centre, which puts M10 with M12 and M13 with M11 on common centroids as well as the diode pair and the cross pair. Each device has the same count in both rows, and fingers of different widths are centred on the row axis, so the centroids agree in both axes. Each row ends in a dummy at each side whose gate, source and drain are tied to the tap ring by first metal.

Sources and drains are wired down, and gates up, on first metal to horizontal second-metal tracks, one per net beside each row. Each net has one vertical third-metal trunk to the right of the rows, which joins its tracks. The ports are labelled on the third-metal trunks at the top of the cell. The rail trunk also drops to the tap ring through both vias.

A closed tap ring with contacts and first metal surrounds each cell: p-tap in pSD around the NMOS cells and n-tap inside the n-well around cmp_pair_p and cmp_mirror. On ihp-sg13g2 the transistors are the kit's SG13_dev nmos and pmos PCells with one gate each. The gate contacts, taps and wiring are drawn by the project.

## Bias, buffer and top cell

cmp_bias and cmp_buffer hold devices of both polarities and no matched group, and are drawn on ihp-sg13g2 only so far. Their rows carry no dummies, because no device of the two cells is matched to another.

cmp_bias is drawn in compact rows. Its NMOS fingers stand in rows inside one p-tap ring tied to VSS, and its PMOS fingers in rows above them inside one n-tap ring in an n-well tied to VDD, 0.6 um apart. The fingers go into the rows in the order of the cell's device list, each into the first row where it fits without the row growing wider than the widest finger of the cell, so the mirror devices MP1 to MP5 stand side by side in one row and the long start-up device MS1 sets the width. The fingers of a row are aligned at the top of their active areas, so their gate contacts lie on one line. The routing runs over the devices and has no channel of its own: each row has second-metal tracks over its sources and drains, reached by a via on the strip or by a first-metal stub below it, and tracks on its gate contacts, reached by a via on the contact or a stub above it. The nets of a band share its tracks where their spans lie at least 0.55 um apart (left-edge assignment), and the row below moves down by as many tracks as the bands need. A net that joins two bands or is a port climbs a third-metal column near the middle of its terminals; the ports go on to their pins at the top of the n-tap ring's content. The rails run along their tracks into the side of their ring, and VDD and VSS climb from their rings to their pins. The area estimate runs the same plan without KLayout, and the drawing refuses a kit finger whose shape differs from the one the plan assumed.

cmp_buffer is drawn as blocks, one for its PMOS devices in an n-well with an n-tap ring tied to VDD and one for its NMOS devices in a p-tap ring tied to VSS. Inside a block the fingers stand in rows of one length, in the order of the cell's device list, and a row is cut where it would grow wider than 12 um or its widest finger. Channels, trunks and the ring are drawn as in the matched cells, and a block has a pin for each net that it shares with another block or with the cell's ports.

| Cell | Port | Net |
| --- | --- | --- |
| cmp_bias | VBN | gate of the NMOS tail and of MN3 |
| | VBP | gate of the PMOS tail, diode MP1 |
| | VCN | gate of the tail cascode MTC, diode MCB |
| | VDD, VSS | supply and ground, with the n-tap and p-tap rings |
| cmp_buffer | OP, ON | gates of MB2 and MB3 |
| | OUT | output inverter MB8 and MB9 |
| | VDD, VSS | supply and ground, with the n-tap and p-tap rings |

The blocks of cmp_buffer stand in one row, 2 um apart, below a routing channel. Every pin runs up on third metal to its net's horizontal track on fourth metal (Metal4, joined by Via3). A rail or an empty track separates every two signal tracks, because the coupling between neighbouring tracks along a channel loads the decision and buffer nodes more than their own devices do. A port of the cell goes on up on third metal to the top edge, where it carries the pin and the label, so that the top cell meets it in the same way as the pins of a matched cell.

The top cell comparator places the six cells in two rows that face one channel, the upper row mirrored so that its pins point down. Every order of the cells and every split between the rows is tried, and the one with the least summed length of the signal tracks plus four times the width of the wider row is drawn. The pins and labels of the placed cells are removed, and VDD, VSS, INP, INN and OUT are labelled on their Metal4 tracks (pin 50/2, text 50/25). The top cell is drawn from the GDS of its parts in the same build folder, so `dibso build` names them all to make, and a top cell drawn without its parts fails.

## sky130A

On sky130A every shape is the project's own, drawn with klayout.db from the kit's rules as listed in the kit description (dibso/kits.py). No PCell or kit layout is used. The generic routing levels map onto the kit as follows.

| Level | ihp-sg13g2 | sky130A |
| --- | --- | --- |
| finger strips, gate stubs, dummy ties | Metal1 | li1 |
| first via | Via1 | mcon |
| horizontal tracks | Metal2 | met1 |
| second via | Via2 | via |
| vertical trunks, pins and labels | Metal3 | met2 (69/20, pin 69/16, label 69/5) |

A finger is one diffusion with its source and drain contact columns under li1, a gate with an endcap below and a poly contact above the diffusion, npc over the poly contact, and nsdm or psdm. A pfet finger also carries its own n-well. Implants and wells are drawn wide enough to merge with the next finger, because the gap between two fingers would break the implant and n-well spacing rules. The poly contact stands far enough above the diffusion that its li1 clears the ends of the source and drain li1.

The tap ring is drawn on the tap layer (65/44) with licon, li1, mcon and met1 along its whole length, in psdm around the NMOS cells and in nsdm inside the n-well around cmp_pair_p and cmp_mirror. Because the ring already carries met1, the rail trunk drops to it through one via only. Every cell carries its own ring, since Magic's full rules report tap faults on a sky130A cell without ties.

The netlists give w and l in microns without a unit suffix on sky130A, because the kit's model library scales them itself, and nf=1 for every finger.

## LEF abstract

Each drawn cell has a LEF abstract of class BLOCK, written by `make` from the cell's GDS with KLayout (dibso/layout/lef.py), in the kit's own layer names and in database units of 1000 per micron. Its origin and size are the bounding box of the GDS. It has one PIN for each port, in the port order of the Ports table, whose rectangles are the port's labelled shapes on the pin layer of any metal in the kit's layer table. A pin shape without a port label, such as the first-metal pins of the ihp-sg13g2 PCells, is metal like any other. All remaining metal on every level is given as OBS rectangles, with the port pins cut out on their own level. The pins take these properties:

| Port | DIRECTION | USE |
| --- | --- | --- |
| VDD | INOUT | POWER |
| VSS | INOUT | GROUND |
| a port that reaches gates only | INPUT | SIGNAL |
| a port that reaches drains, sources or resistors only | OUTPUT | SIGNAL |
| any other port | INOUT | SIGNAL |

The build stops, and leaves no LEF, when a port has no pin shape, when a pin shape carries two labels or the label of a net that is no port, when a pin shape leaves its metal, or when the GDS is missing, unreadable or holds another top cell. The lef check of signoff holds each abstract to its layout. It passed on the seven drawn cells of ihp-sg13g2 in `signoff run signoff/comparator_sg13g2.toml` after `make cells KIT=ihp-sg13g2`, and on the four drawn cells of sky130A with `--only lef` on comparator_sky130.

## Views

The GDS is made by `make` (build/sg13g2/CELL.gds and build/sky130/CELL.gds) and never committed. The netlists and the LEF abstracts of the drawn cells in designs/comparator/sg13g2 and designs/comparator/sky130 are written by `dibso build` and are held equal to the built ones by the rebuilt check of signoff. `make views` copies both from the last build.
