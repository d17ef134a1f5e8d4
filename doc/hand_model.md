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

The reference current is the current of MP1 at which VGS(MN1) minus VGS(MN2) equals the drop across R1. The resistor is the kit's bias resistor at the corner's sheet resistance (high at ss, low at ff), with its body and contact-head corrections and its temperature coefficients. Three second-order terms are kept: MN2's body effect, (n - 1) times the drop with n from the weak-inversion plateau of its table, the drain-induced shift of MN1 and MN2 at their own VDS over the intrinsic gain, and MP2's larger VDS against the diode MP1. The first two move the current by 10% to 25% each, in opposite senses. Below the sweep table a VGS is extended along the weak-inversion slope. The tails follow from the reference by the W/L ratios of the mirrors, the NMOS tail through MP3 and MN3.

The self-biased buffer is solved with its inputs balanced: MB1 at VDD - VB carries twice the current of the diode MB4 at VB, and MB6 shares the gate voltage VB.

## Supply and delay

The supply current is the sum of the static branches: MP1 and MP2 of the reference, MP3, the PMOS tail, the NMOS tail twice (once in M3 and M4, again in M5 and M6), MB1 and MB6. The start-up branch is taken to carry no current once the reference runs.

The delay is budgeted at ss_cold at each Monte Carlo common-mode point in three parts. The decision nodes first slew from the fold to the balanced point, half the fold difference, at the imbalance gm_tot times the 10 mV overdrive. They then regenerate from the balanced point with the time constant of the node capacitance over the net transconductance of the cross-coupled pair less the diodes, up to half the fold difference. The buffer adds the slews of its nodes Y, Z and OUT (50 fF) to half the supply at its own currents. The node capacitance is the gate capacitance gm/(2 pi ft) of M10, M12 and MB2 at their bias, and drain junctions are left out.

## Sizing

`dibso size comparator --kit KIT --spec specs/supply_monitor.toml` starts from a sizing (the committed design unless `--sizing` names another), keeps its finger sizes and searches the finger counts. It first sets the number of R1 segments so that the references at ss_cold and ff_hot are centred geometrically on the target window of 0.25 uA to 0.5 uA. It then moves one knob at a time in groups (the tails and MP3, the decision stage, the inputs and mirror) by two and four fingers, for at most three passes and the count of evaluations in the specification. Matched groups keep even finger counts, and M11 and M12 keep more fingers than M10 and M13 but at most twice as many. Folds during the search are interpolated from a grid of total currents in steps of 2^(1/4), and the chosen sizing is evaluated again with the exact fold.

A candidate is judged on every row of the specification it predicts, each with the margin of the specification (15% of the window or bound) at every corner and common-mode point: the offset sigma and spread at tt and at the extreme corners, the nominal hysteresis at every corner and common mode, the hysteresis band V_H plus and minus 2.5 sigma(V_H) at the Monte Carlo points, the supply current at every corner, the delay at ss_cold and the headroom. The nominal offset (zero in the model), the stretch rows and the area are reported but do not steer the search. A candidate is better when it misses fewer rows, then when its shortfalls sum to less, then when its gate area is smaller, so a row out of reach does not pull the others out with it. Within the decision stage the hysteresis centring comes before the gate area: the least and greatest V_H over every corner and common mode are centred geometrically on the window (10 mV to 30 mV), which gives equal ratio margins to both edges. A candidate out of saturation stays in the search with its shortfall. If the chosen sizing still breaks headroom it is refused, with exit code 1 and no sizing written, and a garbled input gives exit code 2.

The command prints the chosen finger counts, the offset sigma with each pair's share at 0.4 V, 0.6 V and 0.8 V, the hysteresis at each corner, the reference, tails and supply at each corner, the delay budget, the area per cell, the offset that the wide_input fault would plant (one input device 30% wider where its pair works alone) against the spread bound, and the worst check of every row. It writes the sizing JSON to build/size/KIT.json or `--out`, with the command as its basis. `--area-scale 0.5` writes the same sizing with W and L of every device of a matched pair scaled by 1/sqrt(2) on the kit grid, every instance kept in the same order. `--no-search` predicts the given sizing as it is.

## Area

The area of each cell is estimated from its device sizes by `cell_area_um2` in dibso/area.py, and `comparator_area_um2` gives every cell of the comparator together with the top cell. For the drawn cells the estimate lays out the same common-centroid rows, channels, trunks and tap ring as the layout code, and it equals the bounding box of the drawn cell on both kits at the committed sizings and at other sizes (report Area estimate against the drawn cells). On ihp-sg13g2 the estimate of cmp_bias runs the plan of compact rows that the layout draws, and equals its bounding box too. The buffer, and the bias on sky130A, are estimated as one block of two rows per polarity in the style of the row cells, which puts the ihp-sg13g2 buffer 18% above its drawn box. The comparator is the sum of its cells plus an assumed quarter for placement and routing, 33% under the drawn top cell on ihp-sg13g2, because the estimate does not place the cells around their channel.

## Budgets compared with simulation

The budgets were compared with the schematic bring-up of the committed sizings at tt, ff_hot and ss_cold (run Budgets against the schematic bring-up). On sky130A every current lies within 15% of the bench. On ihp-sg13g2 the reference lies 10% to 24% low and the tails and supply follow it, because the body term of MN2 taken from the subthreshold slope is about twice the shift of the kit model, and MN2 runs below the lowest VGS of its table at ff_hot. Every delay is 33% to 58% short, because the drain junctions and gate-drain overlaps on the decision nodes are left out.

| Figure | Corner | ihp-sg13g2 hand | ihp-sg13g2 bench | sky130A hand | sky130A bench |
| --- | --- | --- | --- | --- | --- |
| reference current | tt | 0.389 uA | 0.460 uA | 0.330 uA | 0.349 uA |
| reference current | ff_hot | 0.574 uA | 0.758 uA | 0.468 uA | 0.496 uA |
| supply, OUT high | ff_hot | 15.8 uA | 21.6 uA | 17.6 uA | 17.1 uA |
| delay at 0.8 V, slower edge | ss_cold | 37.7 ns | 77.3 ns | 254 ns | 382 ns |

## Not yet in the model

The node capacitance of the delay budget holds the gates of M10, M12 and MB2 only. The body term of MN2 rests on the subthreshold slope, which also holds the interface charge, so it reads too large. The tail mirrors are taken at equal drain voltages, and the supply budget holds one figure for both output states, although MB6 carries nearly no current with OUT low.
