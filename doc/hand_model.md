# Hand model

The hand model predicts the hysteresis, the offset spread and the headroom of the comparator's signal path from the device tables in data/KIT, at any corner of the specification and any common-mode point. It is the model that `dibso size` is to search with. The specification in the sizer's form is specs/supply_monitor.toml, whose limits equal the locked sign-off rows.

## Operating points

Every device is biased at its drain current by interpolating the sweep table of its length in the logarithm of the current density, so the model reads VGS, gm/ID, gm/gds and VT at the corner without extrapolation. A length that is not tabulated, or a current density outside the sweep, is refused. A device is taken as saturated when its VDS exceeds the larger of 2/(gm/ID) and four thermal voltages, because in weak inversion the drain current settles only about four thermal voltages above the source.

An input pair conducts at a common-mode point when its tail keeps that saturation voltage. Where a tail falls out of saturation the pair is taken as off, and its current and gm leave I_tot and gm_tot.

## Hysteresis

Just before a trip the diode of the high node carries I_tot / (1 + r) and the cross device r times that, with r the width ratio of M12 to M10 at one length. The first-order hysteresis is

    V_H = 2 (I_tot / gm_tot) (r - 1) / (r + 1)

The latched state holds the nodes apart by the diode VGS less the saturation voltage of the cross device (never below zero). Through that swing dV the model applies both drain terms:

| Term | Effect |
| --- | --- |
| channel-length modulation of M11 and M12 | r becomes r (1 - (gm/ID)_dec dV / (gm/gds)_dec) |
| output conductance of each feed (M1P and M2P, M5 and M6) | each trip moves inwards by the feed's share of gm_tot times dV / (gm/gds)_feed |

## Offset

The offset sigma is the root sum of squares of the shares of the comparator plan (section Offset): the NMOS and PMOS input pairs weighted by their gm shares, the mirror M3 to M5 and M4 to M6 for the NMOS pair current, and the decision pairs, s_dec / sqrt(2) with s_dec = (2r / (r + 1)^2) (I_tot / gm_tot) eps. The hysteresis spreads by 2 s_dec. Each pair's sigma(dVT) and sigma(dbeta/beta) come from the per-size A_VT and A_beta of the mismatch table, interpolated over the finger width at a tabulated length and never extrapolated, divided by the square root of the gate area of one device.

## Headroom

The model lists every headroom condition it evaluates with the device, corner and condition: the tails at the common-mode point, the NMOS input devices under the mirror diodes, the PMOS input devices and the mirror outputs against the high decision node. A sizing with any condition unmet is refused at its first failure, naming the device, corner and condition (for example M1N at ihp-sg13g2 ss_cold and 0.8 V with the mirror diode at VSG = 0.64 V).

## Not yet in the model

The bias reference and its spread over the corners, the self-biased buffer, the supply current, the delay and the area are not modelled yet, and the search of `dibso size` does not exist. The tail currents are inputs for now. No prediction has been compared with simulation.
