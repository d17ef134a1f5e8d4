# CI with the self-cascode bias

Command: `env -i PATH=$PATH HOME=$(mktemp -d) CI=true PDK_ROOT=/opt/pdk taskset -c 0,1 bash .ci/run`, in a fresh clone of commit 54573b0 and again of commit 6e6b460, each with the shared lock beside it. Cores 0 and 1 of an 8-core machine carried the run, and other work shared the other cores during it (a start-up fault run on two more cores for its first minutes).

## Commit 54573b0

| Step | Result |
| --- | --- |
| `make test` | 877 passed, 13 expected failures (each a listed miss with its reason), 896 s |
| `make check-char` | 0 values differ from the committed tables |
| `make build`, `make check-structure` and `make check-latch`, both kits | structure PASS on both, latch PASS on both (largest difference -5.4% of r_eff - 1 on sky130A) |
| `signoff run signoff/comparator_sg13g2.toml` | SIGNOFF OPEN: lock, rebuilt, lef, drc, lvs and pex (7 cells each) pass, spec 22 of 24 items in 1241 s with delay and area open on the pending list, faults 5 of 5 caught in 676 s |
| `signoff run signoff/comparator_sky130.toml` | lock, rebuilt, lef, drc, lvs and pex (4 cells each) pass; the spec and faults groups were still running when this record was written |
| exit code | not known when this record was written |
| wall time | over 62 minutes, the run still in the sky130A sign-off |

The run does not keep the 60-minute bound. The tests take 15 minutes, against 10 on 65f6572, and the ihp-sg13g2 sign-off 33 minutes, because the start-up bench now reads the reference after four events at every corner and the dead_start fault rebuilds and extracts the ihp-sg13g2 comparator and runs its clean copy. The CI budget of the design review (row R17) is therefore missed.

On ihp-sg13g2 after extraction the offset sigma is at most 1.70 mV (ss_cold, 0.8 V) against 3 mV, the sample hysteresis lies between 12.2 mV (ff_hot) and 26 mV (tt), the supply at most 17.94 uA (ff_hot), the reference reads 100% after every ramp and the dip and settles between 0.368 uA and 0.430 uA, and the delay is 87.3 ns to 198.7 ns (ss_hot) against 100 ns.

## Commit 6e6b460

The project's CI ran commit cf93529 in 2534 s and failed on the sky130A fault missing_dummy, whose expected message still named the row height of cmp_pair_n before the tail cascode MTC (y 12.200 um, now 14.960 um). Commit 6e6b460 corrects that message and changes nothing else. Its clean-clone run was made on cores 0 and 1 while six more ngspice jobs loaded the other six cores for its whole length, so its times are longer than on an idle machine.

| Step | Result |
| --- | --- |
| `make test` | 877 passed, 13 expected failures (each a listed miss with its reason), 758 s |
| `make check-char` | 0 values differ from the committed tables |
| `make build`, `make check-structure` and `make check-latch`, both kits | structure PASS and latch PASS on both kits |
| `signoff run signoff/comparator_sg13g2.toml` | SIGNOFF OPEN: lock, rebuilt, lef, drc, lvs and pex pass, spec 22 of 24 items in 1284 s with delay and area open on the pending list, faults 5 of 5 caught in 755 s |
| `signoff run signoff/comparator_sky130.toml` | SIGNOFF OPEN: lock, rebuilt, lef, drc, lvs and pex pass, spec 22 of 45 items in 1408 s with every failed item on the pending list, faults 3 of 3 caught in 199 s |
| exit code | 0 |
| wall time | 4637 s |

The run ends green. Under this load it took 77 minutes, over the 60-minute bound, and the project's CI took 42 minutes for commit cf93529, whose stages are the same.
