# CI run, device tables held to the committed ones

Command: `env HOME=$(mktemp -d) CI=true taskset -c 0,1 bash .ci/run`, in a fresh clone of commit 35481b6 with the shared lock beside it.

| Step | Result |
| --- | --- |
| `make test` | 225 passed, 2 expected failures (the sky130A beta mismatch at L = 0.15 um, on the pending list) |
| `make check-char` | sg13_lv_nmos and nfet_01v8 at L = 1 um rerun: 600 and 900 sweep rows and 3 mismatch rows each, 0 differ from the committed tables |
| `make build` and `make check-structure`, both kits | structure PASS on both |
| `signoff run` on both configurations | SIGNOFF OPEN on both: lock, drc, lvs, pex, rebuilt and faults pass, spec open on the pending list |
| exit code | 0 |
| wall time | 184 s |
