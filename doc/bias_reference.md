# Bias reference

cmp_bias makes the three bias voltages of the comparator from one current reference without a resistor. VBP sets the PMOS tail, VBN the NMOS tail and VCN the cascode of the NMOS tail. The reference is a self-cascode reference in the manner of CMOS current reference without resistance (Oguey and Aebischer) and A 2-nW 1.1-V self-biased current reference in CMOS technology (Camacho-Galeano, Galup-Montoro and Schneider). A MOSFET in triode (MR) under a diode (MSC) takes the place of the resistor of a beta multiplier, so the current follows the specific current of MR and the threshold voltage drops out to first order.

## Circuit

MP1 and MP2 force equal currents into the diode MN1 and into MN2, which has N times the fingers of MN1 and its source on NR. In weak inversion the source of MN2 therefore sits U_T ln N above ground. MR holds NR at that voltage. Its gate NSC is one gate-source voltage of the diode MSC above NR, and MP4 feeds MSC with a third copy of the reference, so MR carries twice the reference at a drain voltage of a few U_T, deep in triode. The loop settles where the current of MR at that drain voltage equals twice the reference.

MC2 cascodes MN2 and holds its drain near that of MN1, because the intrinsic gain of the ihp-sg13g2 low-voltage NMOS in weak inversion is only about 50, and without the cascode the reference moved 13% to 22% for plus and minus 10% of VDD. VCN comes from MP5 into the long diode MCB and also drives MC3, which holds the drain of MN3, and MTC in cmp_pair_n, which holds the drain of the NMOS tail. MN3 and the NMOS tail then see the same drain voltage at every corner and common mode, so the tail follows the reference instead of its own drain.

The start-up senses the reference. MS2, a copy of MN1 at twice its width, pulls SX low against the weak MS1 while the reference runs, so MS3 is off. With no reference SX rises, and MS3 draws current out of VBP into NG, which turns on MP1, MP2 and MN1 at once. The sensed current hands over well above the point where the loop gain of the zero state falls below one. MS3 has its source on NG rather than on VSS, so that its leakage once the reference runs flows back into the reference instead of out of VBP.

| Device | Drain, gate, source | ihp-sg13g2 | sky130A |
| --- | --- | --- | --- |
| MP1 | VBP VBP VDD | 1 x 2 um x 2 um | 1 x 1.4 um x 2 um |
| MP2 | NG VBP VDD | 1 x 2 um x 2 um | 1 x 1.4 um x 2 um |
| MP3 | VBN VBP VDD | 3 x 2 um x 2 um | 2 x 1.4 um x 2 um |
| MP4 | NSC VBP VDD | 1 x 2 um x 2 um | 1 x 1.4 um x 2 um |
| MP5 | VCN VBP VDD | 1 x 2 um x 2 um | 1 x 1.4 um x 2 um |
| MN1 | NG NG VSS | 1 x 2 um x 2 um | 1 x 2 um x 2 um |
| MN2 | D2 NG NR | 20 x 2 um x 2 um | 24 x 2 um x 2 um |
| MC2 | VBP VCN D2 | 2 x 4 um x 1 um | 2 x 4 um x 1 um |
| MSC | NSC NSC NR | 1 x 1 um x 1 um | 1 x 1 um x 1 um |
| MR | NR NSC VSS | 1 x 1 um x 4 um | 1 x 1 um x 4 um |
| MCB | VCN VCN VSS | 1 x 0.3 um x 10 um | 1 x 0.42 um x 8 um |
| MC3 | VBN VCN X3 | 1 x 2 um x 2 um | 1 x 2 um x 2 um |
| MN3 | X3 VBN VSS | 1 x 2 um x 2 um | 1 x 2 um x 2 um |
| MS1 | SX VBN VDD | 1 x 0.15 um x 20 um | 1 x 1 um x 20 um |
| MS2 | SX NG VSS | 2 x 2 um x 2 um | 2 x 2 um x 2 um |
| MS3 | VBP SX NG | 1 x 0.15 um x 2 um | 1 x 0.42 um x 2 um |

Sizes are fingers x W x L. The sky130A start-up devices MS1 and MS3 are wider than on ihp-sg13g2, because the kit's pfet_01v8 bin at 0.42 x 20 um has a negative Pclm at ss and stops ngspice, and the narrowest nfet_01v8 is 0.42 um.

The PMOS tail mirrors MP1 by 4 on ihp-sg13g2 and by 12 on sky130A. MP3 copies MP1 into MN3, and the NMOS tail mirrors MN3 by 4, so the NMOS tail carries 12 times the reference on ihp-sg13g2 and 8 times on sky130A.
