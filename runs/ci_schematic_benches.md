# CI run, schematic benches on both kits

Command: `env HOME=$(mktemp -d) CI=true taskset -c 0,1 bash .ci/run`, in a fresh clone of commit b1e5f52 with the shared lock beside it.

| Step | Result |
| --- | --- |
| `make test` | 369 passed, 2 expected failures (the sky130A beta mismatch at L = 0.15 um, on the pending list) |
| `make check-char` | sg13_lv_nmos and nfet_01v8 at L = 1 um, 0 values differ from the committed tables |
| `make build` and `make check-structure`, both kits | structure PASS on both |
| `signoff run signoff/comparator_sg13g2.toml` | SIGNOFF OPEN: lock, drc, lvs, pex, rebuilt and faults pass, spec 17 of 38 items pass in 406 s, every failing item on the pending list |
| `signoff run signoff/comparator_sky130.toml` | SIGNOFF OPEN: lock, drc, lvs, pex, rebuilt and faults pass, spec 18 of 37 items pass in 664 s, every failing item on the pending list |
| exit code | 0 |
| wall time | 1275 s (21 min 15 s) |

The spec check runs the benches on the schematic of the comparator with the extracted central cells, 40 mismatch samples at tt, ss_cold and ff_hot and the nominal runs at all five corners. It takes most of the time.

The same command on commit 7dfbf05, the last change to code and benches of this release, gave the same results (369 passed, 0 table values differ, structure PASS on both kits, SIGNOFF OPEN on both with spec in 379 s and 593 s) and exit code 0 in 1189 s (19 min 49 s).

After the tap-ring metal band was shared between the kits' primitives (commit b10cea3, identical layouts by XOR), the same command exited 0 in 1110 s with the same results on both kits.
