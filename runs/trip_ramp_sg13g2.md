# Trip points from DC and from a slow ramp

The trip bench and the ramp bench were run in ngspice 45 on the ihp-sg13g2 schematic of the comparator at commit 9b99228, tt and 27 C, without mismatch. The ramp bench was run with its slope lowered to 0.1 mV/us (INP from 60 mV below INN to 60 mV above in 1.2 ms and back) and with the common mode at 0.4 V and 0.8 V only.

| Common mode | DC hysteresis | Ramp hysteresis (0.1 mV/us) | Ramp hysteresis (1 mV/us) | DC offset | Ramp offset (0.1 mV/us) |
| --- | --- | --- | --- | --- | --- |
| 0.4 V | 13.40 mV | 13.62 mV | 14.39 mV | 0 mV | 0.010 mV |
| 0.8 V | 14.20 mV | 14.35 mV | 15.09 mV | 0 mV | 0.025 mV |

At 0.1 mV/us each trip lies within 0.11 mV of the DC trip, inside the 0.2 mV that the comparator plan asks for. At 1 mV/us, the slope of the sky130A ramp bench, the hysteresis reads 0.9 to 1.0 mV wide, because each trip lags by the delay times the slope.
