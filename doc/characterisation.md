# Device characterisation

`dibso char` characterises one core device at a time with ngspice and writes the tables that the hand model and the sizer read. Every ngspice run has its own folder under build/char, runs on one thread and takes a fixed seed, and the runs are shared over the cores (`--jobs`). The tables are committed under data/KIT with the command that made them in their first line.

    dibso char --kit ihp-sg13g2 --device sg13_lv_nmos --L 0.13,0.25,0.5,1,2,4

| Kit | Devices |
| --- | --- |
| ihp-sg13g2 | sg13_lv_nmos, sg13_lv_pmos |
| sky130 | nfet_01v8, pfet_01v8 |

## Sweeps

For each length, one finger of 1 um width is swept in VGS from 0 V to VDD in 10 mV steps at VDS = VDD/2, at the five corners of the specification (process and temperature from the locked limits). PMOS devices are swept from the supply downwards and tabulated by the magnitudes of VSG and VSD. The table DEVICE_sweep.tsv holds for every point:

| Column | Meaning |
| --- | --- |
| current_density_ua_per_um | drain current per um of width |
| gm_over_id_per_v | gm/ID from the model's operating-point gm |
| ft_ghz | gm / (2 pi Cgg), with Cgg the model's intrinsic gate capacitance plus both overlap capacitances |
| intrinsic_gain | gm/gds |
| vth_v | the model's threshold voltage |

Both models leave the overlap capacitances out of their cgg, which alone would overstate ft by about a third on ihp-sg13g2 (8.5 GHz against 6.2 GHz at L = 0.5 um, VGS = 0.6 V). The overlap terms are cgsol and cgdol on ihp-sg13g2 (PSP) and cgso and cgdo on sky130A (BSIM4).

## Mismatch

Pairs of single fingers of 1, 2 and 4 um width at each length are drawn with the kit's mismatch section (mos_tt_mismatch on ihp-sg13g2, tt_mm on sky130A) at 27 C, 400 pairs in one netlist, each device its own instance. One DC sweep of the common gate voltage gives the current of every device. The seed depends only on the device and the finger size, so a rerun of one size draws the same samples.

For each pair, the threshold and current-factor differences are solved together from two bias points of the same sweep:

    weak inversion, fixed current:    dVGS = dVT - dbeta/beta / (gm/ID)_weak
    strong inversion, fixed VGS:      dI/I = dbeta/beta - (gm/ID)_strong dVT

The weak point lies where the mean gm/ID has fallen to 85% of its peak, and the strong point where it has fallen to 5 /V. DEVICE_mismatch.tsv holds the standard deviations of the pair differences at each size, A_VT and A_beta at that size (sigma times sqrt(W L), defined for the difference of a pair), and the residual of each against the area law fitted over all sizes. DEVICE_pelgrom.tsv holds the area-law fit, which minimises the relative residuals. The sizer reads the value at the finger size it picks, because the area law does not hold over the whole range.

## Results

The figures below come from the committed tables, made by the commands in their first lines (lengths 0.13 or 0.15 um to 4 um, 400 pairs per size).

| Device | A_VT of the fit (mV um) | sqrt(2) times the kit value (mV um) | A_beta of the fit (% um) | Worst area-law residual of A_VT |
| --- | --- | --- | --- | --- |
| sg13_lv_nmos | 5.54 | 5.52 | 0.90 | 15.4% (4 x 0.13 um) |
| sg13_lv_pmos | 3.14 | 3.11 | 0.82 | 5.9% (1 x 0.13 um) |
| nfet_01v8 | 5.97 | 4.75 before geometry factors | 0.09 | 88.0% (1 x 0.15 um) |
| pfet_01v8 | 8.28 | 8.28 | 0.13 | 9.1% (4 x 4 um) |

The sky130A nfet_01v8 multiplies its mismatch per instance by geometry factors that reach 2.36 at 1 x 0.15 um, so no single A_VT describes it. Every measured sigma(dVT) lies within 20% of sqrt(2) times the kit's per-device value with those factors applied. The sky130A devices have no beta term, and their A_beta stays below 0.3 % um from L = 0.25 um up, against 0.7 to 2.7 % um on ihp-sg13g2. At L = 0.15 um the solve reads 0.12 to 0.62 % um of beta mismatch on sky130A, which is a miss of the method at the shortest length.

The residual of one size against the area law carries the sampling error of its sigma, about 3.5% for 400 pairs, so the 5% bound on the residual cannot be told from noise at this sample count.

## Checks

| Figure | Compared with |
| --- | --- |
| sigma(dVT) at each size | sqrt(2) times the kit's per-device parameter over sqrt(W L), with the sky130A nfet_01v8 geometry factors (within 20%) |
| A_beta on sky130A | near zero, and well below ihp-sg13g2 |
| the beta solve | a synthetic sample set with threshold mismatch only, which returns no beta mismatch, and the converse |
| gm/ID in deep weak inversion | 1/(n U_T) with n from the subthreshold slope of the same sweep (within 3%) |
| gm/ID in strong inversion | 2/(VGS - VT) at VGS - VT = 0.3 V and L = 4 um (within 20%) |
| ft at one point per kit | gm / (2 pi Cgg) with Cgg from the gate current of a separate AC run (within 5%) |
| a rerun of one length | the committed table, value by value within 1e-4 |

A missing table, a garbled row, an unknown device and the kit name nokit each fail with the file and field named.
