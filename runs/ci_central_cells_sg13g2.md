# CI run, central cells on ihp-sg13g2

Command: `env HOME=$(mktemp -d) CI=true taskset -c 0,1 bash .ci/run`, in a fresh clone of commit 0f4ca4e with the shared lock beside it.

| Step | Result |
| --- | --- |
| `make test` | 81 passed |
| `make build KIT=ihp-sg13g2` | three netlists and three GDS files |
| `signoff run signoff/comparator_sg13g2.toml` | SIGNOFF OPEN: lock, drc, lvs, pex and rebuilt pass, spec open on the pending list |
| exit code | 0 |
| wall time | 40 s |

| Cell | Area (um2) | Wiring capacitance (fF) |
| --- | --- | --- |
| cmp_pair_n | 601.13 | 60.55 |
| cmp_pair_p | 481.04 | 50.51 |
| cmp_latch | 529.20 | 58.41 |

The areas and capacitances are the figures of the same `signoff run` (drc, lvs and pex with parasitics = "c").
