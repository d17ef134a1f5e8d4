# First-cut sizing on sky130A

The sizes in designs/comparator/sky130.json come from the hand equations of DIBSO architecture (sections Hysteresis, Offset and Budgets) with assumed operating points. They were made before the device tables existed and before `dibso size`. The central cells were sized without simulation. The bias, mirror and buffer were sized by hand and then brought up in ngspice with the central cells (see the report Schematic bring-up of the comparator), and the ngspice figures stand beside the hand figures in their sections. The sizer's own result from these sizes is recorded in the run dibso size on both kits, and the file keeps the hand sizes until the cells are rebuilt from it.

The decision stage, the mirror ratios and the PMOS tail have since been resized so that the hysteresis holds at every corner (see Decision stage), and the decision stage, the PMOS tail and the buffer gain stage again for delay (see Delay on sky130A). designs/comparator/sky130.json holds those sizes. The sections below keep the first cut and its figures.

## Assumptions

| Quantity | Value | Basis |
| --- | --- | --- |
| tail current of each input pair | 2 uA | a 0.5 uA reference mirrored by four |
| gm/ID of the NMOS input devices at tt | 22 /V | moderate inversion at 0.25 uA per square (1 uA in 4 squares) |
| gm/ID of the PMOS input devices at tt | 26 /V | weak inversion at 0.007 uA per square (1 uA in 137 squares), near 1/(n U_T) with n = 1.4 |
| gm/ID of the decision devices | 18 /V | moderate inversion at about 0.5 uA per square |
| A_VT of a pair | 4.75 mV um (nfet_01v8), 8.28 mV um (pfet_01v8) | sqrt(2) times the kit's per-device values, 3.356 and 5.856 mV um |

The kit multiplies the nfet_01v8 mismatch of each instance by geometry factors that grow at narrow width and short length (1.13 at W = 2 um and L = 2 um). They are left out here, so the NMOS figures below are optimistic by about that factor. The device tables now hold the measured values at each finger size (see Device characterisation). Neither device has a beta mismatch term in the kit.

## Headroom

The PMOS pair is short so that it still works at the NMOS pair's lowest common mode at ss -40 C. The plan gives VSG = 0.85 V at L = 0.15 um and 1.10 V at L = 0.5 um there, at 0.1 uA per square. Interpolated linearly to L = 0.35 um and lowered by n U_T ln(0.1 / 0.007) = 74 mV for the lower density, VSG is about 0.92 V, so the PMOS pair works up to about 0.78 V. The NMOS pair at 0.25 uA per square needs about 0.73 V at the same corner, which leaves an overlap of about 50 mV. Longer PMOS devices would match better but open a gap between the two pairs at ss -40 C.

## Hysteresis

The hysteresis grows with absolute temperature, so it is centred for equal ratio margins: V_H(-40 C) V_H(125 C) = 10 mV x 30 mV gives V_H = 17.1 mV at 27 C. At 0.6 V both pairs work, I_tot = 4 uA and gm_tot = 48 uS, so

    (r - 1) / (r + 1) = V_H / (2 I_tot / gm_tot) = 8.5 mV / 83 mV = 0.103, so r = 1.23

The drain terms of the latched state pull each trip inwards, and the short PMOS pair has a low intrinsic gain, so r is raised to 1.25. M10 and M13 have four fingers of 2.0 um, M11 and M12 four fingers of 2.5 um, all at L = 2 um. Before the drain terms this gives the following hysteresis at 27 C.

| Common mode | Working pairs | I_tot / gm_tot | V_H |
| --- | --- | --- | --- |
| 0.4 V | PMOS | 77 mV | 17.1 mV |
| 0.6 V | both | 83 mV | 18.5 mV |
| 0.8 V | NMOS | 91 mV | 20.2 mV |

## Offset

| Pair | W x L of one device | sigma(dVT) | Share at 0.4 V | Share at 0.6 V | Share at 0.8 V |
| --- | --- | --- | --- | --- | --- |
| M1N, M2N | 4 x 2.0 um x 2 um | 1.19 mV | 0 | 0.54 mV | 1.19 mV |
| M1P, M2P | 8 x 6.0 um x 0.35 um | 2.02 mV | 2.02 mV | 1.09 mV | 0 |
| decision stage | 4 x 2.0 um x 2 um (M10) | 1.19 mV | 0.57 mV | 0.62 mV | 0.68 mV |
| root sum of squares | | | 2.10 mV | 1.37 mV | 1.37 mV |

At 0.6 V each pair carries its share of gm_tot (22/48 and 26/48). At 0.4 V the PMOS pair works alone and at 0.8 V the NMOS pair. The decision-stage share is s_dec / sqrt(2) with s_dec = (2r / (r + 1)^2) (I_tot / gm_tot) (gm/ID)_dec sigma(dVT), which is 0.81 mV, 0.88 mV and 0.96 mV per trip at the three points. The mirror (M3 to M6) is left out of this sum and added in the section Mirror. The estimate meets the 3 mV sigma row at every point and misses the 1.5 mV stretch row at 0.4 V, where the PMOS pair works alone.

The hysteresis spreads over mismatch by sigma(V_H) = 2 s_dec, at most 1.9 mV, so V_H plus and minus 2.5 sigma(V_H) stays inside 10 mV to 30 mV at tt.

## Tails

The NMOS tail has four fingers of 2 um at L = 2 um, as on ihp-sg13g2. The PMOS tail has four fingers of 4 um at L = 2 um, twice as wide because of the lower hole mobility, so that its saturation voltage stays near that of the NMOS tail. Their headroom over the common-mode range is checked by the sizer once it exists.

## Bias

The first cut used a beta multiplier in weak inversion with a chain of poly resistor. Its reference spread 1.91 from ss_cold to ff_hot in the bring-up, and the NMOS tail spread further because the pair left its drain about 10 mV above ground at ss_cold. The bias is now the resistorless self-cascode reference of the manual page Bias reference, and the NMOS tail has a cascode MTC of its own size.

VBP is the gate of MP1 (one finger of 1.4 x 2 um), which the PMOS tail (twenty such fingers) mirrors by 20. MP3 (two such fingers) copies MP1 into the diode MN3 (one finger of 2 x 2 um under its cascode MC3), whose gate is VBN, and the NMOS tail (four fingers of 2 x 2 um under MTC) mirrors that by 4, so the NMOS tail carries 8 times the reference. The PMOS tail is the larger one because the PMOS pair works alone at 0.4 V, where the delay is slowest, and its current counts once in the supply.

## Mirror

M3 to M6 are four fingers of 2 x 2 um each. The pfet_01v8 pair mismatch of 8.28 mV um makes the mirror the largest offset term at 0.8 V, where the NMOS pair works alone. With one finger of 2 x 1 um the two mirrors would add 3.8 mV, more than the 3 mV sigma row. At 16 um2 each, sigma(dVT) is 2.07 mV, and with gm/ID of about 13 /V for the mirror and 22 /V for the input devices each mirror adds 1.2 mV and both together 1.7 mV. The root sum of squares at 0.8 V rises from 1.37 mV to 2.2 mV.

At 0.8 V and ss_cold VSG(M3) is 1.16 V in the bring-up, which leaves 0.51 V across M1N.

## Buffer

MB1 is the PMOS tail of the self-biased amplifier and takes its gate from VB, the drain of the diode MB4. MB2 (gate OP) feeds MB4 and MB3 (gate ON) feeds the output node Y against MB5, so Y is high when OP is high. MB7 turns Y into a full-swing node Z against MB6, which copies the amplifier current from VB, and the inverter MB8 and MB9 drives OUT. Y rises only to about ON plus one PMOS VSG, so the gain stage stands between the amplifier and the inverter.

The amplifier current settles where VSG(MB1) equals VDD less VGS(MB4). At ss_cold the two thresholds sum to about 1.7 V, close to the 1.8 V supply, so both devices fall into weak inversion there, while at ff_hot MB1 has about 0.6 V of overdrive. The table gives the operating points solved in ngspice.

| Corner | MB1, OUT high | MB1, OUT low | MB6, OUT high |
| --- | --- | --- | --- |
| tt | 0.80 uA | 0.68 uA | 0.32 uA |
| ss_cold | 0.22 uA | 0.17 uA | 0.13 uA |
| ss_hot | 1.48 uA | 1.28 uA | 0.45 uA |
| ff_cold | 0.41 uA | 0.33 uA | 0.23 uA |
| ff_hot | 2.04 uA | 1.78 uA | 0.66 uA |

The amplifier current spreads by 12 over the corners, and temperature moves it more than process. MB6 carries current only while OUT is high, and the inverter draws none once OUT has settled.

## Supply current at ff_hot

The table gives the budget of the first cut with its beta multiplier. The supply of the present bias is budgeted in the manual page Bias reference.

| Branch | Hand | ngspice |
| --- | --- | --- |
| reference core, MP1 with MN2 and MP2 with MN1 | 1.02 uA | 0.99 uA |
| VBN branch, MP3 with MN3 | 0.51 uA | 0.50 uA |
| start-up chain | 0 | 0 |
| PMOS tail | 5.83 uA | 3.66 uA |
| NMOS tail, counted in M3 and M4 and again in M5 and M6 | 7.11 uA | 5.70 uA |
| buffer amplifier MB1 | 2.04 uA | 2.04 uA |
| gain stage MB6, OUT high only | 0.66 uA | 0.66 uA |
| total | 17.2 uA | 13.6 uA |

The buffer figures are the ngspice solution in both columns. The tails copy less than their ratios at 0.6 V, where the bench sits, because neither tail is fully saturated there. The supply bench of the bring-up reads 13.56 uA with OUT high and 12.03 uA with OUT low, under the 25 uA row.

## Delay at ss_cold

The latch regenerates with the time constant tau = C_OP / ((r - 1) gm_10). At ss_cold the gates of M10 and M12 put 180 fF on OP and gm_10 is 11.8 uS at balance, so tau is 61 ns with r = 1.25. About three time constants pass before OP and ON have crossed, and the buffer adds about 40 ns at its ss_cold current, so the hand estimate is 220 ns against the 100 ns row. The bring-up measures 234 ns to 447 ns at ss_cold, the slowest at 0.4 V, where the PMOS pair works alone and its eight 6 um drains add to the node capacitance.

The delay row cannot be met with the drawn latch under the supply row. tau scales as C_OP over the latch current, and four times the current would put ff_hot near 50 uA, so the latch devices and the PMOS pair's drains must carry about a quarter of their present capacitance.

## Headroom

The bring-up holds the inputs at the common-mode ends and reads the tail and drain nodes.

| Quantity | Common mode | tt | ss_cold | ff_hot |
| --- | --- | --- | --- | --- |
| VDS of the NMOS tail | 0.4 V | 0 | 0 | 0.01 V |
| VSD of the PMOS tail | 0.4 V | 0.49 V | 0.37 V | 0.66 V |
| VDS of the NMOS tail | 0.8 V | 0.18 V | 0.13 V | 0.24 V |
| VDS of M1N | 0.8 V | 0.56 V | 0.51 V | 0.65 V |
| VSG of M3 | 0.8 V | 1.06 V | 1.16 V | 0.91 V |
| VSD of the PMOS tail | 0.8 V | 0.18 V | 0.06 V | 0.34 V |

At 0.4 V the NMOS pair is off and the PMOS tail is saturated at every corner. At 0.8 V the NMOS tail and M1N are saturated, and the PMOS tail is in triode at ss_cold. At 0.6 V and ss_cold the NMOS tail is at 10 mV and the PMOS tail at 0.21 V, so only the PMOS pair works there.
