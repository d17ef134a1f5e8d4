# CI run, sizer, budgets and cmp_mirror

Command: `env -i PATH=$PATH HOME=$(mktemp -d) CI=true PDK_ROOT=/opt/pdk taskset -c 0,1 bash .ci/run`, in a fresh clone with the shared lock beside it.

## Commit 8d9fa76, budgets reusing the evaluation's own figures

The same command on commit 8d9fa76, which passes the reference, point and buffer currents an evaluation already holds into the supply and delay budgets (the sizer prints the same tables and writes the same sizings on both kits), exited 0 in 1897 s (31 min 37 s). It gave 623 tests passed and 10 expected failures, 0 table values differing, structure and latch PASS on both kits, faults 4 of 4 caught on ihp-sg13g2 in 292 s, and SIGNOFF OPEN on both kits with spec 19 of 38 items passing in 514 s and 18 of 37 in 787 s, every failing item on the pending list.

## Commit 7be7a92, with the spec faults

| Step | Result |
| --- | --- |
| `make test` | 623 passed, 10 expected failures (each a listed miss with its reason) |
| `make check-char` | 0 values differ from the committed tables |
| `make build`, `make check-structure` and `make check-latch`, both kits | structure PASS on both with cmp_mirror, latch PASS on both (largest difference 6.5% and 5.7% of r_eff - 1) |
| `signoff run signoff/comparator_sg13g2.toml` | SIGNOFF OPEN: lock, drc, lvs and pex (4 cells each) and rebuilt pass, faults 4 of 4 caught in 349 s (wide_input and doubled_latch on the schematic rows), spec 19 of 38 items pass in 528 s, every failing item on the pending list |
| `signoff run signoff/comparator_sky130.toml` | SIGNOFF OPEN: lock, drc, lvs, pex, rebuilt and faults pass, spec 18 of 37 items pass in 756 s, every failing item on the pending list |
| exit code | 0 |
| wall time | 1970 s (32 min 50 s) |

## Commit 768308d, with cmp_mirror

| Step | Result |
| --- | --- |
| `make test` | 623 passed, 10 expected failures (each a listed miss with its reason) |
| `make check-char` | sg13_lv_nmos and nfet_01v8 at L = 1 um and the sg13_lv_nmos output curves at 0.5 x 4 um, 0 values differ from the committed tables |
| `make build`, `make check-structure` and `make check-latch`, both kits | structure PASS on both with cmp_mirror, latch PASS on both (largest difference 6.5% of r_eff - 1 on ihp-sg13g2 and 5.7% on sky130A) |
| `signoff run signoff/comparator_sg13g2.toml` | SIGNOFF OPEN: lock, drc, lvs and pex (4 cells each), rebuilt and faults pass, spec 19 of 38 items pass in 548 s, every failing item on the pending list |
| `signoff run signoff/comparator_sky130.toml` | SIGNOFF OPEN: lock, drc, lvs and pex (4 cells each), rebuilt and faults pass, spec 18 of 37 items pass in 901 s, every failing item on the pending list |
| exit code | 0 |
| wall time | 1844 s (30 min 44 s) |

The spec figures on the schematic equal those of the run on 52de429 below to the printed digits on both kits (for example the slowest ihp-sg13g2 delay of 89.78 ns at ss_hot and the greatest supply of 21.60 uA at ff_hot).

The same command on commit 52de429, which holds the sizer and the budgets without cmp_mirror, exited 0 in 1751 s (29 min 11 s) with 629 tests passed and 10 expected failures, and SIGNOFF OPEN on both kits with spec 19 of 38 and 18 of 37 items passing.
