# Routes to the delay row on sky130A

The sky130A comparator misses the delay row of at most 100 ns by far on the schematic, from 200.5 ns at ff_hot to 440.4 ns at ss_cold (run Delay bench from slow ramps), while its supply current at ff_hot is 17.10 uA against a row of at most 25 uA. This record sets the delay and supply budgets of dibso/budget.py beside the schematic benches for the committed sizing, compares four routes to the delay row by that budget and by `dibso size --no-search`, and simulates two of them on the schematic. It is analysis only. No sizing, netlist, bench or configuration was changed in the repository, and every route sizing lived in /tmp and every route netlist and configuration in build/.

Every figure is of the schematic on the tree of commit b89465a, simulated in ngspice 45 on cores 2 and 3 of an 8-core machine, without mismatch. Nothing here is extracted from a layout.

## Commands

The benches of the committed sizing ran with the sign-off configuration as committed:

    PYTHONPATH=/work/wt-routes taskset -c 2,3 signoff sim signoff/comparator_sky130.toml delay --corner ss_cold --schematic
    PYTHONPATH=/work/wt-routes taskset -c 2,3 signoff sim signoff/comparator_sky130.toml supply --corner ff_hot --schematic
    PYTHONPATH=/work/wt-routes taskset -c 2,3 signoff sim signoff/comparator_sky130.toml trip \
        --corner tt,ss_cold,ss_hot,ff_cold,ff_hot --schematic --samples 0

each with its own `--out` folder under /tmp/routes. The six delays at ss_cold equal those of the record Delay bench from slow ramps to the digits printed there. The delay bench took 17 s, the supply bench 2 s and the nominal trip bench at five corners 40 s.

Each route is a copy of designs/comparator/sky130.json in /tmp/routes/sizings with the finger counts of the route table changed and nothing else. The budgets were printed for each copy by a script run from /tmp and not committed, which is in full:

    import sys
    from pathlib import Path

    from dibso.budget import comparator_delay_ns, reference_current_ua, supply_branches_ua, tail_currents_ua
    from dibso.kits import kit_named
    from dibso.spec import read_specification
    from dibso.units import read_sizing

    conditions = read_specification(Path("specs/supply_monitor.toml")).conditions
    kit = kit_named("sky130")
    for path in sys.argv[1:]:
        sizing = read_sizing(Path(path))
        for corner in ("ss_cold", "ff_hot"):
            reference = reference_current_ua(kit, sizing, corner)
            print(corner, reference, tail_currents_ua(sizing, reference))
        for common_mode in (0.4, 0.6, 0.8):
            print(common_mode, comparator_delay_ns(kit, sizing, "ss_cold", common_mode,
                                                   conditions.overdrive_mv, conditions.load_ff))
        print(supply_branches_ua(kit, sizing, "ff_hot"))

run as `PYTHONPATH=/work/wt-routes taskset -c 2,3 python3 /tmp/routes/budget_routes.py FILE ...`. The overdrive of 10 mV and the load of 50 fF are those of the supply-monitor specification, as in the delay bench. Each route was also predicted by

    PYTHONPATH=/work/wt-routes taskset -c 2,3 python3 -m dibso.cli size comparator --kit sky130 \
        --spec specs/supply_monitor.toml --sizing FILE --no-search --out /tmp/routes/size_ROUTE.json

and the two simulated routes were built and run from a copy of signoff/comparator_sky130.toml in build/routes whose `schematic` entry alone was changed to `build/routes/ROUTE/{cell}.spice`:

    PYTHONPATH=/work/wt-routes taskset -c 2,3 python3 -m dibso.cli build --kit sky130 --sizing FILE --no-gds build/routes/ROUTE
    PYTHONPATH=/work/wt-routes taskset -c 2,3 signoff sim build/routes/comparator_sky130_ROUTE.toml delay --corner ss_cold --schematic
    PYTHONPATH=/work/wt-routes taskset -c 2,3 signoff sim build/routes/comparator_sky130_ROUTE.toml delay --corner ff_hot --schematic
    PYTHONPATH=/work/wt-routes taskset -c 2,3 signoff sim build/routes/comparator_sky130_ROUTE.toml supply --corner ff_hot --schematic
    PYTHONPATH=/work/wt-routes taskset -c 2,3 signoff sim build/routes/comparator_sky130_ROUTE.toml trip \
        --corner tt,ss_cold,ss_hot,ff_cold,ff_hot --schematic --samples 0

As a check of the scratch flow, `dibso build` from the committed sizing wrote netlists equal to designs/comparator/sky130 below their first line, which names the sizing file.

## Budget against the bench for the committed sizing

The difference is the hand figure less the bench figure, over the bench figure. The bench delay is the slower edge. The supply bench gives the total alone. The bench figures of the single branches are those of the schematic bring-up at ff_hot with INP 50 mV above INN at 0.6 V (runs Budgets against the schematic bring-up and Schematic bring-up of the comparator, sizing unchanged since) and were not run again here. The buffer amplifier MB1 has no bench figure of its own, so its row is the rest of the bench supply with OUT high, taking M5 and M6 to carry the NMOS tail as M3 and M4 do. The bench reference branch is MP1 (0.494 uA) and MN1 (0.496 uA), which carries the current of MP2.

| Figure | Corner | Hand | Bench | Difference | Beyond 20 % |
| --- | --- | --- | --- | --- | --- |
| delay at 0.4 V, slower edge | ss_cold | 216.0 ns | 440.4 ns | -51.0 % | yes |
| delay at 0.6 V, slower edge | ss_cold | 216.0 ns | 412.7 ns | -47.7 % | yes |
| delay at 0.8 V, slower edge | ss_cold | 254.1 ns | 375.9 ns | -32.4 % | yes |
| supply, OUT high | ff_hot | 17.56 uA | 17.10 uA | +2.7 % |  |
| supply, OUT low | ff_hot | 17.56 uA | 15.33 uA | +14.5 % |  |
| reference (MP1, MP2) | ff_hot | 0.935 uA | 0.990 uA | -5.6 % |  |
| NMOS tail mirror (MP3) | ff_hot | 0.935 uA | 0.990 uA | -5.6 % |  |
| PMOS pair | ff_hot | 5.613 uA | 5.87 uA | -4.4 % |  |
| NMOS pair through M3, M4 | ff_hot | 3.742 uA | 3.326 uA | +12.5 % |  |
| M5, M6 | ff_hot | 3.742 uA | 3.326 uA | +12.5 % |  |
| buffer amplifier (MB1), rest of the bench | ff_hot | 2.077 uA | 1.92 uA | +8.0 % |  |
| buffer gain stage (MB6) | ff_hot | 0.510 uA | 0.67 uA | -23.9 % | yes |

The delay budget at ss_cold in its parts:

| Common mode | Node capacitance | Slew | Regeneration | Buffer | Hand total | Bench rise | Bench fall |
| --- | --- | --- | --- | --- | --- | --- | --- |
| 0.4 V | 365 fF | 114.2 ns | 74.4 ns | 27.4 ns | 216.0 ns | 411.2 ns | 440.4 ns |
| 0.6 V | 365 fF | 114.2 ns | 74.4 ns | 27.4 ns | 216.0 ns | 363.8 ns | 412.7 ns |
| 0.8 V | 357 fF | 134.6 ns | 92.1 ns | 27.4 ns | 254.1 ns | 371.2 ns | 375.9 ns |

Four figures lie beyond 20 %: the three delays, which are 1.5 to 2.0 times short, and the gain stage MB6, which the budget holds at its balanced current while the bench reads it with OUT high. The bench delay cannot be split into slew, regeneration and buffer, because the bench prints the total alone. The shortfall is largest at 0.4 V and 0.6 V, where the model takes the NMOS pair as off at ss_cold and the PMOS pair alone drives the nodes. The budget holds on each decision node only the gates of M10, M12 and MB2, and leaves out the drains of M2P (eight fingers of 6 um), M5, M10 and M11 and the gate-drain overlaps of M11 and M12 (run Budgets against the schematic bring-up).

## Routes by the budget

Every route changes finger counts alone. The hand delay is the budget at ss_cold at 0.4 V, 0.6 V and 0.8 V, and the hand supply is the sum of the branches at ff_hot. The last column quotes `dibso size --no-search`, which checks every row with the margin of the specification (0.15).

| Route | Change from the committed sizing | Hand delay at ss_cold | Hand supply at ff_hot | dibso size --no-search |
| --- | --- | --- | --- | --- |
| committed | none | 216.0, 216.0, 254.1 ns | 17.56 uA | delay, offset spread, offset stretch and area rows missed, every other row met |
| a, fewer latch fingers | M10, M13 4 and M11, M12 5 (ratio 1.25 kept) | 137.2, 137.2, 157.5 ns | 17.56 uA | refused, exit 2: "cells.cmp_latch.M12.fingers must be a multiple of 2 for common-centroid rows, found 5" |
| a, shorter latch fingers | L = 2 um at 8 and 10 fingers | not predicted | 17.56 uA | refused, exit 2: "no output curves at tt, W = 1 um, L = 2 um (tabulated ... sizes 1 x 4 um)" |
| a, narrower latch fingers | W = 0.5 um at 8 and 10 fingers | not predicted | 17.56 uA | refused, exit 2: no output curves at W = 0.5 um, L = 4 um |
| a, nearest even counts | M10, M13 6 and M11, M12 8 (ratio 1.33) | 182.6, 182.6, 213.7 ns | 17.56 uA | hysteresis up to 29.5 mV at ss_hot (margin 0.026), hysteresis_samples_extremes missed (-0.095) |
| a, nearest even counts | M10, M13 4 and M11, M12 6 (ratio 1.5) | 146.5, 146.5, 170.4 ns | 17.56 uA | hysteresis 31.0 mV to 43.8 mV, out of the window |
| b, buffer x2 | MB1 and MB6 2 fingers | 207.3, 207.3, 245.4 ns | 19.27 uA | as the committed sizing, supply margin 0.229 |
| b, buffer x4 | MB1 and MB6 4 fingers | 201.6, 201.6, 239.7 ns | 21.85 uA | supply margin 0.126, below 0.15 |
| c, PMOS tail 16 | cmp_pair_p MTAIL 16 | 176.5, 176.5, 254.1 ns | 19.43 uA | as the committed sizing, supply margin 0.223 |
| c, PMOS tail 20 | cmp_pair_p MTAIL 20 | 151.7, 151.7, 254.1 ns | 21.30 uA | supply margin 0.148, below 0.15, V_H 14.3 mV to 21.8 mV |
| c, PMOS tail 24 | cmp_pair_p MTAIL 24 | 135.0, 135.0, 254.1 ns | 23.17 uA | supply margin 0.073 |
| c, PMOS tail 32 | cmp_pair_p MTAIL 32 | 113.4, 113.4, 254.1 ns | 26.91 uA | supply row missed (26.9 uA) |
| c, both tails | cmp_pair_n MTAIL 8, cmp_pair_p MTAIL 20 | 151.7, 151.7, 168.8 ns | 28.78 uA | supply row missed (28.8 uA) |
| b and c | buffer x2, PMOS tail 20 | 142.8, 142.8, 245.4 ns | 23.01 uA | supply margin 0.080, V_H 14.3 mV to 21.8 mV, headroom margin 0.061 |
| a (6, 8), b and c | buffer x2, PMOS tail 20 | 121.3, 121.3, 204.9 ns | 23.01 uA | hysteresis 30.0 mV at ss_hot (margin 0.001), hysteresis_samples_extremes missed |
| a (4, 5), b and c | buffer x2, NMOS tail 6, PMOS tail 16 | 106.1, 106.1, 117.9 ns | 24.88 uA | refused (odd latch count) |
| a (4, 5), b and c | buffer x2, NMOS tail 8, PMOS tail 20 | 92.3, 92.3, 101.6 ns | 30.49 uA | refused (odd latch count) |
| a (4, 5), b x4 and c | NMOS tail 8, PMOS tail 16 | 100.5, 100.5, 96.0 ns | 31.21 uA | refused (odd latch count) |

The latch of four and five fingers is refused by the sizer's rule of even counts in matched groups, but the model itself predicts it when called through `predict_point`: V_H 14.0 mV to 21.4 mV over the five corners, offset sigma 2.14 mV to 2.27 mV and sigma(V_H) up to 1.65 mV (1.38 mV for the committed latch), with every headroom condition met. The finger size 1 x 4 um is the only one with output curves, so shorter or narrower fingers cannot be predicted at all.

Three things follow from the budget. The PMOS tail sets the delay at 0.4 V and 0.6 V and the NMOS tail that at 0.8 V, because at ss_cold the model takes the NMOS pair as off below 0.8 V and the PMOS pair as off at 0.8 V. The NMOS tail costs twice at ff_hot (M3 and M4, then M5 and M6), so every NMOS tail finger adds 1.87 uA there and every PMOS tail finger 0.47 uA. The buffer gives only 9 ns for 1.7 uA, and 15 ns for 4.3 uA. No route within 25 uA reaches 100 ns at every common mode even by the budget. The best, a latch of four and five fingers with the buffer doubled and tails of 6 and 16 fingers, reaches 118 ns at 24.9 uA, and it is refused by the sizer.

Route d cannot be drawn with the existing model, which holds the beta multiplier alone. It was expressed through the `reference_ua` argument of `supply_branches_ua`, which sets the reference at ff_hot to the ss_cold reference times a chosen spread and scales every tail with it, while the buffer keeps its own currents. For the route of a latch of four and five fingers, the buffer doubled and tails of 8 and 20 fingers (92.3 ns to 101.6 ns by the budget), the supply at ff_hot is 30.49 uA at the present spread of 1.88, 25.24 uA at 1.5 and 22.45 uA at 1.3, and 25 uA needs a spread of at most 1.48. That spread must hold for the tails, not the reference alone. On the bench the NMOS tail spreads 3.84 from ss_cold to ff_hot, because its drain node TN sits at about 10 mV at ss_cold (run Reference and tail currents across the corners), and a flatter reference does not bring it back into saturation.

## Simulated routes

Two routes were simulated, both accepted by the sizer: route c with the PMOS tail at 20 fingers, and the same with the buffer doubled (routes b and c). The latch of four and five fingers, which the budget favours, could not be built, because `dibso build` refuses it with the same message as the sizer. Delay in ns on the schematic:

| Route | Corner | Rise 0.4 V | Fall 0.4 V | Rise 0.6 V | Fall 0.6 V | Rise 0.8 V | Fall 0.8 V |
| --- | --- | --- | --- | --- | --- | --- | --- |
| committed | ss_cold | 411.2 | 440.4 | 363.8 | 412.7 | 371.2 | 375.9 |
| c, PMOS tail 20 | ss_cold | 271.7 | 300.1 | 259.3 | 294.8 | 337.7 | 334.6 |
| b and c | ss_cold | 268.3 | 286.3 | 256.1 | 281.2 | 334.0 | 320.8 |
| committed, run Delay bench from slow ramps | ff_hot | 275.4 | 289.9 | 210.4 | 221.7 | 200.5 | 207.0 |
| c, PMOS tail 20 | ff_hot | 193.4 | 203.1 | 161.5 | 170.2 | 157.1 | 162.5 |
| b and c | ff_hot | 192.4 | 200.0 | 160.5 | 167.1 | 155.8 | 159.5 |

Supply current at ff_hot and nominal hysteresis from the trip bench over 0.4 V to 0.8 V:

| Route | Supply, OUT high | Supply, OUT low | V_H tt | V_H ss_cold | V_H ss_hot | V_H ff_cold | V_H ff_hot |
| --- | --- | --- | --- | --- | --- | --- | --- |
| committed | 17.10 uA | 15.33 uA | 20.3 to 20.9 mV | 17.8 to 18.7 mV | 21.7 to 23.5 mV | 17.0 to 18.0 mV | 21.0 to 23.1 mV |
| c, PMOS tail 20 | 20.93 uA | 19.24 uA | 19.6 to 20.4 mV | 16.9 to 18.4 mV | 21.6 to 23.1 mV | 16.1 to 17.6 mV | 20.8 to 22.6 mV |
| b and c | 22.54 uA | 20.31 uA | 19.6 to 20.4 mV | 16.9 to 18.4 mV | 21.6 to 23.1 mV | 16.1 to 17.6 mV | 20.8 to 22.6 mV |

The same budget against these benches, slower edge at ss_cold and supply with OUT high:

| Route | Figure | Hand | Bench | Difference |
| --- | --- | --- | --- | --- |
| c, PMOS tail 20 | delay at 0.4 V | 151.7 ns | 300.1 ns | -49.4 % |
| c, PMOS tail 20 | delay at 0.6 V | 151.7 ns | 294.8 ns | -48.5 % |
| c, PMOS tail 20 | delay at 0.8 V | 254.1 ns | 337.7 ns | -24.8 % |
| c, PMOS tail 20 | supply at ff_hot | 21.30 uA | 20.93 uA | +1.8 % |
| b and c | delay at 0.4 V | 142.8 ns | 286.3 ns | -50.1 % |
| b and c | delay at 0.6 V | 142.8 ns | 281.2 ns | -49.2 % |
| b and c | delay at 0.8 V | 245.4 ns | 334.0 ns | -26.5 % |
| b and c | supply at ff_hot | 23.01 uA | 22.54 uA | +2.1 % |

Both routes still miss the delay row at every point, by 2.6 to 3.4 times at ss_cold and 1.6 to 2.0 times at ff_hot. The hysteresis stays within the window at every corner, and its least and greatest figure at each corner move by at most 0.9 mV. The supply budget follows the bench within 2.1 %. The ratio of bench to budget delay stays near 2 at 0.4 V and 0.6 V, as for the committed sizing, so the budget predicts the change from a larger PMOS tail well there. At 0.8 V the larger PMOS tail took 33 ns to 41 ns off the bench, while the budget, which takes the PMOS pair as off at 0.8 V and ss_cold, predicts no change. Doubling the buffer took 13.6 ns to 13.8 ns off the falling edges on the bench against 8.9 ns in the budget, and 3 ns to 4 ns off the rising edges.

## Which route

A designer would take route c first. On the bench, 3.83 uA more at ff_hot in the PMOS tail took 140 ns off the slowest edge at 0.4 V and 118 ns at 0.6 V, and it keeps the hysteresis, the offset and the headroom rows of the model (headroom margin 0.061 against 0.067 for the committed sizing). Its cost is the supply margin, which falls below the sizer's 15 %, and about 440 um2 of area. The buffer (route b) is the next cheapest, at about 14 ns for 1.6 uA, but it cannot carry much of a gap of 200 ns. Together they leave 334 ns at ss_cold with 2.5 uA left under the supply row.

A route to 100 ns on the schematic needs about three times less delay at the same 25 uA. The remaining budget lies in the decision-node capacitance, and there route a is blocked twice: the cross-to-diode ratio of 1.25 cannot be kept with fewer even finger counts, and the model has output curves for one finger size only. A latch of four and five fingers would need a common-centroid layout with odd counts and its own checks, or new output curves at a shorter finger (for example 1 x 2 um) before it can be sized. Even then the budget, which is short by a factor of about 2, predicts 106 ns to 118 ns for the best such route within 25 uA, so on the bench it would stay near 200 ns unless the drain capacitance that the budget leaves out shrinks too. The largest part of that is the drains of M2P, which the input pair's finger width sets. Route d is needed at 0.8 V and for any route that grows the NMOS tail. The budget asks for a tail spread of at most 1.48 from ss_cold to ff_hot, where the bench NMOS tail spreads 3.84, so the NMOS tail must first stay in saturation at ss_cold, which is a headroom question of the NMOS pair and its tail rather than of the resistor.

## Not run

No route with a latch of odd finger counts, shorter fingers or a new reference was simulated, because none can be built or predicted with the present tools. The routes b alone, a with even counts, and the combinations with the NMOS tail were compared by the budget only. No corner other than ss_cold and ff_hot was run for the delay or supply of the routes, no supply bench was run at other corners, no Monte Carlo trip was run (the trip bench was nominal, `--samples 0`), and no offset row was simulated. The offset and headroom figures of the routes are the model's. No layout was drawn or extracted, so every delay here is of the schematic and will grow after extraction. The bench branch currents of the committed sizing were taken from the earlier bring-up records and not run again, and the MB1 row of that comparison is a remainder, not a reading.
