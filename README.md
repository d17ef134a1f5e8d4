# DIBSO

DIBSO sizes, draws and signs off one continuous-time comparator with hysteresis for supply and power-on-reset monitors beside a bandgap. The comparator is drawn on ihp-sg13g2 (1.2 V) and sky130A (1.8 V). It is a Python 3.11 package with the command `dibso`, layout code in KLayout Python and ngspice benches.

This release holds the whole comparator on ihp-sg13g2, drawn, routed and run through the sign-off after extraction: the NMOS input pair (cmp_pair_n), the PMOS input pair (cmp_pair_p), the decision stage (cmp_latch), the current mirror (cmp_mirror), the bias (cmp_bias), the output buffer (cmp_buffer) and the top cell (comparator). The bias is a self-cascode current reference without a resistor, on both kits (see the manual page Bias reference). On sky130A the four matched cells are drawn and signed off, and the bias, the buffer and the top cell exist as netlists without layout, so the sign-off runs the sky130A benches on the schematic of the comparator with the extracted matched cells. The rows that are not met yet stand on signoff/pending with their best figures, and doc/datasheet_sg13g2.md gives the ihp-sg13g2 figures. The sizes in designs/comparator/sg13g2.json and designs/comparator/sky130.json are first cuts by hand calculation, with the decision stage and the mirrors revised in simulation so that the hysteresis holds at every corner (see the manual page Decision stage).

## Set-up and use

Two commands do all set-up on a fresh machine, from the repository root:

    make signoff      # install, build the cells from source and sign them off
    make test         # install and run the tests

`dibso char --kit KIT --device DEVICE --L 0.5,1,2` characterises one device into data/KIT (see the manual page Device characterisation). With `--curves 2,2.5` it writes the output curves of single fingers of those widths instead, and `--widths` sets the finger widths of its mismatch runs. `dibso size comparator --kit KIT --spec specs/supply_monitor.toml` searches the finger counts of the comparator with the hand model and prints its predicted figures (see the manual page Hand model, section Sizing). `make build` alone writes the netlists of every cell and the layouts and LEF abstracts of the drawn cells to build/sg13g2, and `make build KIT=sky130` to build/sky130. `dibso build --kit sky130 DIR` does the same into another folder. `make signoff KIT=sky130` signs off the sky130A cells. `python3 tests/cases/bringup.py --kit KIT --corner tt` runs the comparator schematic in ngspice and prints its currents, trips and delays (see the report Schematic bring-up of the comparator). `make check-latch KIT=sky130` runs the latch-alone bench on the extracted decision stage at every corner and holds the hand model's effective ratio to it (see the manual page Decision stage).

## Tools needed

| Tool | Use |
| --- | --- |
| Python 3.11 with pip | the package and its tests |
| KLayout (`klayout`) | the layouts under `klayout -zz`, with the kit's SG13_dev PCells on ihp-sg13g2 and the project's own primitives on sky130A |
| the ihp-sg13g2 and sky130A PDKs under `PDK_ROOT` | device models, PCells and rule decks |
| ngspice | the device characterisation and the schematic bring-up |
| `signoff` | DRC, LVS, extraction and the specification rows |
| GNU make | the GDS and the sign-off run |

## Sign-off

`signoff run signoff/comparator_sg13g2.toml` and `signoff run signoff/comparator_sky130.toml` are the sign-off of this project. A block is signed off only when the last line of its run is SIGNOFF PASS. SIGNOFF OPEN means that every failing item is listed in signoff/pending with its reason, and nothing is released while that list holds a row.

## Repository

| Path | Contents |
| --- | --- |
| dibso/ | the package: units and dataclasses, kits, cell plans, placement, netlist writer, layout code, characterisation, checks |
| data/ | device tables, output curves and Pelgrom fits, each with the command that made it in its first line |
| benches/ | ngspice testbenches of the comparator (trip, ramp trip, delay, supply, psrr, startup) and of the decision stage alone |
| specs/ | the specification in the sizer's form, with the limits of the locked sign-off rows |
| designs/ | committed sizings and the netlists written from them |
| signoff/ | the sign-off configurations, the locked limits and the pending list |
| tests/ | pytest tests with their own cases (tests/cases) |
| doc/ | reference manual, the comparator schematic, the bias reference, the decision stage, the first-cut sizings and the design review table |
| runs/ | short reports of recorded runs |
