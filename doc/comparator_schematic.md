# Comparator schematic

The top cell comparator places the four matched cells with the bias and the buffer, one instance each. `dibso build` writes a netlist for every cell and draws the GDS of every cell that has a layout on the kit: all seven on ihp-sg13g2, and the four matched cells on sky130A, where the bias, the buffer and the top cell exist as netlists only. The sign-off configurations list the drawn cells in their library, and the rebuilt check holds every committed netlist to the built one.

## Top cell

| Port | Description |
| --- | --- |
| VDD | supply |
| VSS | ground and substrate |
| INP | non-inverting input |
| INN | inverting input |
| OUT | high when INP is above INN |

| Instance | Cell | Nets, in the order of the cell's ports |
| --- | --- | --- |
| Xbias | cmp_bias | VBN VBP VCN VDD VSS |
| Xpair_n | cmp_pair_n | INP INN DN1 DN2 VBN VCN VSS |
| Xpair_p | cmp_pair_p | INP INN ON OP VBP VDD |
| Xmirror | cmp_mirror | DN1 DN2 OP ON VDD |
| Xlatch | cmp_latch | OP ON VSS |
| Xbuffer | cmp_buffer | OP ON OUT VDD VSS |

DP1 of the PMOS pair joins ON and DP2 joins OP, and the mirror copies DN1 into OP and DN2 into ON, so i_op = I(M1N) + I(M2P) and i_on = I(M2N) + I(M1P).

## Cells

| Cell | Port | Net |
| --- | --- | --- |
| cmp_bias | VBN | gate of the NMOS tail, the diode MN3 |
| | VBP | gate of the PMOS tail, the diode MP1 |
| | VCN | gate of the NMOS tail cascode MTC, the diode MCB |
| | VDD, VSS | supply and ground |
| cmp_mirror | DN1, DN2 | the diodes M3 and M4 on the NMOS pair's drains |
| | OP, ON | drains of M5 and M6 |
| | VDD | supply and n-well |
| cmp_buffer | OP, ON | gates of the input pair MB2 and MB3 |
| | OUT | output inverter |
| | VDD, VSS | supply and ground |

| Cell | Devices |
| --- | --- |
| cmp_bias | MP1, MP2, MN1, MN2, MC2, MSC and MR (self-cascode reference), MP4 (MSC feed), MP5 and MCB (VCN branch), MP3, MC3 and MN3 (VBN branch), MS1 to MS3 (start-up) |
| cmp_mirror | M3 and M4 (diodes), M5 and M6 (outputs) |
| cmp_buffer | MB1 (tail), MB2 and MB3 (input pair), MB4 and MB5 (load mirror), MB6 and MB7 (gain stage), MB8 and MB9 (inverter) |

The internal nets are NG (gate of MN1 and MN2), D2 (drain of MN2 under its cascode MC2), NR (drain of MR, source of MN2 and MSC), NSC (gate of MSC and MR), X3 (drain of MN3 under MC3) and SX (start-up sense node) in cmp_bias, TN (sources of M1N and M2N, drain of MTC) and TB (drain of MTAIL) in cmp_pair_n, and TB (tail), VB (bias), Y (amplifier output) and Z (gain stage output) in cmp_buffer.

## Simulation

The sky130A decks of the bring-up run without ngbehavior=hsa. With it, every step of the trip sweep falls back to gmin stepping and the sweep jumps to the other branch of the hysteresis, which reads as a negative hysteresis.
