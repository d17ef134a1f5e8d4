# CI run, structure check on ihp-sg13g2

Command: `env HOME=$(mktemp -d) CI=true taskset -c 0,1 bash .ci/run`, in a fresh clone of commit 53bff01 with the shared lock beside it.

| Step | Result |
| --- | --- |
| `make test` | 110 passed |
| `make build KIT=ihp-sg13g2` | three netlists and three GDS files |
| `make check-structure KIT=ihp-sg13g2` | structure PASS, every centroid offset 0.000 um |
| `signoff run signoff/comparator_sg13g2.toml` | SIGNOFF OPEN: lock, drc, lvs, pex, rebuilt and faults pass (missing_dummy and missing_guard_ring caught), spec open on the pending list |
| exit code | 0 |
| wall time | 62 s |
