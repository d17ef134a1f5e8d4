# Layout-structure check

The structure check reads the GDS of each matched cell and holds its matched structure, which DRC and LVS do not judge. It is run by `make check-structure KIT=ihp-sg13g2` on the cells in build/sg13g2 and by `make check-structure KIT=sky130` on those in build/sky130, after `make build` for the same kit, and exits non-zero on any failure.

## Method

The devices are extracted with KLayout's netlist extraction from the kit's layers (diffusion, gate poly, p implant, n-well, contact and the conductor stack with its labels). Every gate finger becomes one device with its gate, source and drain nets and its gate centre. Nets take their names from the port labels.

| Layer | ihp-sg13g2 | sky130A |
| --- | --- | --- |
| device diffusion | Activ | diff |
| taps | Activ | tap (65/44) |
| p implant | pSD | psdm |
| contact | Cont | licon |
| conductor of the ring | Metal1 | li1 |
| stack above it | Via1 to Metal3 | mcon to met2 |

Each finger is mapped to a device of the cell's schematic (the netlist written by `dibso build`) through its nets. The gate must match, the source and drain may be exchanged, and an unlabelled net may only stand for a net that is not a port. A finger whose gate, source and drain are one net is a dummy. A finger that fits no device, or more than one, fails the check.

## Rules

| Rule | Pass condition |
| --- | --- |
| centroid | for each matched pair, the centroids of the two devices' fingers lie within one grid step of each other in x and in y |
| row ends | the first and last finger of every row is a dummy on the cell's rail (VSS or VDD) |
| dummies | every dummy is on the rail |
| ring | a closed ring of tap (p-tap outside the n-well, n-tap inside it) under the ring conductor encloses every finger, lies on the rail, and has a contact within 0.5 um of every point |
| fingers | every schematic device has as many fingers in the layout as in the schematic |

The matched pairs are M1N with M2N, M1P with M2P, and in cmp_latch the diode pair (M10 with M13), the cross pair (M11 with M12) and each trip's mirror (M10 with M12, M13 with M11), and in cmp_mirror the diode pair (M3 with M4), the output pair (M5 with M6) and each side's mirror (M3 with M5, M4 with M6). The check prints one line per pair with the centroid offset it found, a FAIL line per failure, and a closing line `structure PASS` or `structure FAIL`.

A missing or unreadable GDS or schematic, a schematic line that is not understood, and a top cell that differs from the schematic's subcircuit each fail.

## Faults

| Fault | Patch | Must print |
| --- | --- | --- |
| missing_dummy | one dummy of cmp_pair_n left out | the row that ends in M1N |
| missing_guard_ring | the tap ring of cmp_latch left out | no closed ring of p-tap |

Both are [[fault]] entries of the sign-off configuration of each kit, so every `signoff run` plants them in a copy, rebuilds that kit's cells with `make cells` and runs the check there.
