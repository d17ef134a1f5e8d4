# First-cut sizing on ihp-sg13g2

The sizes in designs/comparator/sg13g2.json come from the hand equations of DIBSO architecture (sections Hysteresis, Offset and Budgets) with assumed operating points. They were made before the device tables existed and before `dibso size`. The central cells were sized without simulation. The bias, mirror and buffer were sized by hand and then brought up in ngspice with the central cells (see the report Schematic bring-up of the comparator), and the ngspice figures stand beside the hand figures in their sections. The sizer's own result from these sizes is recorded in the run dibso size on both kits, and the file keeps the hand sizes until the cells are rebuilt from it.

The decision stage, the mirror ratios, the input devices and the mirror M3 to M6 have since been resized so that the hysteresis holds at every corner, and designs/comparator/sg13g2.json holds those sizes (see Decision stage). The sections below keep the first cut and its figures.

## Assumptions

| Quantity | Value | Basis |
| --- | --- | --- |
| tail current of each input pair | 2 uA | a 0.5 uA reference mirrored by four |
| gm/ID of the input devices at tt | 22 /V | between weak inversion, 1/(n U_T) = 30 /V with n = 1.3, and moderate inversion at 0.25 uA (NMOS) and 0.125 uA (PMOS) per square |
| gm/ID of the decision devices | 15 /V | moderate inversion at about 0.5 uA per square |
| A_VT of a pair | 5.5 mV um (sg13_lv_nmos), 3.1 mV um (sg13_lv_pmos) | sqrt(2) times the kit's per-device values, 3.9 and 2.2 mV um |

Beta mismatch and the kit's absolute width and length deviations are left out of this first cut. The device tables now hold them at each finger size (see Device characterisation).

## Hysteresis

The hysteresis grows with absolute temperature, so it is centred for equal ratio margins: V_H(-40 C) V_H(125 C) = 10 mV x 30 mV gives V_H = 17.1 mV at 27 C. With both pairs at the same gm/ID,

    (r - 1) / (r + 1) = V_H (gm/ID) / 4 = 0.094, so r = 1.21

The drain terms of the latched state pull each trip inwards, so r is raised to 1.25. M10 and M13 have four fingers of 2.0 um, M11 and M12 four fingers of 2.5 um, all at L = 2 um.

## Offset

| Pair | W x L of one device | sigma(dVT) | Share at 0.6 V | Share at 0.8 V |
| --- | --- | --- | --- | --- |
| M1N, M2N | 4 x 2.0 um x 2 um | 1.38 mV | 0.69 mV | 1.38 mV |
| M1P, M2P | 4 x 2.0 um x 1 um | 1.10 mV | 0.55 mV | 0 |
| decision stage | 4 x 2.0 um x 2 um (M10) | 1.38 mV | 0.66 mV | 0.66 mV |
| root sum of squares | | | 1.10 mV | 1.53 mV |

At 0.6 V both pairs carry half of gm_tot. At 0.8 V the NMOS pair works alone. The decision-stage share is s_dec / sqrt(2) with s_dec = (2r / (r + 1)^2) (I_tot / gm_tot) (gm/ID)_dec sigma(dVT) = 0.93 mV per trip. The mirror (M3 to M6) is left out of this sum and added in the section Mirror. The estimate meets the 3 mV sigma row and misses the stretch row at 0.8 V.

## Tails

Both tails have four fingers of 2 um at L = 2 um, so their drain voltage stays above about 0.1 V in weak inversion. Their headroom over the common-mode range is checked by the sizer once it exists.

## Bias

The first cut used a beta multiplier in weak inversion with a chain of poly resistor. Its reference spread 2.45 from ss_cold to ff_hot in the bring-up and left the 0.25 uA to 0.5 uA window at ff_hot, and the NMOS tail spread further because its drain voltage moved with the corner. The bias is now the resistorless self-cascode reference of the manual page Bias reference, and the NMOS tail has a cascode MTC of its own size.

VBP is the gate of MP1 (one finger of 2 x 2 um), which the PMOS tail (four such fingers) mirrors by 4. MP3 (three such fingers) copies MP1 into the diode MN3 (one finger of 2 x 2 um under its cascode MC3), whose gate is VBN, and the NMOS tail (four fingers of 2 x 2 um under MTC) mirrors that by 4, so the NMOS tail carries 12 times the reference. The NMOS tail is the larger one because the NMOS pair works alone at 0.8 V and sets the slowest delay there.

## Mirror

M3 to M6 are one finger of 2 x 1 um each. At 0.8 V and ss_cold the NMOS pair carries its full tail, and VSG(M3) is 0.53 V in the bring-up, which leaves 0.24 V across M1N against the 0.1 V that weak inversion needs at -40 C.

The mirror's offset share at 0.8 V, where the NMOS pair works alone, is (gm/ID of M5 / gm/ID of M1N) sigma(dVT) for each of the two mirrors. With gm/ID of about 12 /V for the mirror, 22 /V for the input devices and sigma(dVT) = 3.1 mV um / sqrt(2 um2) = 2.2 mV, each mirror adds 1.2 mV and both together 1.7 mV. The root sum of squares at 0.8 V rises from 1.53 mV to 2.3 mV, still under the 3 mV sigma row. Doubling the mirror area would take 0.5 mV off that share and add about 8 ns of delay at ss_cold.

## Buffer

MB1 is the PMOS tail of the self-biased amplifier and takes its gate from VB, the drain of the diode MB4. MB2 (gate OP) feeds MB4 and MB3 (gate ON) feeds the output node Y against MB5, so Y is high when OP is high. MB7 turns Y into a full-swing node Z against MB6, which copies the amplifier current from VB, and the inverter MB8 and MB9 drives OUT. Y rises only to about ON plus one PMOS VSG (0.6 V), which is not a logic level on a 1.2 V supply, so the gain stage stands between the amplifier and the inverter.

The amplifier current settles where VSG(MB1) equals VDD less VGS(MB4). On ihp-sg13g2 the two gate voltages in weak inversion sum to about 0.6 V, so MB1 (0.5 x 6 um) runs in strong inversion and the current follows its overdrive. The table gives the operating points solved in ngspice.

| Corner | MB1, OUT high | MB1, OUT low | MB6, OUT high |
| --- | --- | --- | --- |
| tt | 1.24 uA | 1.11 uA | 0.43 uA |
| ss_cold | 0.90 uA | 0.79 uA | 0.30 uA |
| ss_hot | 1.00 uA | 0.87 uA | 0.30 uA |
| ff_cold | 1.71 uA | 1.55 uA | 0.68 uA |
| ff_hot | 1.63 uA | 1.47 uA | 0.55 uA |

The amplifier current spreads by 2.2 over the corners. MB6 carries current only while OUT is high, and the inverter draws none once OUT has settled.

## Supply current at ff_hot

The table gives the budget of the first cut with its beta multiplier. The supply of the present bias is budgeted in the manual page Bias reference.

| Branch | Hand | ngspice |
| --- | --- | --- |
| reference core, MP1 with MN2 and MP2 with MN1 | 1.09 uA | 1.52 uA |
| VBN branch, MP3 with MN3 | 0.54 uA | 0.76 uA |
| start-up chain | 0.02 uA | 0.02 uA |
| PMOS tail | 2.17 uA | 2.91 uA |
| NMOS tail, counted in M3 and M4 and again in M5 and M6 | 7.56 uA | 11.61 uA |
| buffer amplifier MB1 | 1.63 uA | 1.63 uA |
| gain stage MB6, OUT high only | 0.55 uA | 0.55 uA |
| total | 13.6 uA | 19.0 uA |

The buffer figures are the ngspice solution in both columns. The supply bench of the bring-up reads 19.15 uA with OUT high and 18.29 uA with OUT low, under the 25 uA row.

## Delay at ss_cold

The latch regenerates with the time constant tau = C_OP / ((r - 1) gm_10). At ss_cold the gates of M10 and M12 put 129 fF on OP and gm_10 is 25 uS at balance, so tau is 21 ns with r = 1.25. About three time constants pass before OP and ON have crossed, and the buffer adds about 10 ns, so the hand estimate is 72 ns against the 100 ns row. The bring-up measures 64 ns to 81 ns at ss_cold with 10 mV of overdrive past each trip, the slowest at 0.8 V, where only the NMOS pair drives the latch through the mirror. The buffer input devices (one finger of 1 x 0.5 um each) are kept small because their gates load OP and ON.

## Headroom

The bring-up holds the inputs at the common-mode ends and reads the tail and drain nodes.

| Quantity | Common mode | tt | ss_cold | ff_hot |
| --- | --- | --- | --- | --- |
| VDS of the NMOS tail | 0.4 V | 0.15 V | 0.09 V | 0.23 V |
| VSD of the PMOS tail | 0.4 V | 0.38 V | 0.32 V | 0.46 V |
| VDS of the NMOS tail | 0.8 V | 0.49 V | 0.43 V | 0.56 V |
| VDS of M1N | 0.8 V | 0.22 V | 0.24 V | 0.20 V |
| VSG of M3 | 0.8 V | 0.49 V | 0.53 V | 0.44 V |
| VSD of the PMOS tail | 0.8 V | 0.05 V | 0.01 V | 0.12 V |

At 0.4 V the PMOS tail is saturated at every corner and the NMOS tail is at the edge of saturation at ss_cold. At 0.8 V the PMOS pair is off, as its highest common mode of 0.66 V to 0.74 V predicts (the comparator plan, section Why the input stage is complementary), and the NMOS tail and M1N are saturated.
