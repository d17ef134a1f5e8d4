# dibso size on both kits

The sizer was run from the committed designs as starting points, on commit 33859ae. Commands, one per kit:

```
dibso size comparator --kit ihp-sg13g2 --spec specs/supply_monitor.toml --out tests/cases/size/sg13g2.json
dibso size comparator --kit sky130 --spec specs/supply_monitor.toml --out tests/cases/size/sky130.json
```

The sizings they wrote are kept in tests/cases/size as generated files, and the committed designs were not replaced, because the layouts, faults and sign-off runs rest on them. Every figure below is a hand-model prediction from the tables, none is simulated.

## Outcome

On ihp-sg13g2 the search meets every searched row with the margin of the specification. The committed design itself is refused by the model, because M1N is predicted at 0.190 V across it at ss_hot and 0.8 V, 47 mV short of saturation plus the 0.1 V margin, where the schematic bring-up measured 0.25 V. The search widens the mirror (ten fingers) to lower its VSG, which is the refusal's remedy.

On sky130A the search meets every searched row but delay. The predicted delay at ss_cold is about 230 ns against the 100 ns row. The search grows the input pairs because each step shortens the predicted slew, so the result has more gate area than the committed design. The delay budget reads 1.5 to 2.4 times below the schematic bench (record Budgets against the schematic bring-up), so the true figure is worse still.

The planted offset of wide_input on ihp-sg13g2 (table wide_input below, 9.0 mV at 0.8 V with the sizer's sizing) was compared once with the sign-off's fault run on the committed sizing, whose schematic Monte Carlo at tt with the patch gave a mean offset of -11.0 mV and 3 sigma of 4.0 mV (mean plus and minus 3 sigma -15.04 mV and -6.99 mV, `signoff run signoff/comparator_sg13g2.toml --only faults` on the tree of commit 7be7a92). The hand figure for the committed sizing, `dibso size comparator --kit ihp-sg13g2 --spec specs/supply_monitor.toml --no-search`, is 9.08 mV, 18% under the bench (the committed sizing is refused for headroom at ss_hot, so that command exits 1 after printing its tables).

The area row is missed on both kits (about 6900 um2 and 6400 um2 against 3000 um2). The estimate is dominated by the bias resistor and the undrawn cells, whose figures are estimates only.


## ihp-sg13g2

66 evaluations, 48 of them out of saturation somewhere and 0 outside the tables.

| Knob | Fingers |
| --- | --- |
| input_n (cmp_pair_n.M1N, cmp_pair_n.M2N) | 4 |
| input_p (cmp_pair_p.M1P, cmp_pair_p.M2P) | 2 |
| mirror (cmp_mirror.M3, cmp_mirror.M4, cmp_mirror.M5, cmp_mirror.M6) | 10 |
| diode (cmp_latch.M10, cmp_latch.M13) | 4 |
| cross (cmp_latch.M11, cmp_latch.M12) | 6 |
| tail_n (cmp_pair_n.MTAIL) | 4 |
| tail_p (cmp_pair_p.MTAIL) | 6 |
| second (cmp_bias.MP3) | 2 |
| segments (cmp_bias.R1) | 11 |

### Offset at tt

| Common mode | cmp_latch M10 to M13 | cmp_mirror M3/M5, M4/M6 | cmp_pair_n M1N/M2N | cmp_pair_p M1P/M2P | sigma | 3 sigma |
| --- | --- | --- | --- | --- | --- | --- |
| 0.4 V | 0.57 mV | 0.37 mV | 0.80 mV | 0.61 mV | 1.21 mV | 3.64 mV |
| 0.6 V | 0.57 mV | 0.37 mV | 0.80 mV | 0.61 mV | 1.21 mV | 3.64 mV |
| 0.8 V | 0.67 mV | 0.62 mV | 1.33 mV | off | 1.61 mV | 4.83 mV |

### Hysteresis

| Corner | V_H over the common mode | sigma(V_H) at the Monte Carlo points |
| --- | --- | --- |
| tt | 21.1 to 21.9 mV | 0.97 to 1.18 mV |
| ss_cold | 17.0 to 17.7 mV | 1.06 to 1.20 mV |
| ss_hot | 22.6 to 23.6 mV | 0.78 to 0.90 mV |
| ff_cold | 17.1 to 18.0 mV | 1.03 to 1.25 mV |
| ff_hot | 13.9 to 13.9 mV | 0.47 to 0.47 mV |

Hysteresis centring (log distance from the window's geometric centre): 0.044.

### Bias and supply

| Corner | Reference | NMOS tail | PMOS tail | Supply |
| --- | --- | --- | --- | --- |
| tt | 0.353 uA | 2.83 uA | 2.12 uA | 10.75 uA |
| ss_cold | 0.254 uA | 2.03 uA | 1.53 uA | 7.73 uA |
| ss_hot | 0.418 uA | 3.34 uA | 2.51 uA | 12.14 uA |
| ff_cold | 0.313 uA | 2.51 uA | 1.88 uA | 10.23 uA |
| ff_hot | 0.523 uA | 4.18 uA | 3.14 uA | 15.60 uA |

### Delay at ss_cold

| Common mode | Slew | Regeneration | Buffer | Total |
| --- | --- | --- | --- | --- |
| 0.4 V | 15.7 ns | 11.2 ns | 5.2 ns | 32.2 ns |
| 0.6 V | 15.7 ns | 11.2 ns | 5.2 ns | 32.2 ns |
| 0.8 V | 19.6 ns | 14.0 ns | 5.2 ns | 38.9 ns |

### Area

| Cell | Area |
| --- | --- |
| cmp_bias | 2058 um2 |
| cmp_pair_n | 541 um2 |
| cmp_pair_p | 643 um2 |
| cmp_mirror | 844 um2 |
| cmp_latch | 725 um2 |
| cmp_buffer | 734 um2 |
| comparator | 6932 um2 |

### wide_input

| Device | Common mode | Planted offset | Beyond the spread bound |
| --- | --- | --- | --- |
| cmp_pair_n.M1N | 0.8 V | 9.01 mV | +4.84 mV |

### Rows

| Row | Worst at | Value | Margin | Asked | Met |
| --- | --- | --- | --- | --- | --- |
| supply_current | ff_hot | 15.6 | 0.376 | 0.150 | yes |
| headroom | cmp_pair_n.M1N at ss_hot, 0.8 V common mode | 0.244 | 0.005 | 0.000 | yes |
| hysteresis | ff_hot, 0.4 V | 13.9 | 0.194 | 0.150 | yes |
| offset_sigma_0v4 | tt, 0.4 V | 1.21 | 0.596 | 0.150 | yes |
| offset_sigma_stretch_0v4 | tt, 0.4 V | 1.21 | 0.191 | 0.000 | yes |
| offset_spread_0v4 | tt, 0.4 V | 3.64 | 0.298 | 0.150 | yes |
| hysteresis_samples | tt, 0.4 V | 0.975 | 0.282 | 0.000 | yes |
| offset_sigma_0v6 | tt, 0.6 V | 1.21 | 0.596 | 0.150 | yes |
| offset_sigma_stretch_0v6 | tt, 0.6 V | 1.21 | 0.191 | 0.000 | yes |
| offset_spread_0v6 | tt, 0.6 V | 3.64 | 0.298 | 0.150 | yes |
| offset_sigma_0v8 | tt, 0.8 V | 1.61 | 0.463 | 0.150 | yes |
| offset_sigma_stretch_0v8 | tt, 0.8 V | 1.61 | -0.073 | 0.000 | NO |
| offset_spread_0v8 | tt, 0.8 V | 4.83 | 0.232 | 0.150 | yes |
| offset_sigma_extremes_0v4 | ff_hot, 0.4 V | 1.23 | 0.591 | 0.150 | yes |
| offset_spread_extremes_0v4 | ff_hot, 0.4 V | 3.69 | 0.295 | 0.150 | yes |
| hysteresis_samples_extremes | ff_hot, 0.4 V | 0.47 | 0.135 | 0.000 | yes |
| offset_sigma_extremes_0v6 | ff_hot, 0.6 V | 1.23 | 0.591 | 0.150 | yes |
| offset_spread_extremes_0v6 | ff_hot, 0.6 V | 3.69 | 0.295 | 0.150 | yes |
| offset_sigma_extremes_0v8 | ss_cold, 0.8 V | 1.6 | 0.468 | 0.150 | yes |
| offset_spread_extremes_0v8 | ss_cold, 0.8 V | 4.79 | 0.234 | 0.150 | yes |
| delay | ss_cold, 0.8 V | 38.9 | 0.611 | 0.150 | yes |
| area | comparator | 6.93e+03 | -1.311 | 0.150 | NO |

## sky130

86 evaluations, 2 of them out of saturation somewhere and 0 outside the tables.

| Knob | Fingers |
| --- | --- |
| input_n (cmp_pair_n.M1N, cmp_pair_n.M2N) | 12 |
| input_p (cmp_pair_p.M1P, cmp_pair_p.M2P) | 10 |
| mirror (cmp_mirror.M3, cmp_mirror.M4, cmp_mirror.M5, cmp_mirror.M6) | 4 |
| diode (cmp_latch.M10, cmp_latch.M13) | 8 |
| cross (cmp_latch.M11, cmp_latch.M12) | 10 |
| tail_n (cmp_pair_n.MTAIL) | 4 |
| tail_p (cmp_pair_p.MTAIL) | 12 |
| second (cmp_bias.MP3) | 2 |
| segments (cmp_bias.R1) | 10 |

### Offset at tt

| Common mode | cmp_latch M10 to M13 | cmp_mirror M3/M5, M4/M6 | cmp_pair_n M1N/M2N | cmp_pair_p M1P/M2P | sigma | 3 sigma |
| --- | --- | --- | --- | --- | --- | --- |
| 0.4 V | 0.69 mV | off | off | 1.80 mV | 1.93 mV | 5.80 mV |
| 0.6 V | 0.69 mV | off | off | 1.80 mV | 1.93 mV | 5.80 mV |
| 0.8 V | 0.54 mV | 0.66 mV | 0.36 mV | 0.95 mV | 1.32 mV | 3.97 mV |

### Hysteresis

| Corner | V_H over the common mode | sigma(V_H) at the Monte Carlo points |
| --- | --- | --- |
| tt | 17.8 to 17.9 mV | 1.05 to 1.36 mV |
| ss_cold | 15.1 to 15.3 mV | 1.11 to 1.39 mV |
| ss_hot | 19.4 to 20.5 mV | 1.01 to 1.21 mV |
| ff_cold | 14.5 to 14.9 mV | 1.00 to 1.32 mV |
| ff_hot | 18.6 to 20.1 mV | 0.97 to 1.16 mV |

Hysteresis centring (log distance from the window's geometric centre): 0.004.

### Bias and supply

| Corner | Reference | NMOS tail | PMOS tail | Supply |
| --- | --- | --- | --- | --- |
| tt | 0.330 uA | 2.64 uA | 3.97 uA | 11.59 uA |
| ss_cold | 0.249 uA | 1.99 uA | 2.99 uA | 8.25 uA |
| ss_hot | 0.350 uA | 2.80 uA | 4.20 uA | 13.08 uA |
| ff_cold | 0.342 uA | 2.74 uA | 4.10 uA | 11.45 uA |
| ff_hot | 0.468 uA | 3.74 uA | 5.61 uA | 17.56 uA |

### Delay at ss_cold

| Common mode | Slew | Regeneration | Buffer | Total |
| --- | --- | --- | --- | --- |
| 0.4 V | 114.8 ns | 74.7 ns | 27.4 ns | 216.8 ns |
| 0.6 V | 114.8 ns | 74.7 ns | 27.4 ns | 216.8 ns |
| 0.8 V | 120.8 ns | 85.2 ns | 27.4 ns | 233.4 ns |

### Area

| Cell | Area |
| --- | --- |
| cmp_bias | 1155 um2 |
| cmp_pair_n | 1012 um2 |
| cmp_pair_p | 846 um2 |
| cmp_mirror | 514 um2 |
| cmp_latch | 1125 um2 |
| cmp_buffer | 464 um2 |
| comparator | 6394 um2 |

### wide_input

| Device | Common mode | Planted offset | Beyond the spread bound |
| --- | --- | --- | --- |
| cmp_pair_p.M1P | 0.4 V | 15.88 mV | +12.68 mV |
| cmp_pair_p.M1P | 0.6 V | 15.88 mV | +12.68 mV |

### Rows

| Row | Worst at | Value | Margin | Asked | Met |
| --- | --- | --- | --- | --- | --- |
| supply_current | ff_hot | 17.6 | 0.298 | 0.150 | yes |
| headroom | cmp_pair_p.M1P at ff_hot, 0.4 V common mode, decision node high | 0.342 | 0.058 | 0.000 | yes |
| hysteresis | ff_cold, 0.4 V | 14.5 | 0.224 | 0.150 | yes |
| offset_sigma_0v4 | tt, 0.4 V | 1.93 | 0.356 | 0.150 | yes |
| offset_sigma_stretch_0v4 | tt, 0.4 V | 1.93 | -0.288 | 0.000 | NO |
| offset_spread_0v4 | tt, 0.4 V | 5.8 | 0.178 | 0.150 | yes |
| hysteresis_samples | tt, 0.4 V | 1.36 | 0.224 | 0.000 | yes |
| offset_sigma_0v6 | tt, 0.6 V | 1.93 | 0.356 | 0.150 | yes |
| offset_sigma_stretch_0v6 | tt, 0.6 V | 1.93 | -0.288 | 0.000 | NO |
| offset_spread_0v6 | tt, 0.6 V | 5.8 | 0.178 | 0.150 | yes |
| offset_sigma_0v8 | tt, 0.8 V | 1.32 | 0.559 | 0.150 | yes |
| offset_sigma_stretch_0v8 | tt, 0.8 V | 1.32 | 0.117 | 0.000 | yes |
| offset_spread_0v8 | tt, 0.8 V | 3.97 | 0.279 | 0.150 | yes |
| offset_sigma_extremes_0v4 | ss_cold, 0.4 V | 1.94 | 0.354 | 0.150 | yes |
| offset_spread_extremes_0v4 | ss_cold, 0.4 V | 5.81 | 0.177 | 0.150 | yes |
| hysteresis_samples_extremes | ss_cold, 0.4 V | 1.39 | 0.089 | 0.000 | yes |
| offset_sigma_extremes_0v6 | ss_cold, 0.6 V | 1.94 | 0.354 | 0.150 | yes |
| offset_spread_extremes_0v6 | ss_cold, 0.6 V | 5.81 | 0.177 | 0.150 | yes |
| offset_sigma_extremes_0v8 | ss_cold, 0.8 V | 1.77 | 0.409 | 0.150 | yes |
| offset_spread_extremes_0v8 | ss_cold, 0.8 V | 5.32 | 0.204 | 0.150 | yes |
| delay | ss_cold, 0.8 V | 233 | -1.334 | 0.150 | NO |
| area | comparator | 6.39e+03 | -1.131 | 0.150 | NO |
