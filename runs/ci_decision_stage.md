# CI run, decision stage at every corner

Command: `env -i PATH=$PATH HOME=$(mktemp -d) CI=true PDK_ROOT=/opt/pdk taskset -c 0,1 bash .ci/run`, in a fresh clone of commit a128293 with the shared lock beside it.

| Step | Result |
| --- | --- |
| `make test` | 472 passed, 9 expected failures (each a listed miss with its reason) |
| `make check-char` | sg13_lv_nmos and nfet_01v8 at L = 1 um and the sg13_lv_nmos output curves at 0.5 x 4 um, 0 values differ from the committed tables |
| `make build`, `make check-structure` and `make check-latch`, both kits | structure PASS on both, latch PASS on both (largest difference 6.5% of r_eff - 1 on ihp-sg13g2 and 5.7% on sky130A) |
| `signoff run signoff/comparator_sg13g2.toml` | SIGNOFF OPEN: lock, drc, lvs, pex, rebuilt and faults pass, spec 19 of 38 items pass in 544 s, every failing item on the pending list |
| `signoff run signoff/comparator_sky130.toml` | SIGNOFF OPEN: lock, drc, lvs, pex, rebuilt and faults pass, spec 18 of 37 items pass in 880 s, every failing item on the pending list |
| exit code | 0 |
| wall time | 1787 s (29 min 47 s) |

The spec items that fail are those of the comparator, which has no layout yet, and the sky130A delay row, whose bench does not run there. Every hysteresis, offset and supply row is met on the schematic with the extracted central cells on both kits.

The same command on commit d91f688, which adds to a128293 the documents, run records and shorter code comments of commit 1d10efe and the first part of this record, gave the same results (472 passed, 0 table values differ, structure and latch PASS on both kits, SIGNOFF OPEN on both with spec in 472 s and 735 s) and exit code 0 in 1553 s (25 min 53 s).

The same command on commit b0f32f2, which reads the kit folder in one place and takes the latch check's corners from the locked limits, exited 0 in 1480 s (24 min 40 s) with 474 tests passed (two more cases of the latch check) and otherwise the same results.
