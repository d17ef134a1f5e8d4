# CI run, central cells on both kits

Command: `env HOME=$(mktemp -d) CI=true taskset -c 0,1 bash .ci/run`, in a fresh clone of commit 00a66ed with the shared lock beside it.

| Step | Result |
| --- | --- |
| `make test` | 184 passed |
| `make build` and `make check-structure`, both kits | structure PASS on both |
| `signoff run signoff/comparator_sg13g2.toml` | SIGNOFF OPEN: lock, drc, lvs, pex, rebuilt and faults pass, spec open on the pending list |
| `signoff run signoff/comparator_sky130.toml` | SIGNOFF OPEN: lock, drc (KLayout deck and Magic), lvs, pex, rebuilt and faults pass, spec open on the pending list |
| exit code | 0 |
| wall time | 115 s |
