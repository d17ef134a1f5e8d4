# Hand model

The hand model predicts the hysteresis, the offset spread and the headroom of the comparator's signal path from the device tables in data/KIT, at any corner of the specification and any common-mode point. It is the model that `dibso size` is to search with. The specification in the sizer's form is specs/supply_monitor.toml, whose limits equal the locked sign-off rows.

## Operating points

Every device is biased at its drain current by interpolating the sweep table of its length in the logarithm of the current density, so the model reads VGS, gm/ID, gm/gds and VT at the corner without extrapolation. A length that is not tabulated, or a current density outside the sweep, is refused. A device is taken as saturated when its VDS exceeds the larger of 2/(gm/ID) and four thermal voltages, because in weak inversion the drain current settles only about four thermal voltages above the source.

An input pair conducts at a common-mode point when its tail keeps that saturation voltage. Where a tail falls out of saturation the pair is taken as off, and its current and gm leave I_tot and gm_tot.

## Hysteresis

The decision stage flips where the current into the low node reaches its effective ratio r_eff times the current into the high node. The model solves r_eff at the fold of the stage's two-node equations from the output curves of its finger size, at the total current of the working pairs (see Decision stage, section Effective ratio). The trips then lie at plus and minus

    V_trip = (I_tot / gm_tot) (r_eff - 1) / (r_eff + 1)

less the feed term. Each feed (M1P and M2P, M5 and M6) delivers less into the high node through its output conductance, so each trip moves inwards by the feed's share of gm_tot times the node difference at the fold over the feed's gm/gds. r_eff already holds the drain dependence of M10 to M13, so no bound applies to it. A stage whose r_eff does not exceed 1 has no hysteresis.

## Offset

The offset sigma is the root sum of squares of the shares of DIBSO architecture (section Offset): the NMOS and PMOS input pairs weighted by their gm shares and the mirror M3 to M5 and M4 to M6 for the NMOS pair current. The decision stage's share and the spread of the hysteresis come from the ratio gain and gm/ID of each of its four devices at the fold (see Decision stage, section Spread over mismatch). Each pair's sigma(dVT) and sigma(dbeta/beta) come from the per-size A_VT and A_beta of the mismatch table, interpolated over the finger width at a tabulated length and never extrapolated, divided by the square root of the gate area of one device.

## Headroom

The model lists every headroom condition it evaluates with the device, corner and condition: the tails at the common-mode point, the NMOS input devices under the mirror diodes, the PMOS input devices and the mirror outputs against the high decision node. A sizing with any condition unmet is refused at its first failure, naming the device, corner and condition (for example M1N at ihp-sg13g2 ss_cold and 0.8 V with the mirror diode at VSG = 0.64 V).

## Compared with simulation

The hand hysteresis lies within 10% of the schematic trip bench on ihp-sg13g2 and within 19% of its ramp form on sky130A at every corner, and the hand sigma(V_H) and offset sigma lie within 26% of the 40-sample Monte Carlo at each common mode at tt, ss_cold and ff_hot (run Hand model against the schematic trip bench). The first-cut ihp-sg13g2 stage, whose hysteresis collapsed to 1.8 mV to 2.2 mV at ff_hot in simulation, is predicted at 1.8 mV at 0.4 V and without hysteresis at 0.8 V there, with the tails of its bring-up.

## Not yet in the model

The bias reference and its spread over the corners, the self-biased buffer, the supply current, the delay and the area are not modelled yet, and the search of `dibso size` does not exist. The tail currents are inputs, taken from the schematic operating point.
