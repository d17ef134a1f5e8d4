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

Pairs of single fingers of 1, 2 and 4 um width at each length, or of the widths given with `--widths`, are drawn with the kit's mismatch section (mos_tt_mismatch on ihp-sg13g2, tt_mm on sky130A) at 27 C, 400 pairs in one netlist, each device its own instance. One DC sweep of the common gate voltage gives the current of every device. The seed depends only on the device and the finger size, so a rerun of one size draws the same samples, and added widths or lengths only add rows to the table.

    dibso char --kit sky130 --device pfet_01v8 --L 0.15,0.25,0.35,0.5,1,2,4 --widths 1,2,4,6

The committed sg13_lv_nmos tables hold the widths 0.5, 1, 2 and 4 um, the nfet_01v8 tables the widths 0.42, 1, 2 and 4 um with the 0.42 um finger of the decision stage, and the pfet_01v8 tables the widths 1, 2, 4 and 6 um with the length 0.35 um of the PMOS input pair on sky130A. The other devices hold 1, 2 and 4 um.

For each pair, the threshold and current-factor differences are solved together from two bias points of the same sweep:

    weak inversion, fixed current:    dVGS = dVT - dbeta/beta / (gm/ID)_weak
    strong inversion, fixed VGS:      dI/I = dbeta/beta - (gm/ID)_strong dVT

The weak point lies where the mean gm/ID has fallen to 85% of its peak, and the strong point where it has fallen to 5 /V. DEVICE_mismatch.tsv holds the standard deviations of the pair differences at each size, A_VT and A_beta at that size (sigma times sqrt(W L), defined for the difference of a pair), and the residual of each against the area law fitted over all sizes. DEVICE_pelgrom.tsv holds the area-law fit, which minimises the relative residuals. The sizer reads the value at the finger size it picks, because the area law does not hold over the whole range.

## Output curves

The hand model of the decision stage needs the drain current of M10 to M13 against VGS and VDS, down to a VDS of 2 U_T. `--curves` makes these output curves in place of the other tables, for every finger width it lists and every length of `--L`:

    dibso char --kit ihp-sg13g2 --device sg13_lv_nmos --L 2 --curves 2,2.5

One finger is swept at each of the five corners, in one ngspice run per corner, width and length. VGS runs in 25 mV steps from 0 V to the last step at or below 0.65 VDD, which is 0.775 V on ihp-sg13g2 and 1.15 V on sky130A. VDS runs in 20 mV steps from 20 mV to 300 mV and in 50 mV steps from 350 mV to VDD, as two nested DC sweeps. PMOS devices are swept from the supply and tabulated by magnitudes, as in the sweeps. The runs set gmin to 1e-15 S and abstol to 1e-15 A, because the defaults of 1 pS and 1 pA put about a picoampere on every current. With these settings the currents above 0.1 pA lie within 1.5% of a run at abstol = 1e-18 A. A run at that abstol with gmin = 1e-15 S went past the 10-minute limit of one ngspice run on ihp-sg13g2.

DEVICE_output.tsv holds the corner, the finger width and length, VGS, VDS and current_ua, the magnitude of the drain current of the finger in uA.

| Table | Device | Finger sizes (W x L in um) |
| --- | --- | --- |
| data/sg13g2/sg13_lv_nmos_output.tsv | sg13_lv_nmos | 0.5 x 4, the decision stage, and 1 x 4, the triode device MR of the reference |
| data/sg13g2/sg13_lv_pmos_output.tsv | sg13_lv_pmos | 2 x 1 |
| data/sky130/nfet_01v8_output.tsv | nfet_01v8 | 0.42 x 2, the candidate decision stage, 1 x 4, the decision stage and the triode device MR of the reference, and 0.42 x 4 and 1 x 2, which the product of widths and lengths adds |
| data/sky130/pfet_01v8_output.tsv | pfet_01v8 | 2 x 2 |
| tests/cases/first_cut/sg13g2/sg13_lv_nmos_output.tsv | sg13_lv_nmos | 2 x 2 and 2.5 x 2, the first-cut decision stage |

`OutputCurves(kit, device)` in dibso.curves reads a table and returns the current of one finger at any VGS and VDS inside it. It interpolates the logarithm of the current bilinearly on the grid and refuses a bias outside the grid, an untabulated corner or size and an unknown kit. Currents below 1e-12 uA, which occur at VGS = 0, are raised to that floor before the logarithm is taken.

## Capacitances

The delay budget needs every capacitance on the decision nodes and the buffer nodes at the finger size of each device. `--capacitance` makes these tables in place of the other tables, for every finger width it lists and every length of `--L`:

    dibso char --kit sky130 --device nfet_01v8 --L 0.15,0.5,1,2,4 --capacitance 0.42,0.5,1

One finger of every width stands on the same gate, drain and source nodes, so one ngspice run per corner and length gives them all. VGS runs in 100 mV steps from 0 V to VDD, and VDS at 20, 60 and 100 mV and in 200 mV steps from 200 mV to VDD, as two nested DC sweeps. PMOS devices are swept from the supply and tabulated by magnitudes. The instances carry no drain or source areas, as in the cell netlists, so the junctions are those that the models give such an instance. The model's operating-point values are combined into the capacitances seen from outside, in fF per finger:

| Column | Meaning | sky130A (BSIM4) | ihp-sg13g2 (PSP) |
| --- | --- | --- | --- |
| gate_ff | dQg/dVg | cgg + cgso + cgdo | cgg + cgsol + cgdol |
| gate_drain_ff | -dQg/dVd | -cgd + cgdo | cgd + cgdol |
| drain_gate_ff | -dQd/dVg | -cdg + cgdo | cdg + cgdol |
| drain_ff | dQd/dVd | cdd + cgdo + capbd | cdd + cgdol + cjd |
| junction_ff | the drain junction alone | capbd | cjd |
| current_ua | drain current magnitude in uA | id | ids |

BSIM4 gives the off-diagonal terms as dQx/dVy and PSP as -dQx/dVy, and both leave the overlaps and the junctions out of their intrinsic terms. The names and the sign are held in the kit's simulator description in dibso.char. The drain-gate term is not the gate-drain term: in saturation the drain takes about a third of the gate's charge, while the gate-drain term falls to the overlap. The current is tabulated as well, because the narrow fingers of sky130A do not scale with width. A 0.42 x 4 um pfet_01v8 finger carries about as much as a 1 x 4 um finger at ss_cold (0.130 uA against 0.131 uA at VSG = 1.17 V), so the 1 um sweep scaled by width reads it 2.4 times low.

DEVICE_capacitance.tsv holds the corner, the finger width and length, VGS, VDS and the columns above.

| Table | Device | Finger widths (um) | Lengths (um) |
| --- | --- | --- | --- |
| data/sg13g2/sg13_lv_nmos_capacitance.tsv | sg13_lv_nmos | 0.5, 1 | 0.13, 0.5, 2, 4 |
| data/sg13g2/sg13_lv_pmos_capacitance.tsv | sg13_lv_pmos | 0.15, 1, 2, 4 | 0.13, 0.5, 1, 6 |
| data/sky130/nfet_01v8_capacitance.tsv | nfet_01v8 | 0.42, 0.5, 1 | 0.15, 0.5, 1, 2, 4 |
| data/sky130/pfet_01v8_capacitance.tsv | pfet_01v8 | 0.42, 1, 2, 6 | 0.15, 0.35, 0.5, 2, 4 |

`CapacitanceTable(kit, device)` in dibso.capacitances reads a table and returns the capacitances of a device of any finger count at any VGS and VDS inside the grid, interpolated bilinearly, and its current, interpolated in the logarithm. It also combines the terms for a diode (gate and drain tied) and for a gate or drain whose other terminal swings the other way (the Miller case of a cross-coupled pair). It refuses a bias outside the grid, an untabulated corner or size, a grid with a hole and a capacitance not above zero.

## Results

The figures below come from the committed tables, made by the commands in their first lines (lengths 0.13 or 0.15 um to 4 um, 400 pairs per size).

| Device | A_VT of the fit (mV um) | sqrt(2) times the kit value (mV um) | A_beta of the fit (% um) | Worst area-law residual of A_VT |
| --- | --- | --- | --- | --- |
| sg13_lv_nmos | 5.57 | 5.52 | 0.91 | 14.8% (4 x 0.13 um) |
| sg13_lv_pmos | 3.14 | 3.11 | 0.82 | 5.9% (1 x 0.13 um) |
| nfet_01v8 | 6.36 | 4.75 before geometry factors | 0.10 | 221% (0.42 x 0.15 um) |
| pfet_01v8 | 8.21 | 8.28 | 0.11 | 8.3% (4 x 4 um) |

The sky130A nfet_01v8 multiplies its mismatch per instance by geometry factors that reach 2.36 at 1 x 0.15 um and more at 0.42 um, so no single A_VT describes it. Every measured sigma(dVT) lies within 20% of sqrt(2) times the kit's per-device value with those factors applied. The sky130A devices have no beta term, and their A_beta stays below 0.3 % um from L = 0.25 um up, against 0.7 to 2.7 % um on ihp-sg13g2. At L = 0.15 um the solve reads 0.12 to 0.62 % um of beta mismatch on sky130A, and 1.68 % um at 0.42 x 0.15 um, which is a miss of the method at the shortest length. The 0.42 x 0.25 um nfet_01v8 finger reads 0.56 % um, a miss of the same kind.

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
| a rerun of one length, of one set of output curves and of one set of capacitances | the committed table, value by value within 1e-4 |
| capacitances at one point of 0.42 x 2 um and 1 x 4 um nfet_01v8, 6 x 0.35 um pfet_01v8 and 0.5 x 4 um sg13_lv_nmos | the imaginary currents of a separate AC run at 1 MHz, gate, drain, gate-drain, drain-gate and a tied gate and drain (within 5%, the small gate-drain term within 10%) |
| current of the capacitance tables | the output curves of the same finger at VDS = 0.6 V (within 2%) |
| output curves at VDS = VDD/2 | a sweep of a finger of the same size (within 1%) |
| output curves at VDS = VDD/2, per um of width | the 1 um sweep at the same corner, length and VGS, where the finger is 1 um wide or the sweep is in weak inversion (within 3%) |
| I(2 U_T) / I(6 U_T) in weak inversion at tt | (1 - exp(-2)) / (1 - exp(-6)) (within 10%) |

Both comparisons with the sweeps take sweep currents of 100 pA and more, because the sweeps ran at the default gmin and abstol. All five output tables miss the 3% comparison with the 1 um sweep, because the models' weak-inversion current per um depends on the finger width. The 0.5 um sg13_lv_nmos finger reads -24% to +33% per um, the 2 um sg13_lv_pmos finger -17% to -3%, the 2 um pfet_01v8 finger -63% to -54%, the 0.42 um nfet_01v8 finger +13% to +128% (its 1 um fingers lie within 0.8%) and the first-cut fingers up to +59%. The first-cut curves also miss the drain-voltage law by 10.9%, from the drain conductance of the sg13_lv_nmos model in weak inversion and 1.5% of interpolation error on the 20 mV grid. Below 100 pA the sweeps carry the leakage of gmin, so the 1 um nfet_01v8 sweep at L = 4 um reads 6.3 times the curve current at tt and VGS = 0.05 V.

A missing table, a garbled row, an unknown device and the kit name nokit each fail with the file and field named.
