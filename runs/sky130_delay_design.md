# Delay routes on the sky130A schematic with the self-cascode bias

With the self-cascode reference the tails of sky130A spread about 1.25 from ss_cold to ff_hot, so a microampere at ss_cold costs about 1.25 uA at ff_hot instead of the 2.5 uA to 3.3 uA of the beta multiplier. This record tries the routes to the delay row (at most 100 ns) on the schematic under that bias: less capacitance on the decision nodes, more tail current and a faster buffer. It gives the delay, the supply and the Monte Carlo of the trip bench for each, and the sizing that was committed. The delay row is not met by any sizing that also keeps the hysteresis rows, and stays on the pending list.

## Commands

Every route is a copy of designs/comparator/sky130.json of commit 6e6b460 with the entries of the route table changed and nothing else. Each was built with `dibso build --kit sky130 --sizing FILE --no-gds build/routes/ROUTE` and run from a copy of signoff/comparator_sky130.toml whose `schematic` entry names build/routes/ROUTE and whose delay bench is benches/delay_ramp.sp, as the committed configuration now has it:

    taskset -c C signoff sim build/routes/ROUTE.toml delay --corner ss_cold --schematic
    taskset -c C signoff sim build/routes/ROUTE.toml supply --corner ff_hot --schematic
    taskset -c C,D signoff sim build/routes/ROUTE.toml trip --corner CORNER --schematic --samples 40 -j 2

in ngspice 45 on an 8-core machine that other work shared, each with its own `--out` folder under /tmp. The top cell has no layout on sky130A, so every figure here is of the schematic. A delay run at one corner took about 25 s on one core and a trip run of 40 samples at one corner 6 min 42 s on two. The copies, netlists and run folders were not committed.

## Routes

The decision stage keeps its ratio by finger count, so the routes change the finger size of M10 to M13 or their counts (8 and 10, or 6 and 8). The delay is the slowest of the six edges at ss_cold, the supply the larger of both output states at ff_hot at 0.4, 0.6 and 0.8 V, the offset sigma the largest of the three common modes, and V_H the least and greatest over every sample. The Monte Carlo ran at tt unless the row says otherwise. The supply of the sizing before is that of the run Reference and tail currents of the self-cascode bias, and every other figure was run here.

| Route | Change from commit 6e6b460 | Slowest edge at ss_cold | Supply at ff_hot | Offset sigma | V_H over the samples |
| --- | --- | --- | --- | --- | --- |
| before | decision stage 8 and 10 fingers of 1 x 4 um, PMOS tail 12 fingers, MB6 1 finger | 338.3 ns | 18.54 uA | 2.14 mV | 17.4 to 22.8 mV |
| 1 | decision stage 0.42 x 1 um | 94.1 ns | not run | 4.46 mV | 3.3 to 27.8 mV |
| 2 | decision stage 0.42 x 2 um, PMOS tail 20, MB6 2 | 102.4 ns | 22.74 uA | 2.21 mV | 7.8 to 20.2 mV |
| 3 | decision stage 6 and 8 fingers of 0.42 x 2 um, PMOS tail 20, MB6 2 | 92.4 ns | not run | 2.62 mV | 12.2 to 31.5 mV at tt, 9.0 to 28.2 mV at ss_cold, 15.2 to 33.8 mV at ff_hot |
| 4 | decision stage 6 and 8 fingers of 1 x 2 um, PMOS tail 20, MB1, MB4 and MB5 2, MB6 4 | 124.8 ns | 25.86 uA | 2.27 mV | 18.8 to 31.7 mV |
| 5 | decision stage 1 x 2 um, PMOS tail 20, MB1, MB4 and MB5 2, MB6 4 | 148.6 ns | not run | 2.01 mV | 13.3 to 22.1 mV |
| committed | decision stage 1 x 2 um, PMOS tail 20, MB6 2 | 156.9 ns | 22.88 uA | 2.01 mV at ss_cold, 1.88 mV at ff_hot | 10.6 to 20.0 mV at ss_cold, 15.2 to 24.2 mV at ff_hot |

Further sizings were run for their delay at ss_cold alone, or with the supply at ff_hot. Where a trip width is given, it is the distance between the trips that the windows of the delay bench found at ss_cold over the three common modes, without mismatch:

| Change from commit 6e6b460 | Slowest edge at ss_cold | Supply at ff_hot |
| --- | --- | --- |
| decision stage 0.42 x 4 um | 200.3 ns | |
| decision stage 0.42 x 2 um | 124.8 ns | |
| decision stage 0.42 x 1 um, MB6 2 | 84.2 ns | |
| route 2 with PMOS tail 16 | 105.5 ns | |
| route 2 with MB6 4 | 97.9 ns | |
| route 2 with MB6 at L = 2 um | 95.5 ns | |
| route 2 with MB1, MB4 and MB5 2, MB6 4 | 91.9 ns | |
| route 2 with M1P and M2P 4 um wide | 104.1 ns | |
| decision stage 4 and 6 fingers of 0.42 x 4 um, PMOS tail 20, MB6 2 | 125.2 ns, with the trips 27.7 to 31.0 mV apart | |
| decision stage 0.42 x 4 um, PMOS tail 20, MB6 2 | 167.0 ns | |
| committed, MB6 at L = 2 um | 150.2 ns | 24.39 uA |
| committed, MB1, MB4 and MB5 2 | 150.4 ns | 24.61 uA |
| committed, PMOS tail 16, NMOS tail (MTAIL and MTC) 6 | 150.3 ns | 24.71 uA |
| committed, M1N and M2N 4 um wide | 151.3 ns | |
| committed, M1N and M2N at L = 1 um | 155.6 ns | |
| committed, M1P and M2P at L = 0.15 um | 91.5 ns, with the trips 1.4 to 4.9 mV apart | |
| committed, M1P and M2P at L = 0.25 um | 128.2 ns, with the trips 12.3 to 14.4 mV apart | |

## What sets the delay

A probe deck, which repeats the step transient of the delay bench with the trips of the route 2 run and measures the crossing of OP and ON and the half-supply crossings of Y, Z and OUT, split the delay at ss_cold as follows. The deck was a scratch file in /tmp and was not committed.

| Common mode | Edge | Decision crossing after the step | Buffer, crossing to OUT | Delay |
| --- | --- | --- | --- | --- |
| 0.4 V | rise | 47.6 ns | 16.4 ns | 64.1 ns |
| 0.4 V | fall | 48.6 ns | 35.6 ns | 84.2 ns |
| 0.8 V | rise | 70.8 ns | 17.7 ns | 88.5 ns |
| 0.8 V | fall | 66.8 ns | 35.6 ns | 102.4 ns |

The decision nodes take most of the delay, and the falling edge of OUT waits on Z, which rises through MB6 at the self-biased current of the buffer. At 0.8 V the PMOS tail leaves saturation at ss_cold and the NMOS pair drives the nodes through the mirror at about half the imbalance of 0.4 V.

The capacitance of the decision stage is what the hysteresis rows need. The stage moves each trip through its devices' mismatch, so the spread of V_H over mismatch falls with the gate area of its fingers, and the same area loads OP and ON. A stage of 0.42 x 2 um fingers (routes 2 and 3) reaches 92 ns to 102 ns, but at tt the samples of route 2 span 12.4 mV about a nominal V_H of 14.6 mV to 15.8 mV, where those of the stage of 1 x 4 um span 5.4 mV about 20.2 mV to 20.9 mV, and the narrow fingers also lower the nominal V_H at the same ratio. With 8 and 10 fingers the samples fall to 7.8 mV, and with 6 and 8 fingers they reach 31.5 mV to 33.8 mV, so neither count keeps V_H inside 10 mV to 30 mV. The stage of 1 x 2 um keeps every sample inside at tt, ss_cold and ff_hot with 8 and 10 fingers, and 6 and 8 fingers take V_H over 30 mV at tt (route 4).

A shorter PMOS pair lowers its VSG, so at 0.8 V its tail stays in saturation at ss_cold and the slowest edge moves to 0.6 V. Its lower output resistance pulls both trips inwards through the feed term. At L = 0.25 um the trips lie 1.2 mV to 1.8 mV closer together than those of the committed sizing (14.1 mV to 15.7 mV apart), and with the least sample of the committed sizing only 0.6 mV above the row that is more than the hysteresis rows allow.

More current shortens the delay less than it costs at ff_hot. The buffer amplifier and its gain stage are self-biased, so doubling them (routes 4 and 5) took 7 ns to 8 ns off the slowest edge for 1.7 uA at ff_hot, and a larger NMOS tail moved the slowest edge from 0.8 V to 0.6 V without shortening it. No sizing tried keeps the hysteresis rows and reaches 100 ns within 25 uA. The committed sizing is the fastest that keeps V_H inside the window at every Monte Carlo corner with a supply margin of about 2 uA. It halves the delay of the sizing before it, and its least sample at ss_cold, 10.6 mV, stands 0.6 mV above the row.

## Drawn cells

`make cells KIT=sky130` drew the central cells of the committed sizing, and `signoff run signoff/comparator_sky130.toml --only drc,lvs,pex,lef,rebuilt,lock` passed on them. The measuring script of the record Area estimate against the drawn cells, run as `$PYTHON_EXE tests/cases/cell_areas.py sky130=build/sky130`, gave these boxes, equal to the estimate of dibso/area.py:

| Cell | Before | Committed |
| --- | --- | --- |
| cmp_pair_n | 671.47 um2 | 671.47 um2 |
| cmp_pair_p | 926.75 um2 | 1284.48 um2 |
| cmp_mirror | 608.24 um2 | 608.24 um2 |
| cmp_latch | 1218.72 um2 | 738.72 um2 |

## Ramp form against the bring-up on ihp-sg13g2

The sky130A delay bench is now the ramp form. It was compared once with the bring-up transient on the ihp-sg13g2 schematic at tt, where both run, on the tree of commit 1ab69dc:

    PYTHONPATH=$PWD taskset -c 4 python3 tests/cases/bringup.py --kit ihp-sg13g2 --corner tt --work /tmp/lead/cmp/bringup
    taskset -c 5 signoff sim build/comparator_sg13g2_ramp.toml delay --corner tt --schematic --out /tmp/lead/cmp/ramp

where build/comparator_sg13g2_ramp.toml is signoff/comparator_sg13g2.toml with benches/delay_ramp.sp as its delay deck. The bring-up took 25 s and the ramp form 45 s, each on one core.

| Common mode | Edge | Bring-up | Ramp form | Difference |
| --- | --- | --- | --- | --- |
| 0.4 V | rise | 54.76 ns | 54.38 ns | -0.7 % |
| 0.4 V | fall | 61.65 ns | 61.63 ns | -0.0 % |
| 0.6 V | rise | 55.05 ns | 54.75 ns | -0.5 % |
| 0.6 V | fall | 61.34 ns | 61.26 ns | -0.1 % |
| 0.8 V | rise | 57.29 ns | 56.80 ns | -0.9 % |
| 0.8 V | fall | 62.16 ns | 61.88 ns | -0.5 % |

The ramp form reads at most 0.9 % short, well within 5 %, because its windows still lag the trips slightly.

## Not run

No sizing was drawn or extracted here beyond the committed one, whose central cells pass DRC, LVS, extraction and the structure check. The Monte Carlo of routes 1, 2, 4 and 5 ran at tt alone, and route 3 at tt, ss_cold and ff_hot. No supply was read for routes 1, 3 and 5. Only the committed sizing was run at the other corners, in the sign-off run of its commit. A decision stage biased from the reference with a buffer that follows it, and a decision node of lower swing, would change the cells' topology and were not tried.
