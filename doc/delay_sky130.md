# Delay on sky130A

The delay of the sky130A comparator is set by the decision nodes OP and ON. After the input steps 10 mV past a trip, the imbalance of the input pairs charges the nodes until they cross, and the latch then regenerates. The buffer turns the crossing into a full-swing OUT into 50 fF. The sizing trades the capacitance of the decision stage against the spread of the hysteresis over mismatch and the supply at ff_hot.

## Sizes for delay

| Device | Size | Before |
| --- | --- | --- |
| M10, M13 (decision stage diodes) | 8 fingers of 1 x 2 um | 8 fingers of 1 x 4 um |
| M11, M12 (cross pair) | 10 fingers of 1 x 2 um | 10 fingers of 1 x 4 um |
| MTAIL of cmp_pair_p | 20 fingers of 1.4 x 2 um, 20 times the reference | 12 fingers |
| MB6 (buffer gain stage) | 2 fingers of 0.42 x 4 um | 1 finger |

Halving the length of the decision devices halves the gate capacitance on each node at the same drawn ratio of 1.25. The wider PMOS tail raises the current that charges the nodes at 0.4 V and 0.6 V, where the PMOS pair works alone or carries most of the current, and it costs the supply once. MB6 charges Z on the falling edge of OUT, which was about 20 ns slower than the rising edge.

## Figures on the schematic

The top cell has no layout on sky130A, so the sign-off runs every bench on the schematic. The delay bench is the ramp form (see Benches, section Ramp form on sky130A). The figures come from `signoff run signoff/comparator_sky130.toml` on commit 1ab69dc.

| Row | Limit | Least | Greatest | Where the worst is |
| --- | --- | --- | --- | --- |
| delay | at most 100 ns | 82.1 ns | 156.9 ns | ss_cold, 0.8 V, falling edge |
| supply current | at most 25 uA | 9.60 uA | 22.88 uA | ff_hot, 0.8 V, OUT high |
| offset sigma, tt | at most 3 mV | 1.49 mV | 2.01 mV | 0.4 V |
| offset sigma, ss_cold and ff_hot | at most 3 mV | 1.49 mV | 2.01 mV | ss_cold, 0.4 V |
| offset spread, every Monte Carlo corner | -9 mV to 9 mV | -6.14 mV | 5.95 mV | ss_cold, 0.4 V |
| hysteresis, nominal | 10 mV to 30 mV | 14.6 mV | 21.7 mV | ff_cold |
| hysteresis, every sample | 10 mV to 30 mV | 10.6 mV | 24.2 mV | ss_cold |

Every row but the delay is met. The slowest edge at each corner is:

| Corner | tt | ss_cold | ss_hot | ff_cold | ff_hot |
| --- | --- | --- | --- | --- | --- |
| slowest edge | 121.5 ns | 156.9 ns | 125.0 ns | 111.9 ns | 107.0 ns |

The delay misses the row at every corner, by 57% at ss_cold and 7% at ff_hot. The least sample hysteresis stands 0.6 mV above its row at ss_cold.

## Budget

The delay budget of the hand model (see Hand model) counts about 200 fF on each decision node at ss_cold, of which the gates and drains of the decision stage take 186 fF and the drain of M2P 11 to 12 fF. It puts the slowest edge at 154.7 ns at 0.4 V and 154.3 ns at 0.6 V, 20% and 16% over the bring-up bench, with the buffer after the crossing of OP and ON at 41 ns against 37 ns on the bench. At 0.8 V it reads 285 ns against 158 ns, because it takes the PMOS pair as off there. The comparison is in the run record Delay and supply budgets against the sky130A benches.

## Limits of the sizing

The hysteresis rows set the size of the decision stage. Its mismatch moves the trips, so the sample hysteresis spreads by about the inverse square root of the gate area of its fingers, and the same area loads OP and ON. Fingers of 0.42 x 2 um brought the slowest edge to 92 ns to 102 ns, but their sample hysteresis left 10 mV to 30 mV with either finger count that gives a ratio near 1.25. The current that charges the nodes is bounded by the supply row. A larger self-biased buffer took about 7 ns for 1.7 uA at ff_hot, because its current grows from ss_cold to ff_hot more than the tails do. The routes and their figures are in the run record Delay routes on the sky130A schematic with the self-cascode bias.
