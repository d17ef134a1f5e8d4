# Bias reference

cmp_bias makes the three bias voltages of the comparator from one current reference without a resistor. VBP sets the PMOS tail, VBN the NMOS tail and VCN the cascode of the NMOS tail. The reference is a self-cascode reference in the manner of CMOS current reference without resistance (Oguey and Aebischer) and A 2-nW 1.1-V self-biased current reference in CMOS technology (Camacho-Galeano, Galup-Montoro and Schneider). A MOSFET in triode (MR) under a diode (MSC) takes the place of the resistor of a beta multiplier, so the current follows the specific current of MR and the threshold voltage drops out to first order.

## Circuit

MP1 and MP2 force equal currents into the diode MN1 and into MN2, which has N times the fingers of MN1 and its source on NR. In weak inversion the source of MN2 therefore sits U_T ln N above ground. MR holds NR at that voltage. Its gate NSC is one gate-source voltage of the diode MSC above NR, and MP4 feeds MSC with a third copy of the reference, so MR carries twice the reference at a drain voltage of a few U_T, deep in triode. The loop settles where the current of MR at that drain voltage equals twice the reference.

MC2 cascodes MN2 and holds its drain near that of MN1, because the intrinsic gain of the ihp-sg13g2 low-voltage NMOS in weak inversion is only about 50, and without the cascode the reference moved 13% to 22% for plus and minus 10% of VDD. VCN comes from MP5 into the long diode MCB and also drives MC3, which holds the drain of MN3, and MTC in cmp_pair_n, which holds the drain of the NMOS tail. MN3 and the NMOS tail then see the same drain voltage at every corner and common mode, so the tail follows the reference instead of its own drain.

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
| MS1 | SX VCN VDD | 1 x 0.15 um x 20 um | 1 x 1 um x 4 um |
| MS2 | SX NG VSS | 2 x 2 um x 2 um | 2 x 2 um x 2 um |
| MS3 | VBP SX NG | 1 x 0.15 um x 2 um | 1 x 0.42 um x 2 um |

Sizes are fingers x W x L. On sky130A MS1 is 1 x 1 um x 4 um and MS3 is 0.42 um wide, the narrowest nfet_01v8.

The PMOS tail mirrors MP1 by 4 on ihp-sg13g2 and by 12 on sky130A. MP3 copies MP1 into MN3, and the NMOS tail mirrors MN3 by 4, so the NMOS tail carries 12 times the reference on ihp-sg13g2 and 8 times on sky130A.

## Start-up

The start-up senses the reference. MS2, a copy of MN1 at twice its width, pulls SX low against the weak MS1 while the reference runs, so the injector MS3 is off. With no reference SX rises, and MS3 draws current out of VBP into NG, which turns on MP1, MP2 and MN1 at once. The handover is set by the current that MS2 senses, which is well above the point where the loop gain of the zero state falls below one.

MS1 takes its gate from VCN. The diode MCB holds VCN low while the reference is off, so MS1 is then fully on, and once the reference runs VCN rises to the diode voltage of MCB and MS1 weakens. VBN is no use as that gate, because MC3 is off in the zero state and nothing holds VBN. On sky130A it rose with VDD to 0.85 V, MS1 never lifted SX, and the reference stayed at zero at tt, ss_cold and ff_cold. MS3 has its source on NG rather than on VSS, so that its leakage once the reference runs flows back into the reference instead of out of VBP.

The sense branch MS1 into MS2 carries a static current, up to 0.14 uA on ihp-sg13g2 (ff_cold) and 0.40 uA on sky130A (ff_hot), which the supply budget counts. The injector MS3, the branch that feeds the reference, carries at most 0.38 nA once the reference runs, 0.09% of it.

## Hand model

MN1 and MN2 share their gate, so the source of MN2 rises until it carries the reference at N times the width:

    n V(NR) = V_GS,MN1(I_ref) - V_GS,MN2(I_ref)

with n the body factor and both gate voltages taken with the source on the body. In weak inversion V(NR) is about U_T ln N. The gate of MR is one diode voltage of MSC above NR, and MR carries the currents of MN2 and MSC:

    I_MR(V_GS = V_GS,MSC(I_ref) + n V(NR), V_DS = V(NR)) = 2 I_ref

MR works in triode at a drain voltage of a few U_T, so its current is set by its specific current mu n C_ox U_T^2 (W/L) / 2 and the threshold drops out to first order. The model in dibso/budget.py solves this with the gate voltages and body factors of the characterisation tables and the output curves of MR at its own size (manual page Hand model, section Bias).

## Figures

The table gives the schematic bench and the hand model at the five corners (run Reference and tail currents of the self-cascode bias). The spread is the ratio of the ff_hot to the ss_cold figure.

| Figure | ihp-sg13g2 | sky130A | Limit |
| --- | --- | --- | --- |
| reference at tt | 0.410 uA | 0.377 uA | 0.25 uA to 0.5 uA |
| reference over the five corners | 0.368 uA to 0.430 uA | 0.366 uA to 0.454 uA | |
| reference spread | 1.004 | 1.239 | 1.6 and 1.4 |
| NMOS tail spread where its pair works | 1.06 to 1.11 (0.4, 0.6 and 0.8 V) | 1.26 (0.8 V) | 1.75 and 1.5 |
| PMOS tail spread where its pair works | 1.03 and 1.06 (0.4 and 0.6 V) | 1.25 and 1.28 (0.4 and 0.6 V) | 1.75 and 1.5 |
| largest move from 0.9 VDD to 1.1 VDD | 1.01% (ss_cold) | 8.72% (ff_hot, 0.32% at the other corners) | 10% |
| hand model against the bench | -10.8% to +5.3% | +3.3% to +6.4% | 10% |

The hand model misses its 10% band at ihp-sg13g2 ff_hot, where MN1 and MSC stand at about four thermal voltages of VDS and the linear drain correction leaves NG and NSC 5 mV low. The NMOS tail of sky130A leaves saturation at 0.4 V and 0.6 V, where the PMOS pair works alone, and the PMOS tail of both kits falls at 0.8 V, where the NMOS pair works alone.

The reference reaches 90% of its final current within 10 us of ramps of 1 us, 100 us and 1 ms and of a dip to 0.5 V and back at every corner of both kits, at ss_cold and ff_hot with 10% low supply, and over 40 mismatch samples at ss_cold at nominal and 10% low supply (run Start-up of the self-cascode reference). On ihp-sg13g2 two samples of each mismatch set stopped on a time step too small on OUT and are not measured there. Without its start-up branch the reference stays at zero at ihp-sg13g2 ss_cold and at every corner of sky130A, which the dead_start fault of both sign-offs shows.

## Layout

On ihp-sg13g2 cmp_bias is drawn in compact rows with its signals on the second and third metal over the devices and no routing channel of its own, 23.28 um x 26.60 um (619.25 um2), and the top cell places it beside the other cells (manual page Cells). On sky130A it is a netlist only.
