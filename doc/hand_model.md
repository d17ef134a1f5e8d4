# Hand model

The hand model predicts the hysteresis, the offset spread and the headroom of the comparator's signal path from the device tables in data/KIT, at any corner of the specification and any common-mode point. It is the model that `dibso size` searches with. The specification in the sizer's form is specs/supply_monitor.toml, whose limits equal the locked sign-off rows.

## Operating points

Every device is biased at its drain current by interpolating the sweep table of its length in the logarithm of the current density, so the model reads VGS, gm/ID, gm/gds and VT at the corner without extrapolation. A length that is not tabulated, or a current density outside the sweep, is refused. A device is taken as saturated when its VDS exceeds the larger of 2/(gm/ID) and four thermal voltages, because in weak inversion the drain current settles only about four thermal voltages above the source.

An input pair conducts at a common-mode point when its tail keeps that saturation voltage, without the saturation margin of the specification. Where a tail falls out of saturation the pair is taken as off, and its current and gm leave I_tot and gm_tot. A point where neither tail is saturated is refused.

## Hysteresis

The decision stage flips where the current into the low node reaches its effective ratio r_eff times the current into the high node. The model solves r_eff at the fold of the stage's two-node equations from the output curves of its finger size, at the total current of the working pairs (see Decision stage, section Effective ratio). The trips then lie at plus and minus

    V_trip = (I_tot / gm_tot) (r_eff - 1) / (r_eff + 1)

less the feed term. Each feed (M1P and M2P, M5 and M6) delivers less into the high node through its output conductance, so each trip moves inwards by the feed's share of gm_tot times the node difference at the fold over the feed's gm/gds. r_eff already holds the drain dependence of M10 to M13, so no bound applies to it. A stage whose r_eff does not exceed 1 has no hysteresis.

## Offset

The offset sigma is the root sum of squares of the shares of DIBSO architecture (section Offset): the NMOS and PMOS input pairs weighted by their gm shares and the mirror M3 to M5 and M4 to M6 for the NMOS pair current. The decision stage's share and the spread of the hysteresis come from the ratio gain and gm/ID of each of its four devices at the fold (see Decision stage, section Spread over mismatch). Each pair's sigma(dVT) and sigma(dbeta/beta) come from the per-size A_VT and A_beta of the mismatch table, interpolated over the finger width at a tabulated length and never extrapolated, divided by the square root of the gate area of one device.

## Headroom

The model lists every headroom condition it evaluates with the device, corner and condition: the NMOS input devices under the mirror diodes, the PMOS input devices and the mirror outputs against the high decision node, each with the saturation margin of the specification (0.1 V). At the ends of the trip sweep (60 mV each side of the common mode), where one device of each pair carries its whole tail, the same devices must stay saturated without the margin, because the trips themselves lie within a few millivolts of the balanced point. A sizing with any condition unmet is refused, naming the device, corner and condition (for example M1N at ihp-sg13g2 ss_cold and 0.8 V with the mirror diode at VSG = 0.64 V).

## Compared with simulation

The hand hysteresis lies within 10% of the schematic trip bench on ihp-sg13g2 and within 19% of its ramp form on sky130A at every corner, and the hand sigma(V_H) and offset sigma lie within 26% of the 40-sample Monte Carlo at each common mode at tt, ss_cold and ff_hot (run Hand model against the schematic trip bench). The first-cut ihp-sg13g2 stage, whose hysteresis collapsed to 1.8 mV to 2.2 mV at ff_hot in simulation, is predicted at 1.8 mV at 0.4 V and without hysteresis at 0.8 V there, with the tails of its bring-up.

## Bias

### Reference

The reference is the resistorless self-cascode reference of CMOS current reference without resistance (Oguey and Aebischer) and A 2-nW 1.1-V self-biased current reference in CMOS technology (Camacho-Galeano, Galup-Montoro and Schneider). MP1 is a diode, and MP2, MP4 and MP5 copy its current I_ref into MN1, MSC and the cascode bias MCB. MN1 is a diode at NG. MN2, N times as wide (N is 20 on ihp-sg13g2 and 24 on sky130A), shares that gate with its source on NR and returns its current to MP1 through the cascode MC2 on VCN. MSC is a diode from NSC down to NR, and MR, with its gate on NSC and its drain on NR, works in the triode region in place of a resistor and carries the currents of MN2 and MSC. Every NMOS body is on VSS.

In the charge-sheet model of those papers a device with its body on VSS obeys

    V_G = V_T0 + n (V_S + U_T F(i_f)),    I_D = I_S (i_f - i_r),    F(i) = sqrt(1 + i) - 2 + ln(sqrt(1 + i) - 1)

where V_T0 is the threshold at the body, n the body factor, U_T = kT/q, I_S = mu n C_ox U_T^2 (W/L) / 2 the specific current, and i_f and i_r the forward and reverse inversion levels, set by the source and the drain in the same way. MN1 and MN2 share their gate, so

    n V(NR) = V_GS,MN1(I_ref) - V_GS,MN2(I_ref)

with both gate voltages taken with the source on the body. In weak inversion the right side is n_s U_T ln N, with n_s the subthreshold slope factor, and V(NR) is about U_T ln N. MSC stands on NR at I_ref, so

    V(NSC) = V_GS,MSC(I_ref) + n V(NR) = V_GS,MSC(I_ref) + V_GS,MN1(I_ref) - V_GS,MN2(I_ref)

and n drops out of V(NSC). Both the forward level of MSC and the reverse level of MR are set by NSC against NR, so they are equal where the two devices share V_T0 and the sheet specific current. MR, whose source is on VSS and whose drain is NR, closes the loop:

    I_MR(V_GS = V(NSC), V_DS = V(NR)) = I_MN2 + I_MSC = 2 I_ref

Because MR carries I_S,MR (i_f - i_r), the reference follows the specific current of MR, the product of its mobility and oxide capacitance, rather than its threshold, which drops out to first order.

The model reads every term from the tables of the characterisation instead of fitting V_T0, n and I_S. The gate voltages of MN1, MN2, MSC and MC2 come from the body sweeps of dibso char, run at the devices' own finger sizes (1, 2 and 4 um wide at L = 1 and 2 um), because the sky130A models are binned by width and a 2 um finger differs from the 1 um sweep by several millivolts. The body factor n is the gate shift per volt with the source raised 0.1 V above the body in the same sweeps, at the same current. It is 1.12 to 1.16 on ihp-sg13g2 and 1.24 to 1.26 on sky130A, where the subthreshold slope factor of the sweeps is 1.15 to 1.29 and 1.38 to 1.40. The current of MR at V(NSC) and V(NR) comes from the output curves at its own finger size (1 x 4 um on both kits), which hold the triode region. The bench MR current at the bench V(NSC) and V(NR) agrees with those curves within 1.7% on both kits.

The second-order terms are kept. MN1, MSC and MN2 stand at their own VDS (VGS for the two diodes, and for MN2 the drain D2 one cascode VGS below VCN), and each gate voltage moves by the drain's distance from the sweep's VDS over the intrinsic gain of the 1 um sweep. VCN is the diode voltage of MCB at the current of MP5. MCB is longer than every table and is read at the longest tabulated length with its own W/L. MP2 and MP4 stand at larger source-drain voltages than the diode MP1 and deliver more than I_ref, by their output conductance from the PMOS sweep. The reference is the root of I_MR less I_MN2 less I_MSC, searched between 0.02 uA and 1.5 uA, and a sizing without an operating point there, or with a device outside its tables, is refused with the kit, corner and table named.

Against the bench of the schematic at the five corners (run Reference and tail currents of the self-cascode bias) the hand reference lies within 6.4% on sky130A and within 5.3% at four corners on ihp-sg13g2. At ff_hot on ihp-sg13g2 it lies 10.8% low, because MN1 and MSC stand at about four thermal voltages of VDS there and the drain correction over the intrinsic gain at 0.6 V leaves NG and NSC 5 mV low.

| Corner | ihp-sg13g2 hand | ihp-sg13g2 bench | sky130A hand | sky130A bench |
| --- | --- | --- | --- | --- |
| tt | 0.414 uA | 0.410 uA | 0.398 uA | 0.377 uA |
| ss_cold | 0.444 uA | 0.421 uA | 0.378 uA | 0.366 uA |
| ss_hot | 0.421 uA | 0.430 uA | 0.445 uA | 0.421 uA |
| ff_cold | 0.368 uA | 0.368 uA | 0.410 uA | 0.389 uA |
| ff_hot | 0.377 uA | 0.423 uA | 0.483 uA | 0.454 uA |

### Tails and buffer

The tails follow from the reference by the W/L ratios of the mirrors. The PMOS tail copies MP1. The NMOS tail copies MP3 through MN3, and MTAIL and MN3 sit under the cascodes MTC and MC3 on VCN, MTC at the size of MTAIL, so the copy is taken at equal drain voltages. The copies leave out the drain terms of MP3 and of the PMOS tail, and the bench NMOS tail of ihp-sg13g2 at ff_hot carries 12.9 times the reference against the drawn 12.

The self-biased buffer is solved with its inputs balanced: MB1 at VDD - VB carries twice the current of the diode MB4 at VB, and MB6 shares the gate voltage VB. MB6 and the other buffer devices of the delay budget are read from the currents of the capacitance tables at their own finger size, because a narrow sky130A finger carries far more than its share of the 1 um sweep (a 0.42 x 4 um pfet_01v8 finger about as much as a 1 x 4 um one).

## Supply and delay

The supply current is the sum of the static branches in one output state: MP1, MP2, MP3, MP4 and MP5 of the bias at W/L copies of the reference, the start-up branch, the PMOS tail, the NMOS tail twice (once in M3 and M4, again in M5 and M6), MB1 and MB6. Once the reference runs MS2 holds SX near VSS, and MS1, with its gate on VCN, carries the current of the PMOS sweep at VSG = VDD - V(VCN), with V(VCN) the diode voltage of MCB at the current of MP5. MS1 and MCB are longer than the tables and are read at the longest length with their own W/L. With OUT high MB7 holds Z near VSS, so MB6 stands at the whole supply at VSG = VDD - VB. With OUT low MB7 is off and MB6 carries nothing, and every other branch is the same in both states. MB1 is taken at its balanced bias in both states. The supply row is held to the state that draws more, which is OUT high.

The delay is budgeted at ss_cold at each Monte Carlo common-mode point in three parts, from a step of the input from 10 mV beyond one trip to 10 mV past the other.

The slew lasts until OP and ON cross. The decision stage starts latched on the branch of its two-node equations (section Hysteresis) where the pairs split their total current by gm_tot times the starting input, and the input then steps to the overdrive past its trip. The two nodes are integrated in time, each fed half the total current plus or minus half of gm_tot times the input and drained by M10 to M13 through the output curves of their finger size, each into its own capacitance at the voltages of both nodes at that step, read on a 5 mV grid. The integration moves the faster node by at most 2 mV a step and gives up after 20000 steps. The regeneration lasts from the crossing until the nodes part by half the fold difference.

Every capacitance on a decision node comes from the capacitance tables of the characterisation (manual page Device characterisation, section Capacitances) at the finger size and bias of each device. On OP these are the diode M10 with its gate and drain tied, the drain of M11 and the gate of M12, both in the Miller case because ON swings the other way (their drain-gate and gate-drain terms counted twice), the drain of the input device M2P at its source TP, the drain of the mirror output M5 at the gate voltage of M3, and the gate of the buffer input MB2. ON carries the mirror image. The drain-gate term of a saturated finger is about a third of its gate term, so the diode reads about 0.6 of its gate alone and the drain of M11 about a third of the gate of M12.

The buffer follows on each edge, and the slower one counts. With OUT falling ON rises and MB3 turns off, so MB5 pulls Y down at its own current to where MB7 sinks no more than MB6 gives, and MB6 then lifts Z to half the supply at its self-biased current. With OUT rising MB3 charges Y at the tail current less that of MB5 and MB7 pulls Z down against MB6. OUT then moves to half the supply with 50 fF and the drains of MB8 and MB9 on the current of MB9 or MB8 at full gate drive. Each buffer node is charged with its capacitances from the tables at the switching level of Y and at half the supply on Z and OUT, with the gates of MB7, MB8 and MB9 in the Miller case. The falling edge is the slower on both kits, by the low current of MB6.

## Sizing

`dibso size comparator --kit KIT --spec specs/supply_monitor.toml` starts from a sizing (the committed design unless `--sizing` names another), keeps its finger sizes and searches the finger counts. It moves one knob at a time in groups (the tails and MP3, the decision stage, the inputs and mirror) by two and four fingers, for at most three passes and the count of evaluations in the specification. The NMOS tail knob moves MTAIL and its cascode MTC together. The reference has no knob, since no search knob changes it. Matched groups keep even finger counts, and M11 and M12 keep more fingers than M10 and M13 but at most twice as many. Folds during the search are interpolated from a grid of total currents in steps of 2^(1/4), and the chosen sizing is evaluated again with the exact fold.

A candidate is judged on every row of the specification it predicts, each with the margin of the specification (15% of the window or bound) at every corner and common-mode point: the offset sigma and spread at tt and at the extreme corners, the nominal hysteresis at every corner and common mode, the hysteresis band V_H plus and minus 2.5 sigma(V_H) at the Monte Carlo points, the supply current at every corner, the delay at ss_cold and the headroom. The nominal offset (zero in the model), the stretch rows and the area are reported but do not steer the search. A candidate is better when it misses fewer rows, then when its shortfalls sum to less, then when its gate area is smaller, so a row out of reach does not pull the others out with it. Within the decision stage the hysteresis centring comes before the gate area: the least and greatest V_H over every corner and common mode are centred geometrically on the window (10 mV to 30 mV), which gives equal ratio margins to both edges. A candidate out of saturation stays in the search with its shortfall. If the chosen sizing still breaks headroom it is refused, with exit code 1 and no sizing written, and a garbled input gives exit code 2.

The command prints the chosen finger counts, the offset sigma with each pair's share at 0.4 V, 0.6 V and 0.8 V, the hysteresis at each corner, the reference, tails and supply at each corner, the delay budget, the area per cell, the offset that the wide_input fault would plant (one input device 30% wider where its pair works alone) against the spread bound, and the worst check of every row. It writes the sizing JSON to build/size/KIT.json or `--out`, with the command as its basis. `--area-scale 0.5` writes the same sizing with W and L of every device of a matched pair scaled by 1/sqrt(2) on the kit grid, every instance kept in the same order. `--no-search` predicts the given sizing as it is.

## Area

The area of each cell is estimated from its device sizes by `cell_area_um2` in dibso/area.py, and `comparator_area_um2` gives every cell of the comparator together with the top cell. For the drawn cells the estimate lays out the same common-centroid rows, channels, trunks and tap ring as the layout code, and it equals the bounding box of the drawn cell on both kits at the committed sizings and at other sizes (report Area estimate against the drawn cells). On ihp-sg13g2 the estimate of cmp_bias runs the plan of compact rows that the layout draws, and equals its bounding box too. The buffer, and the bias on sky130A, are estimated as one block of two rows per polarity in the style of the row cells, which puts the ihp-sg13g2 buffer 18% above its drawn box. The comparator is the sum of its cells plus an assumed quarter for placement and routing, 33% under the drawn top cell on ihp-sg13g2, because the estimate does not place the cells around their channel.

## Budgets compared with simulation

The budgets were compared with the schematic bring-up of the committed sizings and of a sky130A candidate with latch fingers of 0.42 x 2 um at ff_hot and ss_cold (run Delay and supply budgets against the sky130A benches). The bring-up reads the crossing of OP and ON after each step as well as OUT, so the slew and the rest of the delay are compared apart.

| Figure | Corner | ihp-sg13g2 hand | ihp-sg13g2 bench | sky130A hand | sky130A bench | sky130A candidate hand | sky130A candidate bench |
| --- | --- | --- | --- | --- | --- | --- | --- |
| supply, OUT high | ff_hot | 15.4 uA | 17.9 uA | 24.0 uA | 21.4 uA | 24.0 uA | 21.2 uA |
| supply, OUT low | ff_hot | 14.8 uA | 17.4 uA | 22.7 uA | 19.0 uA | 22.7 uA | 19.0 uA |
| delay at 0.4 V, slower edge | ss_cold | 114.0 ns | 59.1 ns | 154.7 ns | 129.2 ns | 84.6 ns | 76.7 ns |
| delay at 0.6 V, slower edge | ss_cold | 56.0 ns | 56.5 ns | 154.3 ns | 132.7 ns | 84.2 ns | 81.1 ns |
| delay at 0.8 V, slower edge | ss_cold | 64.9 ns | 60.5 ns | 284.7 ns | 158.3 ns | 136.2 ns | 92.7 ns |

Where both pairs work in the model the delay lies within 20% of the bench on ihp-sg13g2 (-1.0% and +7.3%), for the committed sky130A sizing (+19.8% and +16.3%) and for the candidate (+10.3% and +3.8%). The earlier sky130A sizing with latch fingers of 1 x 4 um read 26% and 30% over its bench there. At the common-mode end where the model takes one pair as off (0.4 V on ihp-sg13g2, 0.8 V on sky130A) the budget reads 47% to 93% over the bench, because the bench pair still carries part of its tail there. The supply lies 12% to 20% over the bench on sky130A and 14% to 15% under it on ihp-sg13g2.

## Not yet in the model

An input pair is either on or off at a common-mode point, so at the end where the model takes one pair as off the delay budget drives the nodes with the other pair alone and reads the delay up to twice the bench. The buffer's slews are summed one after another, while on the bench Y starts to move before OP and ON cross. The drain correction of the reference is linear in VDS with the intrinsic gain at the sweep's VDS, which leaves it short near four thermal voltages. The tail mirrors are taken at equal drain voltages, and the NMOS tail is budgeted in saturation where the sky130A pair at 0.6 V and ff_hot is not (3.86 uA against 2.97 uA on the bench). MB1 is taken at its balanced bias in both output states, and the bias of the buffer comes from the 1 um sweep scaled by width. No wiring is counted.
