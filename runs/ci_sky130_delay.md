# CI with the sky130A delay bench

Command: `env -i PATH=$PATH HOME=$(mktemp -d) CI=true PDK_ROOT=/opt/pdk taskset -c 0,1 bash .ci/run`, in a fresh clone of commit 952412c with the shared lock beside it. Cores 0 and 1 of an 8-core machine carried the run, and no other simulation ran during it.

| Step | Result |
| --- | --- |
| `make test` | 1010 passed, 16 expected failures (each a listed miss with its reason), 800 s |
| `make check-char` | 0 values differ from the committed tables, the sg13_lv_nmos capacitance table among them |
| `make build`, `make check-structure` and `make check-latch`, both kits | structure PASS and latch PASS on both kits (largest difference -6.1% of r_eff - 1 on ihp-sg13g2 and -3.5% on sky130A) |
| `signoff run signoff/comparator_sg13g2.toml` | SIGNOFF OPEN: lock, rebuilt, lef, drc, lvs and pex pass, spec 22 of 24 items in 1144 s with delay and area open on the pending list, faults 5 of 5 caught in 700 s |
| `signoff run signoff/comparator_sky130.toml` | SIGNOFF OPEN: lock, rebuilt, lef, drc, lvs and pex pass, spec 22 of 46 items in 1304 s with every failed item on the pending list, the delay row among them, faults 3 of 3 caught in 146 s |
| exit code | 0 |
| wall time | 4340 s |

The run ends green and takes 72 minutes on this machine, over the 60-minute bound of the design review (row R17). The tests take 13 minutes and the two spec groups 41 minutes together. The project's CI took 42 minutes for commit cf93529, which had every stage of this run but the sky130A delay bench and the budget and capacitance tests, so this machine ran the run about 1.7 times as long as the project's CI ran the shorter one. The sky130A delay bench was not timed apart from the rest of its spec group.
