# Reference and tail currents of the self-cascode bias

The bias cell cmp_bias is a resistorless self-cascode reference. MP1 to MP5 copy the reference current. MN1 and MN2 (20 fingers on ihp-sg13g2, 24 on sky130A) share the gate NG, so the source NR of MN2 rises by the gate difference of the two devices over the body factor n. MSC, a diode, stands on NR and sets the gate NSC of MR, whose drain is NR. MR works in the triode region and carries the currents of MN2 and MSC. The reference current is that of MP1. The NMOS tail copies MP3 through MN3 under the cascodes MC3 and MTC on VCN, and the PMOS tail copies MP1. This record gives the reference and both tails at the five corners of the limits files and at 0.4 V, 0.6 V and 0.8 V common mode on both kits, their spread from ss_cold to ff_hot, the reference at 0.9 and 1.1 times VDD, and the hand model of dibso/budget.py beside the bench.

Every figure is of the schematic of the committed sizings. Nothing here is extracted from a layout or drawn with mismatch.

## Commands

The bench is tests/cases/bias_points.py, which runs one operating point of the whole comparator at each common mode with INP 50 mV above INN (OUT high), reads the drain currents of MP1 and both MTAIL devices summed over their fingers, the currents and nodes of the bias cell at 0.6 V, and the current of MP1 at 0.6 V with VDD at 0.9 and 1.1 times its nominal value. It ran on the tree of commit f85fecc for ihp-sg13g2 and of commit cd1df44 for sky130A with ngspice 45, one run folder and one ngspice thread for each kit and corner:

    PYTHONPATH=$PWD taskset -c 1 python3 tests/cases/bias_points.py --kit KIT --corner CORNER \
        --work /tmp/lead/bias/work_KIT_CORNER > tests/cases/bias_points/KIT_CORNER.txt

for KIT ihp-sg13g2 and sky130 and CORNER tt, ss_cold, ss_hot, ff_cold and ff_hot. Every run exited 0 with nothing on its error stream. The ten printouts are committed in tests/cases/bias_points. The tables below were printed from them by

    PYTHONPATH=$PWD python3 tests/cases/current_spread.py tests/cases/bias_points/*.txt

with dibso/budget.py, the body sweeps and the output curves as committed in cd1df44. The hand reference is reference_current_ua at each corner, and the hand tails are tail_currents_ua of it, W/L copies that do not depend on the common mode. The error is the hand figure less the bench figure over the bench figure. The line change is the larger move of the bench reference at 0.9 or 1.1 times VDD from its value at VDD.

## ihp-sg13g2

### Reference current

| Corner | Bench | Hand | Error | At 0.9 VDD | At 1.1 VDD | Line change |
| --- | --- | --- | --- | --- | --- | --- |
| tt | 0.4101 uA | 0.4144 uA | +1.0 % | 0.4064 uA | 0.4134 uA | 0.91 % |
| ss_cold | 0.4214 uA | 0.4436 uA | +5.3 % | 0.4172 uA | 0.4251 uA | 1.01 % |
| ss_hot | 0.4299 uA | 0.4212 uA | -2.0 % | 0.4261 uA | 0.4333 uA | 0.90 % |
| ff_cold | 0.3681 uA | 0.3678 uA | -0.1 % | 0.3647 uA | 0.3711 uA | 0.93 % |
| ff_hot | 0.4231 uA | 0.3775 uA | -10.8 % | 0.4201 uA | 0.4259 uA | 0.72 % |
| spread ss_cold to ff_hot | 1.004 | 0.851 | | | | |

### NMOS tail

| Corner | 0.4 V | 0.6 V | 0.8 V | Hand |
| --- | --- | --- | --- | --- |
| tt | 4.963 uA | 5.037 uA | 5.056 uA | 4.973 uA |
| ss_cold | 4.868 uA | 5.136 uA | 5.157 uA | 5.323 uA |
| ss_hot | 5.160 uA | 5.318 uA | 5.338 uA | 5.055 uA |
| ff_cold | 4.534 uA | 4.561 uA | 4.580 uA | 4.414 uA |
| ff_hot | 5.412 uA | 5.450 uA | 5.466 uA | 4.530 uA |
| spread ss_cold to ff_hot | 1.112 | 1.061 | 1.060 | 0.851 |

### PMOS tail

| Corner | 0.4 V | 0.6 V | 0.8 V | Hand |
| --- | --- | --- | --- | --- |
| tt | 1.638 uA | 1.610 uA | 1.270 uA | 1.658 uA |
| ss_cold | 1.659 uA | 1.607 uA | 0.373 uA | 1.774 uA |
| ss_hot | 1.721 uA | 1.699 uA | 1.459 uA | 1.685 uA |
| ff_cold | 1.474 uA | 1.444 uA | 1.234 uA | 1.471 uA |
| ff_hot | 1.712 uA | 1.696 uA | 1.654 uA | 1.510 uA |
| spread ss_cold to ff_hot | 1.032 | 1.056 | 4.435 | 0.851 |

Hand reference beyond 10 % of the bench: ff_hot.

## sky130A

### Reference current

| Corner | Bench | Hand | Error | At 0.9 VDD | At 1.1 VDD | Line change |
| --- | --- | --- | --- | --- | --- | --- |
| tt | 0.3768 uA | 0.3975 uA | +5.5 % | 0.3758 uA | 0.3777 uA | 0.26 % |
| ss_cold | 0.3662 uA | 0.3782 uA | +3.3 % | 0.3652 uA | 0.3671 uA | 0.28 % |
| ss_hot | 0.4214 uA | 0.4445 uA | +5.5 % | 0.4205 uA | 0.4221 uA | 0.19 % |
| ff_cold | 0.3890 uA | 0.4099 uA | +5.4 % | 0.3877 uA | 0.3901 uA | 0.32 % |
| ff_hot | 0.4535 uA | 0.4827 uA | +6.4 % | 0.4526 uA | 0.4931 uA | 8.72 % |
| spread ss_cold to ff_hot | 1.239 | 1.277 | | | | |

### NMOS tail

| Corner | 0.4 V | 0.6 V | 0.8 V | Hand |
| --- | --- | --- | --- | --- |
| tt | 0.084 uA | 1.917 uA | 2.992 uA | 3.180 uA |
| ss_cold | 0.004 uA | 0.927 uA | 2.868 uA | 3.025 uA |
| ss_hot | 0.395 uA | 2.486 uA | 3.336 uA | 3.556 uA |
| ff_cold | 0.013 uA | 1.532 uA | 3.084 uA | 3.279 uA |
| ff_hot | 0.662 uA | 2.970 uA | 3.617 uA | 3.862 uA |
| spread ss_cold to ff_hot | 157.623 | 3.205 | 1.261 | 1.277 |

### PMOS tail

The PMOS tail was widened from 12 to 20 fingers for delay (Delay on sky130A), and its table was taken again on the tree of commit c6e3682 with the same commands. The reference and the NMOS tail of that run equal the tables above to every digit printed.

| Corner | 0.4 V | 0.6 V | 0.8 V | Hand |
| --- | --- | --- | --- | --- |
| tt | 7.454 uA | 7.393 uA | 6.663 uA | 7.949 uA |
| ss_cold | 7.195 uA | 6.896 uA | 2.093 uA | 7.563 uA |
| ss_hot | 8.377 uA | 8.339 uA | 8.237 uA | 8.891 uA |
| ff_cold | 7.655 uA | 7.483 uA | 3.492 uA | 8.198 uA |
| ff_hot | 9.023 uA | 8.987 uA | 8.905 uA | 9.655 uA |
| spread ss_cold to ff_hot | 1.254 | 1.303 | 4.255 | 1.277 |

Hand reference beyond 10 % of the bench: none.

## Spread and line

The reference spreads 1.004 from ss_cold to ff_hot on ihp-sg13g2 and 1.239 on sky130A, against the targets of 1.6 and 1.4. Over all five corners it lies between 0.368 uA and 0.430 uA on ihp-sg13g2 and between 0.366 uA and 0.454 uA on sky130A, inside the target of 0.25 uA to 0.5 uA. It moves at most 1.01% (ihp-sg13g2, ss_cold) and 8.72% (sky130A, ff_hot) for VDD at 0.9 and 1.1 times its value, against the bound of 10%. The sky130A figure is that of ff_hot at 1.1 VDD, where the start-up pull-up MS1 of 4 um is strongest. At the other sky130A corners the reference moves at most 0.32%, and it moved 0.22% at ff_hot with the earlier 20 um pull-up on VBN. The cause at ff_hot was not traced further, and the injector current at 1.1 VDD was not read.

A tail is judged at the common modes where its pair works. On ihp-sg13g2 the NMOS tail spreads 1.06 to 1.11 at every common mode, and the PMOS tail 1.03 and 1.06 at 0.4 V and 0.6 V, against 1.75. At 0.8 V the PMOS pair of ihp-sg13g2 leaves its tail at 0.37 uA at ss_cold, where the NMOS pair works alone. On sky130A the NMOS tail spreads 1.26 at 0.8 V, the only common mode where its pair works at every corner, and the PMOS tail of 20 fingers 1.25 and 1.30 at 0.4 V and 0.6 V, against 1.5. At 0.4 V and 0.6 V the NMOS tail of sky130A leaves saturation (its drain TN at 0.07 mV and 18 mV at ss_cold), and at 0.8 V the PMOS tail falls to 2.09 uA at ss_cold, so those spreads (up to 158) describe a pair that is off.

## Hand model against the bench

The hand reference lies within 6.4% of the bench at every corner on sky130A and at four corners on ihp-sg13g2. At ff_hot on ihp-sg13g2 it lies 10.8% low, a miss against the bound of 10% that the test of the model keeps as a listed miss. There MN1 and MSC stand at 127 mV and 168 mV of VDS, about four thermal voltages, and the drain correction over the intrinsic gain of the sweep (taken at 0.6 V) leaves NG and NSC 5 mV low at the bench current. The table gives the nodes of the hand model at its own reference, with the bench beside them.

| Kit and corner | Start-up branch, hand | Start-up branch, bench | NR, hand | NR, bench | NSC, hand | NSC, bench | NG, hand | NG, bench | Body factor of MN2 |
| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |
| ihp-sg13g2 tt | 43.84 nA | 57.79 nA | 95.4 mV | 93.7 mV | 373.0 mV | 372.3 mV | 239.8 mV | 241.4 mV | 1.135 |
| ihp-sg13g2 ss_cold | 25.23 nA | 28.58 nA | 74.4 mV | 71.7 mV | 444.8 mV | 440.8 mV | 328.1 mV | 327.2 mV | 1.126 |
| ihp-sg13g2 ss_hot | 22.86 nA | 23.69 nA | 127.4 mV | 127.2 mV | 388.7 mV | 391.1 mV | 209.7 mV | 213.6 mV | 1.155 |
| ihp-sg13g2 ff_cold | 85.01 nA | 138.37 nA | 74.3 mV | 72.5 mV | 341.4 mV | 341.3 mV | 239.5 mV | 241.3 mV | 1.124 |
| ihp-sg13g2 ff_hot | 62.51 nA | 85.47 nA | 127.0 mV | 129.9 mV | 284.7 mV | 297.9 mV | 120.9 mV | 132.2 mV | 1.157 |
| sky130A tt | 49.27 nA | 51.45 nA | 109.1 mV | 108.0 mV | 747.1 mV | 740.2 mV | 591.0 mV | 588.2 mV | 1.252 |
| sky130A ss_cold | 1.87 nA | 1.57 nA | 89.3 mV | 88.5 mV | 794.1 mV | 789.8 mV | 656.3 mV | 654.8 mV | 1.246 |
| sky130A ss_hot | 193.85 nA | 167.28 nA | 141.3 mV | 140.7 mV | 753.1 mV | 744.5 mV | 548.9 mV | 545.4 mV | 1.261 |
| sky130A ff_cold | 6.70 nA | 9.53 nA | 89.6 mV | 88.2 mV | 754.8 mV | 748.8 mV | 623.7 mV | 621.3 mV | 1.245 |
| sky130A ff_hot | 363.48 nA | 399.68 nA | 141.9 mV | 140.7 mV | 712.5 mV | 702.8 mV | 517.1 mV | 513.2 mV | 1.260 |

The start-up branch (MS1) is read from the PMOS sweep at L = 6 um or 4 um with the W/L of MS1 and its gate at VCN, the diode voltage of MCB at the current of MP5, at the bench reference. It lies 3% to 39% under the bench on ihp-sg13g2 and from 30% under to 19% over it on sky130A, and within 0.06 uA of the bench at every corner of both kits. The branch carries up to 0.40 uA at sky130A ff_hot, which the supply budget counts.

The body factor n was read once against a second simulation. tests/cases/body_shift.py sweeps one finger of MN2 alone at its bench current and VDS = 0.2 V with its source grounded and at the bench V(NR), body on ground:

    PYTHONPATH=$PWD taskset -c 1 python3 tests/cases/body_shift.py --kit KIT --corner CORNER \
        --current-ua I(MN2) --source-mv V(NR) --work /tmp/model/body_shift

| Kit and corner | n from the body sweep at 0.1 V | n from body_shift.py at V(NR) |
| --- | --- | --- |
| ihp-sg13g2 tt | 1.135 | 1.141 |
| ihp-sg13g2 ss_cold | 1.126 | 1.131 |
| ihp-sg13g2 ff_hot | 1.157 | 1.162 |
| sky130A tt | 1.252 | 1.251 |
| sky130A ss_cold | 1.246 | 1.246 |
| sky130A ff_hot | 1.260 | 1.257 |

The subthreshold slope factor of the sweep tables, 1 / (U_T max gm/ID), is 1.15 to 1.29 on ihp-sg13g2 and 1.38 to 1.40 on sky130A. With it in place of the body factor, NR came out 7 mV to 17 mV low at the hot corners and the reference 11% to 22% low on ihp-sg13g2, which is why the bias devices have their own body sweeps.

## Budgets against the bring-up

The bring-up of the comparator (tests/cases/bringup.py, whose reference is now the current of MP1) ran on the tree of commit f85fecc for ihp-sg13g2 and of commit cd1df44 for sky130A at tt without delay and at ff_hot and ss_cold with delay on both kits, as listed in tests/cases/budget/README.md, and

    PYTHONPATH=$PWD python3 tests/cases/budget_comparison.py tests/cases/budget/*.txt

printed the comparison below with dibso/budget.py as committed in cd1df44.

### ihp-sg13g2

| Figure | Corner | Hand | Bench | Difference | Beyond 20 % |
| --- | --- | --- | --- | --- | --- |
| reference current | tt | 0.4144 uA | 0.4101 uA | +1.0 % |  |
| reference current | ff_hot | 0.3775 uA | 0.4231 uA | -10.8 % |  |
| reference current | ss_cold | 0.4436 uA | 0.4214 uA | +5.3 % |  |
| NMOS tail | ff_hot | 4.53 uA | 5.45 uA | -16.9 % |  |
| PMOS tail | ff_hot | 1.51 uA | 1.696 uA | -11.0 % |  |
| supply, OUT high | ff_hot | 15.29 uA | 17.94 uA | -14.7 % |  |
| supply, OUT low | ff_hot | 15.29 uA | 17.39 uA | -12.1 % |  |
| delay at 0.4 V, slowest edge | ss_cold | 42.33 ns | 59.06 ns | -28.3 % | yes |
| delay at 0.6 V, slowest edge | ss_cold | 24.86 ns | 56.52 ns | -56.0 % | yes |
| delay at 0.8 V, slowest edge | ss_cold | 28.35 ns | 60.49 ns | -53.1 % | yes |

Delay at ss_cold:

| Common mode | Node capacitance | Slew | Regeneration | Buffer | Hand total | Bench rise | Bench fall |
| --- | --- | --- | --- | --- | --- | --- | --- |
| 0.4 V | 102 fF | 21.7 ns | 15.3 ns | 5.2 ns | 42.3 ns | 47.1 ns | 59.1 ns |
| 0.6 V | 138 fF | 11.5 ns | 8.1 ns | 5.2 ns | 24.9 ns | 46.9 ns | 56.5 ns |
| 0.8 V | 132 fF | 13.6 ns | 9.5 ns | 5.2 ns | 28.4 ns | 53.6 ns | 60.5 ns |

### sky130A

| Figure | Corner | Hand | Bench | Difference | Beyond 20 % |
| --- | --- | --- | --- | --- | --- |
| reference current | tt | 0.3975 uA | 0.3768 uA | +5.5 % |  |
| reference current | ff_hot | 0.4827 uA | 0.4535 uA | +6.4 % |  |
| reference current | ss_cold | 0.3782 uA | 0.3662 uA | +3.3 % |  |
| NMOS tail | ff_hot | 3.862 uA | 2.97 uA | +30.0 % | yes |
| PMOS tail | ff_hot | 5.793 uA | 5.397 uA | +7.3 % |  |
| supply, OUT high | ff_hot | 19.34 uA | 17.07 uA | +13.3 % |  |
| supply, OUT low | ff_hot | 19.34 uA | 15.36 uA | +25.9 % | yes |
| delay at 0.4 V, slowest edge | ss_cold | 161.7 ns | 344.7 ns | -53.1 % | yes |
| delay at 0.6 V, slowest edge | ss_cold | 161.7 ns | 333.4 ns | -51.5 % | yes |
| delay at 0.8 V, slowest edge | ss_cold | 196.8 ns | 317.5 ns | -38.0 % | yes |

Delay at ss_cold:

| Common mode | Node capacitance | Slew | Regeneration | Buffer | Hand total | Bench rise | Bench fall |
| --- | --- | --- | --- | --- | --- | --- | --- |
| 0.4 V | 374 fF | 81.1 ns | 53.2 ns | 27.4 ns | 161.7 ns | 316.6 ns | 344.7 ns |
| 0.6 V | 374 fF | 81.1 ns | 53.2 ns | 27.4 ns | 161.7 ns | 293.6 ns | 333.4 ns |
| 0.8 V | 365 fF | 101.2 ns | 68.2 ns | 27.4 ns | 196.8 ns | 307.9 ns | 317.5 ns |

The supply budget counts MP1, MP2, MP3, MP4, MP5, the start-up branch MS1, the PMOS tail, the NMOS tail twice and MB1 and MB6 of the buffer. On ihp-sg13g2 it lies 12% to 15% under the bench at ff_hot, most of it the reference (10.8% low) and the NMOS tail (16.9% low). The bench NMOS tail there is 12.9 times the reference against the drawn 12, because MP3 stands at 0.68 V more source-drain voltage than the diode MP1, and MC3, whose drain is VBN at 206 mV over X3 at 155 mV, is barely out of the triode region, so MN3 is not the replica of MTAIL that the cascode intends. On sky130A the budget lies 13% and 26% over the bench with OUT high and low. The NMOS tail is read at 0.6 V, where that pair is out of saturation on sky130A (2.97 uA against 3.62 uA at 0.8 V), and the budget holds one figure for both output states. The delay budgets still read 28% to 56% short (section Not yet in the model of the manual page Hand model).

The supply bench of the sign-off, which reads 0.4, 0.6 and 0.8 V in both output states, was run once at ff_hot on the schematic of each kit on the tree of commit 718de10 with `signoff sim signoff/comparator_KIT.toml supply --schematic --corner ff_hot --samples 0 --out /tmp/lead/sup_KIT`. It gave 17.26 uA to 17.94 uA on ihp-sg13g2, as the bring-up does, and 11.25 uA to 18.54 uA on sky130A, where the lowest figure is that of 0.4 V, at which the NMOS pair is out of saturation.

## Not run

No layout was extracted, no mismatch was drawn, and the delay was run at ss_cold and ff_hot only. The supply bench of the sign-off was run at ff_hot only. The bias figures come from one output state (OUT high).
