# dibso size on both kits

The sizer was run from the committed designs as starting points, with the hand model of the self-cascode reference, on the tree of commit a7de58a. Commands, one per kit, each on one core:

```
dibso size comparator --kit ihp-sg13g2 --spec specs/supply_monitor.toml --out tests/cases/size/sg13g2.json
dibso size comparator --kit sky130 --spec specs/supply_monitor.toml --out tests/cases/size/sky130.json
```

They ran as `PYTHONPATH=$PWD taskset -c 1 python3 -m dibso.cli size ...` and took 16 s and 31 s. The sizings they wrote are kept in tests/cases/size as generated files, and the committed designs were not replaced, because the layouts, faults and sign-off runs rest on them. Every figure below is a hand-model prediction from the tables, none is simulated.

## Outcome

On ihp-sg13g2 the search meets every searched row with the margin of the specification. The committed design itself is refused by the model (`--no-search`), because M1N is predicted at 0.184 V across it at ss_hot and 0.8 V, 53 mV short of saturation plus the 0.1 V margin. The search widens the mirror (ten fingers) to lower its VSG, which is the refusal's remedy.

On sky130A the search meets every searched row but delay. The predicted delay at ss_cold is 181 ns at 0.8 V against the 100 ns row. The delay budget reads 38% to 53% under the schematic bench on sky130A (record Reference and tail currents of the self-cascode bias), so the true figure is worse still.

The area row is missed on both kits (11520 um2 and 10800 um2 estimated against 3000 um2). The bias cell alone is estimated at 4740 um2 and 3958 um2, and the cells that are not drawn yet are estimates only.

The hand reference of both sizings lies within 10% of the schematic bench at every corner but ff_hot on ihp-sg13g2, where it is 10.8% low. The planted offset of wide_input was not compared again with a fault run.

## ihp-sg13g2

70 evaluations, 52 of them out of saturation somewhere and 1 outside the tables.

| Knob | Fingers |
| --- | --- |
| input_n (cmp_pair_n.M1N, cmp_pair_n.M2N) | 4 |
| input_p (cmp_pair_p.M1P, cmp_pair_p.M2P) | 2 |
| mirror (cmp_mirror.M3, cmp_mirror.M4, cmp_mirror.M5, cmp_mirror.M6) | 10 |
| diode (cmp_latch.M10, cmp_latch.M13) | 4 |
| cross (cmp_latch.M11, cmp_latch.M12) | 6 |
| tail_n (cmp_pair_n.MTAIL, cmp_pair_n.MTC) | 4 |
| tail_p (cmp_pair_p.MTAIL) | 6 |
| second (cmp_bias.MP3) | 3 |

### Offset at tt

| Common mode | cmp_latch M10 to M13 | cmp_mirror M3/M5, M4/M6 | cmp_pair_n M1N/M2N | cmp_pair_p M1P/M2P | sigma | 3 sigma |
| --- | --- | --- | --- | --- | --- | --- |
| 0.4 V | 0.51 mV | 0.40 mV | 0.91 mV | 0.48 mV | 1.22 mV | 3.65 mV |
| 0.6 V | 0.51 mV | 0.40 mV | 0.91 mV | 0.48 mV | 1.22 mV | 3.65 mV |
| 0.8 V | 0.58 mV | 0.59 mV | 1.33 mV | off | 1.56 mV | 4.68 mV |

### Hysteresis

| Corner | V_H over the common mode | sigma(V_H) at the Monte Carlo points |
| --- | --- | --- |
| tt | 22.2 to 22.5 mV | 0.86 to 0.99 mV |
| ss_cold | 18.8 to 20.5 mV | 0.89 to 1.45 mV |
| ss_hot | 23.8 to 24.0 mV | 0.71 to 0.82 mV |
| ff_cold | 18.0 to 18.4 mV | 0.89 to 1.02 mV |
| ff_hot | 13.4 to 13.4 mV | 0.50 to 0.50 mV |

Hysteresis centring (log distance from the window's geometric centre): 0.033.

### Bias and supply

| Corner | Reference | NMOS tail | PMOS tail | Supply |
| --- | --- | --- | --- | --- |
| tt | 0.414 uA | 4.97 uA | 2.49 uA | 16.99 uA |
| ss_cold | 0.444 uA | 5.32 uA | 2.66 uA | 17.61 uA |
| ss_hot | 0.421 uA | 5.05 uA | 2.53 uA | 16.94 uA |
| ff_cold | 0.368 uA | 4.41 uA | 2.21 uA | 15.84 uA |
| ff_hot | 0.377 uA | 4.53 uA | 2.26 uA | 16.13 uA |

### Delay at ss_cold

| Common mode | Slew | Regeneration | Buffer | Total |
| --- | --- | --- | --- | --- |
| 0.4 V | 21.4 ns | 14.4 ns | 5.2 ns | 41.1 ns |
| 0.6 V | 11.4 ns | 8.0 ns | 5.2 ns | 24.6 ns |
| 0.8 V | 13.6 ns | 9.5 ns | 5.2 ns | 28.4 ns |

### Area

| Cell | Area |
| --- | --- |
| cmp_bias | 4740 um2 |
| cmp_pair_n | 928 um2 |
| cmp_pair_p | 726 um2 |
| cmp_mirror | 1023 um2 |
| cmp_latch | 803 um2 |
| cmp_buffer | 997 um2 |
| comparator | 11520 um2 |

### wide_input

| Device | Common mode | Planted offset | Beyond the spread bound |
| --- | --- | --- | --- |
| cmp_pair_n.M1N | 0.8 V | 9.52 mV | +5.20 mV |

### Rows

| Row | Worst at | Value | Margin | Asked | Met |
| --- | --- | --- | --- | --- | --- |
| supply_current | ss_cold | 17.6 | 0.296 | 0.150 | yes |
| headroom | cmp_pair_n.M1N at ss_hot, 0.8 V common mode | 0.241 | 0.003 | 0.000 | yes |
| hysteresis | ff_hot, 0.4 V | 13.4 | 0.168 | 0.150 | yes |
| offset_sigma_0v4 | tt, 0.4 V | 1.22 | 0.594 | 0.150 | yes |
| offset_sigma_stretch_0v4 | tt, 0.4 V | 1.22 | 0.188 | 0.000 | yes |
| offset_spread_0v4 | tt, 0.4 V | 3.65 | 0.297 | 0.150 | yes |
| hysteresis_samples | tt, 0.8 V | 0.987 | 0.266 | 0.000 | yes |
| offset_sigma_0v6 | tt, 0.6 V | 1.22 | 0.594 | 0.150 | yes |
| offset_sigma_stretch_0v6 | tt, 0.6 V | 1.22 | 0.188 | 0.000 | yes |
| offset_spread_0v6 | tt, 0.6 V | 3.65 | 0.297 | 0.150 | yes |
| offset_sigma_0v8 | tt, 0.8 V | 1.56 | 0.480 | 0.150 | yes |
| offset_sigma_stretch_0v8 | tt, 0.8 V | 1.56 | -0.040 | 0.000 | NO |
| offset_spread_0v8 | tt, 0.8 V | 4.68 | 0.240 | 0.150 | yes |
| offset_sigma_extremes_0v4 | ss_cold, 0.4 V | 1.72 | 0.428 | 0.150 | yes |
| offset_spread_extremes_0v4 | ss_cold, 0.4 V | 5.15 | 0.214 | 0.150 | yes |
| hysteresis_samples_extremes | ff_hot, 0.4 V | 0.505 | 0.105 | 0.000 | yes |
| offset_sigma_extremes_0v6 | ff_hot, 0.6 V | 1.27 | 0.578 | 0.150 | yes |
| offset_spread_extremes_0v6 | ff_hot, 0.6 V | 3.8 | 0.289 | 0.150 | yes |
| offset_sigma_extremes_0v8 | ss_cold, 0.8 V | 1.53 | 0.489 | 0.150 | yes |
| offset_spread_extremes_0v8 | ss_cold, 0.8 V | 4.6 | 0.245 | 0.150 | yes |
| delay | ss_cold, 0.4 V | 41.1 | 0.589 | 0.150 | yes |
| area | comparator | 1.15e+04 | -2.840 | 0.150 | NO |

## sky130

88 evaluations, 11 of them out of saturation somewhere and 0 outside the tables.

| Knob | Fingers |
| --- | --- |
| input_n (cmp_pair_n.M1N, cmp_pair_n.M2N) | 10 |
| input_p (cmp_pair_p.M1P, cmp_pair_p.M2P) | 10 |
| mirror (cmp_mirror.M3, cmp_mirror.M4, cmp_mirror.M5, cmp_mirror.M6) | 4 |
| diode (cmp_latch.M10, cmp_latch.M13) | 8 |
| cross (cmp_latch.M11, cmp_latch.M12) | 10 |
| tail_n (cmp_pair_n.MTAIL, cmp_pair_n.MTC) | 4 |
| tail_p (cmp_pair_p.MTAIL) | 16 |
| second (cmp_bias.MP3) | 2 |

### Offset at tt

| Common mode | cmp_latch M10 to M13 | cmp_mirror M3/M5, M4/M6 | cmp_pair_n M1N/M2N | cmp_pair_p M1P/M2P | sigma | 3 sigma |
| --- | --- | --- | --- | --- | --- | --- |
| 0.4 V | 0.62 mV | off | off | 1.80 mV | 1.91 mV | 5.72 mV |
| 0.6 V | 0.62 mV | off | off | 1.80 mV | 1.91 mV | 5.72 mV |
| 0.8 V | 0.49 mV | 0.55 mV | 0.33 mV | 1.08 mV | 1.35 mV | 4.06 mV |

### Hysteresis

| Corner | V_H over the common mode | sigma(V_H) at the Monte Carlo points |
| --- | --- | --- |
| tt | 17.9 to 18.0 mV | 0.97 to 1.21 mV |
| ss_cold | 14.9 to 16.0 mV | 1.10 to 1.13 mV |
| ss_hot | 20.4 to 21.2 mV | 0.89 to 1.13 mV |
| ff_cold | 14.2 to 16.1 mV | 1.13 to 1.15 mV |
| ff_hot | 19.3 to 20.3 mV | 0.92 to 1.09 mV |

Hysteresis centring (log distance from the window's geometric centre): 0.004.

### Bias and supply

| Corner | Reference | NMOS tail | PMOS tail | Supply |
| --- | --- | --- | --- | --- |
| tt | 0.397 uA | 3.18 uA | 6.36 uA | 16.20 uA |
| ss_cold | 0.378 uA | 3.03 uA | 6.05 uA | 14.65 uA |
| ss_hot | 0.445 uA | 3.56 uA | 7.11 uA | 18.96 uA |
| ff_cold | 0.410 uA | 3.28 uA | 6.56 uA | 16.10 uA |
| ff_hot | 0.483 uA | 3.86 uA | 7.72 uA | 21.20 uA |

### Delay at ss_cold

| Common mode | Slew | Regeneration | Buffer | Total |
| --- | --- | --- | --- | --- |
| 0.4 V | 64.6 ns | 42.5 ns | 27.4 ns | 134.5 ns |
| 0.6 V | 64.6 ns | 42.5 ns | 27.4 ns | 134.5 ns |
| 0.8 V | 90.6 ns | 63.0 ns | 27.4 ns | 180.9 ns |

### Area

| Cell | Area |
| --- | --- |
| cmp_bias | 3958 um2 |
| cmp_pair_n | 1137 um2 |
| cmp_pair_p | 1106 um2 |
| cmp_mirror | 608 um2 |
| cmp_latch | 1219 um2 |
| cmp_buffer | 612 um2 |
| comparator | 10800 um2 |

### wide_input

| Device | Common mode | Planted offset | Beyond the spread bound |
| --- | --- | --- | --- |
| cmp_pair_p.M1P | 0.4 V | 16.04 mV | +12.76 mV |
| cmp_pair_p.M1P | 0.6 V | 16.04 mV | +12.76 mV |

### Rows

| Row | Worst at | Value | Margin | Asked | Met |
| --- | --- | --- | --- | --- | --- |
| supply_current | ff_hot | 21.2 | 0.152 | 0.150 | yes |
| headroom | cmp_pair_p.M1P at ff_hot, 0.4 V common mode, decision node high | 0.339 | 0.056 | 0.000 | yes |
| hysteresis | ff_cold, 0.4 V | 14.2 | 0.212 | 0.150 | yes |
| offset_sigma_0v4 | tt, 0.4 V | 1.91 | 0.364 | 0.150 | yes |
| offset_sigma_stretch_0v4 | tt, 0.4 V | 1.91 | -0.271 | 0.000 | NO |
| offset_spread_0v4 | tt, 0.4 V | 5.72 | 0.182 | 0.150 | yes |
| hysteresis_samples | tt, 0.4 V | 1.21 | 0.245 | 0.000 | yes |
| offset_sigma_0v6 | tt, 0.6 V | 1.91 | 0.364 | 0.150 | yes |
| offset_sigma_stretch_0v6 | tt, 0.6 V | 1.91 | -0.271 | 0.000 | NO |
| offset_spread_0v6 | tt, 0.6 V | 5.72 | 0.182 | 0.150 | yes |
| offset_sigma_0v8 | tt, 0.8 V | 1.35 | 0.549 | 0.150 | yes |
| offset_sigma_stretch_0v8 | tt, 0.8 V | 1.35 | 0.098 | 0.000 | yes |
| offset_spread_0v8 | tt, 0.8 V | 4.06 | 0.274 | 0.150 | yes |
| offset_sigma_extremes_0v4 | ss_cold, 0.4 V | 1.89 | 0.369 | 0.150 | yes |
| offset_spread_extremes_0v4 | ss_cold, 0.4 V | 5.68 | 0.184 | 0.150 | yes |
| hysteresis_samples_extremes | ss_cold, 0.4 V | 1.13 | 0.102 | 0.000 | yes |
| offset_sigma_extremes_0v6 | ss_cold, 0.6 V | 1.89 | 0.369 | 0.150 | yes |
| offset_spread_extremes_0v6 | ss_cold, 0.6 V | 5.68 | 0.184 | 0.150 | yes |
| offset_sigma_extremes_0v8 | ss_cold, 0.8 V | 1.75 | 0.418 | 0.150 | yes |
| offset_spread_extremes_0v8 | ss_cold, 0.8 V | 5.24 | 0.209 | 0.150 | yes |
| delay | ss_cold, 0.8 V | 181 | -0.809 | 0.150 | NO |
| area | comparator | 1.08e+04 | -2.600 | 0.150 | NO |

## Second run with the transient delay budget

The same two commands ran again on the tree of commit de16b82, where the delay budget integrates the decision transient with the capacitance tables and the sky130A sizing has the decision stage of 1 x 2 um fingers, the PMOS tail of 20 fingers and MB6 of 2 fingers. They wrote to /tmp and took 26 s (ihp-sg13g2) and 48 s (sky130A) on one core. Their sizings and reports were not committed.

| Figure | ihp-sg13g2 | sky130A |
| --- | --- | --- |
| evaluations | 67, 42 out of saturation somewhere and 10 outside the tables | 87, 13 out of saturation somewhere and 18 outside the tables |
| fingers chosen | input_n 2, input_p 4, mirror 6, diode 4, cross 6, tail_n 4 | input_n 12, input_p 12, mirror 4, diode 8, cross 10, tail_n 4, tail_p 14, second 2 |
| predicted delay at ss_cold | 83.5 ns at 0.4 V, met with margin 0.165 | 266.7 ns at 0.8 V, missed (207.4 ns at 0.4 V) |
| predicted area | 6090 um2, missed | 9288 um2, missed |
| other rows missed | offset_spread_0v8 at margin 0.147 against the 0.15 asked, offset_sigma_stretch_0v8 | hysteresis_samples_extremes (margin -0.031 at ss_cold, 0.4 V), offset_sigma_stretch_0v4 and 0v6 |

The sky130A delay of this run is the hand budget at 0.8 V, which reads 80% over the bench for the committed sizing because the model takes the PMOS pair as off there (run Delay and supply budgets against the sky130A benches). `dibso size --no-search` refuses the committed sky130A sizing itself at ss_cold and 0.7 V, where the model finds neither tail saturated.
