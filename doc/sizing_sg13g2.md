# First-cut sizing on ihp-sg13g2

The sizes in designs/comparator/sg13g2.json come from the hand equations of the comparator plan (sections Hysteresis and Offset) with assumed operating points. They were made before the device tables existed, and `dibso size` does not exist yet. No simulation has tested these numbers. `dibso size` replaces the file once it exists.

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

At 0.6 V both pairs carry half of gm_tot. At 0.8 V the NMOS pair works alone. The decision-stage share is s_dec / sqrt(2) with s_dec = (2r / (r + 1)^2) (I_tot / gm_tot) (gm/ID)_dec sigma(dVT) = 0.93 mV per trip. The mirror (M3 to M6) is not drawn yet and is not in the sum. The estimate meets the 3 mV sigma row and misses the stretch row at 0.8 V.

## Tails

Both tails have four fingers of 2 um at L = 2 um, so their drain voltage stays above about 0.1 V in weak inversion. Their headroom over the common-mode range is checked by the sizer once it exists.
