# First-cut sizing on sky130A

The sizes in designs/comparator/sky130.json come from the hand equations of the comparator plan (sections Hysteresis and Offset) with assumed operating points. They were made before the device tables existed, and `dibso size` does not exist yet. No simulation has tested these numbers. `dibso size` replaces the file once it exists.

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

At 0.6 V each pair carries its share of gm_tot (22/48 and 26/48). At 0.4 V the PMOS pair works alone and at 0.8 V the NMOS pair. The decision-stage share is s_dec / sqrt(2) with s_dec = (2r / (r + 1)^2) (I_tot / gm_tot) (gm/ID)_dec sigma(dVT), which is 0.81 mV, 0.88 mV and 0.96 mV per trip at the three points. The mirror (M3 to M6) is not drawn yet and is not in the sum. The estimate meets the 3 mV sigma row at every point and misses the 1.5 mV stretch row at 0.4 V, where the PMOS pair works alone.

The hysteresis spreads over mismatch by sigma(V_H) = 2 s_dec, at most 1.9 mV, so V_H plus and minus 2.5 sigma(V_H) stays inside 10 mV to 30 mV at tt.

## Tails

The NMOS tail has four fingers of 2 um at L = 2 um, as on ihp-sg13g2. The PMOS tail has four fingers of 4 um at L = 2 um, twice as wide because of the lower hole mobility, so that its saturation voltage stays near that of the NMOS tail. Their headroom over the common-mode range is checked by the sizer once it exists.
