# Hand model against the schematic trip bench

The hand model (`dibso.model.predict_point`) was run on the committed sizings at the tail currents of the schematic operating point, and compared with the trip bench of `signoff run` on the schematic of the comparator with the extracted central cells: nominal at every corner, and 40 mismatch samples at tt, ss_cold and ff_hot.

Commands: `signoff run signoff/comparator_sg13g2.toml` and `signoff run signoff/comparator_sky130.toml` on the working tree that became commit f2784a6, then `python3 tests/cases/prediction.py --kit KIT --run build/signoff/comparator_KIT --corner tt --corner ss_cold --corner ss_hot --corner ff_cold --corner ff_hot` for both kits. The script reads the tails from a DC operating point of the schematic with OUT high at 0.6 V (as the bring-up does), and the trip figures from the run logs of the sign-off. sigma(V_H) and the offset sigma of the bench are the sample standard deviations at each common mode. The last column is the hand V_H plus and minus 2.5 hand sigma(V_H) against the window of 10 mV to 30 mV.

## ihp-sg13g2

| Corner | Common mode | Tails (NMOS, PMOS) | Hand V_H | Bench V_H | Difference | Hand sigma(V_H) | Monte Carlo sigma(V_H) | Hand offset sigma | Monte Carlo offset sigma | Hand V_H -+ 2.5 sigma |
| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |
| tt | 0.4 V | 3.92, 1.76 uA | 21.2 mV | 21.8 mV | -3% | 0.91 mV | 0.85 mV | 1.22 mV | 1.30 mV | 18.9 to 23.5 mV, inside |
| tt | 0.6 V | 3.92, 1.76 uA | 21.2 mV | 22.2 mV | -5% | 0.91 mV | 0.88 mV | 1.22 mV | 1.33 mV | 18.9 to 23.5 mV, inside |
| tt | 0.8 V | 3.92, 1.76 uA | 21.2 mV | 23.0 mV | -8% | 1.10 mV | 0.87 mV | 1.65 mV | 1.40 mV | 18.4 to 24.0 mV, inside |
| ss_cold | 0.4 V | 2.42, 1.16 uA | 16.9 mV | 17.4 mV | -3% | 1.02 mV | 0.95 mV | 1.22 mV | 1.30 mV | 14.4 to 19.5 mV, inside |
| ss_cold | 0.6 V | 2.42, 1.16 uA | 16.9 mV | 17.8 mV | -5% | 1.02 mV | 0.95 mV | 1.22 mV | 1.33 mV | 14.4 to 19.5 mV, inside |
| ss_cold | 0.8 V | 2.42, 1.16 uA | 16.9 mV | 18.2 mV | -7% | 1.19 mV | 1.02 mV | 1.66 mV | 1.55 mV | 13.9 to 19.9 mV, inside |
| ss_hot | 0.4 V | 4.62, 2.08 uA | 22.8 mV | 23.4 mV | -3% | 0.73 mV | no samples | 1.23 mV | no samples | 21.0 to 24.6 mV, inside |
| ss_hot | 0.6 V | 4.62, 2.08 uA | 22.8 mV | 24.2 mV | -6% | 0.73 mV | no samples | 1.23 mV | no samples | 21.0 to 24.6 mV, inside |
| ss_hot | 0.8 V | 4.62, 2.08 uA | 23.1 mV | 25.0 mV | -8% | 0.88 mV | no samples | 1.66 mV | no samples | 20.9 to 25.3 mV, inside |
| ff_cold | 0.4 V | 3.59, 1.58 uA | 17.2 mV | 17.8 mV | -3% | 0.96 mV | no samples | 1.22 mV | no samples | 14.8 to 19.7 mV, inside |
| ff_cold | 0.6 V | 3.59, 1.58 uA | 17.2 mV | 18.2 mV | -5% | 0.96 mV | no samples | 1.22 mV | no samples | 14.8 to 19.7 mV, inside |
| ff_cold | 0.8 V | 3.59, 1.58 uA | 17.2 mV | 18.6 mV | -7% | 1.11 mV | no samples | 1.63 mV | no samples | 14.5 to 20.0 mV, inside |
| ff_hot | 0.4 V | 6.73, 2.93 uA | 14.2 mV | 14.6 mV | -3% | 0.44 mV | 0.41 mV | 1.23 mV | 1.33 mV | 13.1 to 15.3 mV, inside |
| ff_hot | 0.6 V | 6.73, 2.93 uA | 14.2 mV | 15.0 mV | -5% | 0.44 mV | 0.44 mV | 1.23 mV | 1.34 mV | 13.1 to 15.3 mV, inside |
| ff_hot | 0.8 V | 6.73, 2.93 uA | 14.2 mV | 15.8 mV | -10% | 0.44 mV | 0.41 mV | 1.23 mV | 1.36 mV | 13.1 to 15.3 mV, inside |

## sky130A

The sky130A trip bench is the ramp form, whose trips lag by the delay times 1 mV/us and widen the hysteresis by about 0.8 mV.

| Corner | Common mode | Tails (NMOS, PMOS) | Hand V_H | Bench V_H | Difference | Hand sigma(V_H) | Monte Carlo sigma(V_H) | Hand offset sigma | Monte Carlo offset sigma | Hand V_H -+ 2.5 sigma |
| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |
| tt | 0.4 V | 1.94, 4.11 uA | 18.0 mV | 20.3 mV | -11% | 1.35 mV | 1.47 mV | 2.13 mV | 2.09 mV | 14.7 to 21.4 mV, inside |
| tt | 0.6 V | 1.94, 4.11 uA | 18.0 mV | 20.4 mV | -12% | 1.35 mV | 1.30 mV | 2.13 mV | 1.74 mV | 14.7 to 21.4 mV, inside |
| tt | 0.8 V | 1.94, 4.11 uA | 18.4 mV | 20.9 mV | -12% | 1.11 mV | 1.23 mV | 1.58 mV | 1.75 mV | 15.6 to 21.2 mV, inside |
| ss_cold | 0.4 V | 0.87, 3.01 uA | 15.2 mV | 17.8 mV | -14% | 1.38 mV | 1.53 mV | 2.14 mV | 2.11 mV | 11.8 to 18.7 mV, inside |
| ss_cold | 0.6 V | 0.87, 3.01 uA | 15.2 mV | 17.9 mV | -15% | 1.38 mV | 1.42 mV | 2.14 mV | 1.84 mV | 11.8 to 18.7 mV, inside |
| ss_cold | 0.8 V | 0.87, 3.01 uA | 15.2 mV | 18.7 mV | -19% | 1.32 mV | 1.31 mV | 2.29 mV | 1.97 mV | 11.9 to 18.5 mV, inside |
| ss_hot | 0.4 V | 2.50, 4.65 uA | 20.1 mV | 21.7 mV | -7% | 1.21 mV | no samples | 2.11 mV | no samples | 17.1 to 23.1 mV, inside |
| ss_hot | 0.6 V | 2.50, 4.65 uA | 20.1 mV | 22.9 mV | -12% | 1.21 mV | no samples | 2.11 mV | no samples | 17.1 to 23.1 mV, inside |
| ss_hot | 0.8 V | 2.50, 4.65 uA | 21.4 mV | 23.5 mV | -9% | 1.07 mV | no samples | 1.57 mV | no samples | 18.8 to 24.1 mV, inside |
| ff_cold | 0.4 V | 1.51, 3.85 uA | 14.5 mV | 17.0 mV | -15% | 1.37 mV | no samples | 2.13 mV | no samples | 11.1 to 17.9 mV, inside |
| ff_cold | 0.6 V | 1.51, 3.85 uA | 14.5 mV | 17.1 mV | -15% | 1.37 mV | no samples | 2.13 mV | no samples | 11.1 to 17.9 mV, inside |
| ff_cold | 0.8 V | 1.51, 3.85 uA | 16.2 mV | 18.0 mV | -10% | 1.28 mV | no samples | 2.27 mV | no samples | 13.0 to 19.4 mV, inside |
| ff_hot | 0.4 V | 3.33, 5.87 uA | 19.2 mV | 21.0 mV | -9% | 1.18 mV | 1.22 mV | 2.11 mV | 1.93 mV | 16.3 to 22.1 mV, inside |
| ff_hot | 0.6 V | 3.33, 5.87 uA | 19.2 mV | 22.5 mV | -15% | 1.18 mV | 1.12 mV | 2.11 mV | 1.70 mV | 16.3 to 22.1 mV, inside |
| ff_hot | 0.8 V | 3.33, 5.87 uA | 21.1 mV | 23.1 mV | -9% | 1.03 mV | 1.10 mV | 1.55 mV | 1.69 mV | 18.5 to 23.6 mV, inside |

## Findings

The hand hysteresis lies 3% to 10% under the trip bench on ihp-sg13g2 and 7% to 19% under the ramp form on sky130A at every corner, inside the 20% band at tt, ss_cold and ff_hot at 0.4 V and 0.8 V. Against the Monte Carlo the hand sigma(V_H) lies from 0% to 26% over on ihp-sg13g2 and from 10% under to 5% over on sky130A, and the hand offset sigma from 10% under to 18% over on ihp-sg13g2 and from 10% under to 24% over on sky130A. Every hand band of 2.5 sigma(V_H) lies inside the window on both kits.

## First cut

With the first-cut ihp-sg13g2 sizing (tests/cases/first_cut/sg13g2.json, the output curves beside it) and the tails of its bring-up, the model gives r_eff 1.171 and V_H 12.7 mV and 12.9 mV at tt (0.4 V and 0.8 V), 1.24 and 12.8 mV and 13.1 mV at ss_cold, and 1.017 and 1.8 mV at 0.4 V and no hysteresis at 0.8 V at ff_hot. The first-cut bench gave 13.4 mV to 14.2 mV, 13.4 mV to 14.6 mV and 1.8 mV to 2.2 mV (report Schematic bring-up of the comparator, section First cut). The earlier model, with a width ratio and a bound on the drain terms, gave 2.3 mV to 2.6 mV at ss_cold and 27.1 mV to 29.3 mV at ff_hot (run Hand model against the ihp-sg13g2 schematic).
