# Decision stage

The decision stage cmp_latch loads the decision nodes OP and ON with four NMOS devices. M10 (at OP) and M13 (at ON) are diodes, and M12 (gate OP, drain ON) and M11 (gate ON, drain OP) are the cross pair. The stage holds the state it is in until the current into the low node reaches a ratio of the current into the high node, and that ratio sets the hysteresis of the comparator.

## Sizes

The ratio is set by finger count at one finger width and length, because a finger of another width carries another current per micron (see DIBSO architecture, section Decision stage at the corners). cell_devices refuses a matched group whose devices differ in finger width or length.

| Kit | M10, M13 | M11, M12 | Drawn ratio |
| --- | --- | --- | --- |
| ihp-sg13g2 | 4 fingers of 0.5 x 4 um | 6 fingers of 0.5 x 4 um | 1.5 |
| sky130A | 8 fingers of 1 x 2 um | 10 fingers of 1 x 2 um | 1.25 |

Both counts put an odd number of fingers of two devices into each row, so the latch is drawn as a row spread evenly over its devices with the reverse row above it (see Central cells, section Layout). The mirrors follow the same rule. On ihp-sg13g2 M3 to M6 have four fingers of 2 x 1 um each, and in both kits MN3 is one finger of the NMOS tail's 2 x 2 um with MP3 two fingers of MP1, so the NMOS tail copies eight times the reference. The sky130A PMOS tail has twenty fingers of MP1's 1.4 x 2 um.

The same revision widened the ihp-sg13g2 input devices to four fingers of 4 x 1 um (NMOS) and 4 x 0.5 um (PMOS) at the same gate area, which lowers I_tot / gm_tot and brings the hysteresis of the larger ratio back into the window. The wider mirror raises the drain of M1N, which keeps at least 0.25 V across it at 0.8 V and every corner (see the report Schematic bring-up of the comparator).

## Effective ratio

The drawn ratio is not the ratio at which the stage flips. With OP at a and ON at b, M10 carries f(a, a), M11 f(b, a), M12 f(a, b) and M13 f(b, b), each times its finger count, where f(VGS, VDS) is the current of one finger. At a fixed total current the low node is stepped from the lowest tabulated VDS to the balanced point, the high node is solved for the total current at each step, and the effective ratio r_eff is the largest value of (I12 + I13) / (I10 + I11) along that branch, refined by a golden-section search. f comes from the output curves of `dibso char` at the finger size of the stage (see Device characterisation, section Output curves). A fold below the tabulated VDS, a current that needs a node above the curves and an untabulated size are refused.

r_eff carries the drain dependence of all four devices, so the hand model applies no separate bound to the channel-length modulation of M11 and M12. The feeds' output conductance still moves each trip inwards by its gm share times the node difference at the fold over its gm/gds.

At the fold of the first-cut ihp-sg13g2 stage at ff_hot the off side still carries much of the current, so r_eff falls to 1.0. The denser fingers of the drawn stage raise the diode voltage, so the low node can fall far enough below it to turn the off side down while the cross device keeps its drain above a few thermal voltages.

## Spread over mismatch

A relative current step of one device moves r_eff by its ratio gain, which the model takes from a second fold with that device 1% stronger. Each device moves the trip of its own fold through its gain and its gm/ID at the fold, and the other trip through the gain and gm/ID of the device whose part it takes there (M10 with M13, M11 with M12). With sigma(dVT) and sigma(dbeta/beta) of each device alone (the pair's values from the mismatch table over sqrt(2)), the trips move by

    dV_trip = (I_tot / gm_tot) 2 / (r_eff + 1)^2 d(r_eff)

summed in quadrature over the devices for the hysteresis (both trips) and for the offset (half their difference). Where the off side carries nothing this gives s_dec / sqrt(2) for the offset and sqrt(2) s_dec for the hysteresis, with s_dec = (2r / (r + 1)^2) (I_tot / gm_tot) eps of DIBSO architecture, section Offset. Where the off side conducts, as at ihp-sg13g2 ff_hot, one device moves both trips the same way, so the hysteresis spreads less and the offset more.

## Latch-alone bench

benches/latch.sp feeds two currents into OP and ON of cmp_latch and ramps their share from -0.5 to 0.5 and back over 2 ms each way, at total currents of 2, 4 and 8 uA. It prints r_eff_up_NUA and r_eff_down_NUA, the current ratio at which OP and ON cross in each direction. The share is ramped in time because a DC sweep of the stage jumps between the branches under the sign-off's ngspice settings on sky130A. On ihp-sg13g2 at tt and 4 uA the ramp on the extracted stage reads r_eff - 1 within 0.5% of a DC sweep of the schematic (run Latch-alone bench against the model).

`make check-latch KIT=...` (python -m dibso.checks.latch) runs the bench with `signoff sim` on the extracted cmp_latch at the five corners and holds the model's r_eff - 1 within 10% of the bench's at every corner, current and direction. A missing run log, a missing or garbled figure and a crash of the simulator fail it. A miss fails CI unless the pending list holds a row dibso:latch:KIT.

## Hysteresis at the corners

The sizes hold V_H plus and minus 2.5 sigma(V_H) inside 10 mV to 30 mV at every corner and common mode on both kits in the hand model. The table gives the extremes over the corners from the run Hand model against the schematic trip bench.

| Kit | Hand V_H | Band of 2.5 sigma(V_H) | Trip bench V_H, nominal | Trip bench V_H, every sample |
| --- | --- | --- | --- | --- |
| ihp-sg13g2 | 14.2 to 23.1 mV | 13.1 to 25.3 mV | 14.6 to 25.0 mV | 13.8 to 24.4 mV |
| sky130A | 14.5 to 21.4 mV | 11.1 to 24.1 mV | 17.0 to 23.5 mV | 15.6 to 25.5 mV |

The sky130A trip bench is the ramp form, which widens the hysteresis by about 0.8 mV. The sky130A row is of the earlier stage of 1 x 4 um fingers. Its fingers were shortened to 2 um for delay, and the trip bench figures of the present stage are given in Delay on sky130A.

## Responses compared

Four stages were run alone at 4 uA in the latch-alone DC sweep on ihp-sg13g2 and solved by the model from their own output curves (run Latch-alone bench against the model). The figures are bench and model r_eff.

| Stage | tt | ss_cold | ss_hot | ff_cold | ff_hot |
| --- | --- | --- | --- | --- | --- |
| first cut, 4 x 2.0/2 against 4 x 2.5/2 um | 1.171 / 1.171 | 1.235 / 1.235 | 1.099 / 1.098 | 1.185 / 1.185 | 1.000 / 0.994 |
| NMOS, 4 against 6 fingers of 1 x 2 um | 1.331 / 1.332 | 1.360 / 1.360 | 1.251 / 1.249 | 1.353 / 1.354 | 1.071 / 1.069 |
| NMOS, 4 against 6 fingers of 0.5 x 4 um (drawn) | 1.373 / 1.372 | 1.403 / 1.403 | 1.289 / 1.289 | 1.391 / 1.392 | 1.130 / 1.131 |
| PMOS, 4 against 6 fingers of 0.5 x 2 um | 1.464 / 1.464 | 1.474 / 1.475 | 1.446 / 1.444 | 1.465 / 1.465 | 1.379 / 1.378 |

A larger ratio alone leaves ff_hot at a fifth of the cold r_eff - 1. The same ratio at four times the density keeps a third of it, which the hysteresis, rising with absolute temperature through I_tot / gm_tot, turns into a spread of 14.6 to 25.0 mV over the corners. The PMOS stage spreads least, but it moves the decision nodes near the supply and needs an NMOS mirror for the PMOS pair and an NMOS input pair in the buffer, so the NMOS stage of the existing topology was drawn. A level shift on the cross drains was not tried.
