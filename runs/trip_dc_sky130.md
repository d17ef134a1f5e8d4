# DC trip bench on the sky130A schematic

Command: `signoff sim signoff/comparator_sky130.toml trip --schematic --corner tt`, with the DC trip bench as the sky130A configuration's trip bench, on the working tree of commit 9b99228 (8 cores).

| Figure | Result |
| --- | --- |
| hysteresis without mismatch, 0.4 V to 0.8 V | -16.2 mV to 0 mV |
| hysteresis over 40 samples | -20 mV to 0 mV |
| wall time | 9 min 17 s (65 min of processor time) |

Every sweep step fell back to gmin stepping and the sweep jumped to the other branch, so the two trips swapped and the hysteresis read negative. The same decks outside the sign-off, without its ngspice settings, give 16.2 to 17.8 mV at tt (run Schematic bring-up of the comparator). The sky130A configuration therefore runs the ramp form of the trip bench.
