# Reference and tail currents across the corners

The bias described here, a beta multiplier with the resistor R1, has since been replaced by a resistorless self-cascode reference, so these figures describe the earlier design only. The record Reference and tail currents of the self-cascode bias gives the present reference, tails and budgets.

The bias cell of the comparator sets a reference current in MN1, and the two tails are mirrored from it. The PMOS tail copies the diode MP1 directly, and the NMOS tail copies it through MP3 and MN3. Because the delay row is judged at ss_cold and the supply row at ff_hot, the ratio of each current between these two corners sets what a faster comparator costs in supply current. This record gives the reference current and both tail currents at the five corners of the limits files on both kits, from the bench and from the hand budget, with the spread from ss_cold to ff_hot.

Every figure is of the schematic and of the committed sizings at commit ceb36c5. Nothing here is extracted from a layout or drawn with mismatch.

## Commands

The schematic bring-up ran on commit ceb36c5 with ngspice 45, one kit and corner per run folder, on one core, with one ngspice thread and rndseed=1:

    PYTHONPATH=/work/wt-currents taskset -c 4 python3 tests/cases/bringup.py --kit KIT --corner CORNER --no-delay \
        --work /tmp/currents/KIT_CORNER > KIT_CORNER.txt

for KIT ihp-sg13g2 and sky130 and CORNER tt, ss_cold, ss_hot, ff_cold and ff_hot. Every run exited 0 with nothing on its error stream. The tables below were printed from these ten printouts by

    PYTHONPATH=/work/wt-currents python3 tests/cases/current_spread.py \
        ihp-sg13g2_tt.txt ihp-sg13g2_ss_cold.txt ihp-sg13g2_ss_hot.txt ihp-sg13g2_ff_cold.txt ihp-sg13g2_ff_hot.txt \
        sky130_tt.txt sky130_ss_cold.txt sky130_ss_hot.txt sky130_ff_cold.txt sky130_ff_hot.txt

with tests/cases/current_spread.py and dibso/budget.py as committed with this record. The bench figures agree with those of the record Schematic bring-up of the comparator to the digits printed there.

The bench reference is the drain current of MN1, and the bench tails are the drain currents of the two MTAIL devices, read with INP 50 mV above INN at 0.6 V common mode (OUT high). The hand reference is the current of MP1 from the reference budget of dibso.budget, and the hand tails are that current mirrored by W/L. The spread is the figure at ff_hot over the figure at ss_cold.

## ihp-sg13g2

| Corner | Reference, bench | Reference, hand | NMOS tail, bench | NMOS tail, hand | PMOS tail, bench | PMOS tail, hand |
| --- | --- | --- | --- | --- | --- | --- |
| tt | 0.460 uA | 0.388 uA | 3.92 uA | 3.11 uA | 1.76 uA | 1.55 uA |
| ss_cold | 0.310 uA | 0.279 uA | 2.42 uA | 2.24 uA | 1.16 uA | 1.12 uA |
| ss_hot | 0.539 uA | 0.459 uA | 4.62 uA | 3.67 uA | 2.08 uA | 1.84 uA |
| ff_cold | 0.418 uA | 0.344 uA | 3.59 uA | 2.76 uA | 1.58 uA | 1.38 uA |
| ff_hot | 0.757 uA | 0.574 uA | 6.73 uA | 4.59 uA | 2.92 uA | 2.30 uA |
| spread ss_cold to ff_hot | 2.45 | 2.05 | 2.78 | 2.05 | 2.52 | 2.05 |

## sky130A

| Corner | Reference, bench | Reference, hand | NMOS tail, bench | NMOS tail, hand | PMOS tail, bench | PMOS tail, hand |
| --- | --- | --- | --- | --- | --- | --- |
| tt | 0.349 uA | 0.330 uA | 1.94 uA | 2.64 uA | 4.11 uA | 3.97 uA |
| ss_cold | 0.259 uA | 0.249 uA | 0.867 uA | 1.99 uA | 3.01 uA | 2.99 uA |
| ss_hot | 0.393 uA | 0.350 uA | 2.50 uA | 2.80 uA | 4.65 uA | 4.20 uA |
| ff_cold | 0.330 uA | 0.342 uA | 1.51 uA | 2.74 uA | 3.85 uA | 4.10 uA |
| ff_hot | 0.496 uA | 0.468 uA | 3.33 uA | 3.74 uA | 5.87 uA | 5.61 uA |
| spread ss_cold to ff_hot | 1.91 | 1.88 | 3.84 | 1.88 | 1.95 | 1.88 |

## Spread of the tails

On ihp-sg13g2 the NMOS tail grows 2.78 times from ss_cold to ff_hot and the PMOS tail 2.52 times, against 2.45 times for the reference. On sky130A the PMOS tail follows the reference (1.95 against 1.91 times), but the NMOS tail grows 3.84 times, twice as much. Every microampere of tail current at ss_cold therefore costs the spread times as much at ff_hot. Counting the tail alone, the 7.9 uA left under the 25 uA supply row at ff_hot on sky130A (17.1 uA with OUT high) would pay for at most 2.1 uA more NMOS tail or 4.0 uA more PMOS tail at ss_cold, where the slowest edge of 452 ns in the record Schematic bring-up of the comparator misses the 100 ns row by more than four times. On ihp-sg13g2 the 3.4 uA left (21.6 uA at ff_hot) pays for 1.2 uA more NMOS tail or 1.3 uA more PMOS tail at ss_cold. The mirror branches that feed a tail would take part of that headroom as well, depending on which device is widened.

The NMOS tail of sky130A spreads so far because it leaves saturation at the slow corners. With the inputs balanced at 0.6 V its drain node TN sits at 10 mV at ss_cold, 36 mV at tt and 81 mV at ff_hot, so at ss_cold it carries far less than its W/L ratio gives (printouts above, figure tail_n_node_0v6_mv). On ihp-sg13g2 TN sits at 283 mV at ss_cold and 453 mV at ff_hot. There the tail stays in saturation, and the higher drain voltage at ff_hot lifts its mirror ratio, which is why the NMOS tail spreads more than the reference.

## Hand figures

The hand tails are W/L copies of the hand reference, so every hand column spreads alike (2.05 times on ihp-sg13g2 and 1.88 times on sky130A) and the budget cannot show the wider spread of either bench tail. On ihp-sg13g2 every hand figure lies below the bench, by 4 % to 10 % at ss_cold and by 22 % to 32 % at ff_hot, as the record Budgets against the schematic bring-up found at ff_hot. On sky130A the hand reference and PMOS tail lie within 11 % of the bench at every corner, but the hand NMOS tail lies above the bench at every corner, at 2.3 times the bench at ss_cold, 1.8 times at ff_cold and 1.36 times at tt, because the budget mirrors by W/L alone, as if the tail were in saturation. The comparison at ff_hot alone showed only 12.5 % there.

## Not run

The delay was not run (`--no-delay`), so this record gives no delay at any corner. Its delay figures are those of the record Schematic bring-up of the comparator. The currents with OUT low, the other common modes and mismatch were not tabulated, and no layout extraction was run. The headroom figures above are arithmetic on the tables, not simulated designs.
