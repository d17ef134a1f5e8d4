# Latch-alone bench against the model

The latch-alone bench (benches/latch.sp) ran on the extracted cmp_latch of both kits at the five corners of the specification and at total currents of 2, 4 and 8 uA, and the hand model solved the same stage from the committed output curves.

Command: `make check-latch KIT=ihp-sg13g2` and `make check-latch KIT=sky130`, inside the CI run of commit a128293 (`env -i PATH=$PATH HOME=$(mktemp -d) CI=true PDK_ROOT=/opt/pdk taskset -c 0,1 bash .ci/run` in a fresh clone), which runs `signoff sim CONFIG latch --corner CORNER --samples 0` on the layout just built. Each cell gives the bench's r_eff up and down, the model's r_eff, and in brackets the larger difference of the model from the two bench figures as a share of the bench's r_eff - 1. The check holds that share within 10%.

## ihp-sg13g2

| Corner | 2 uA | 4 uA | 8 uA |
| --- | --- | --- | --- |
| tt | 1.3713 / 1.3713 / 1.3671 (-1.1%) | 1.3749 / 1.3750 / 1.3717 (-0.9%) | 1.3721 / 1.3723 / 1.3688 (-0.9%) |
| ss_cold | 1.4003 / 1.4003 / 1.3966 (-0.9%) | 1.4062 / 1.4060 / 1.4028 (-0.8%) | 1.4105 / 1.4105 / 1.4084 (-0.5%) |
| ss_hot | 1.2794 / 1.2794 / 1.2737 (-2.1%) | 1.2911 / 1.2912 / 1.2887 (-0.9%) | 1.2898 / 1.2899 / 1.2874 (-0.9%) |
| ff_cold | 1.3914 / 1.3912 / 1.3873 (-1.0%) | 1.3947 / 1.3949 / 1.3923 (-0.7%) | 1.3954 / 1.3956 / 1.3938 (-0.4%) |
| ff_hot | 1.0828 / 1.0828 / 1.0774 (-6.5%) | 1.1333 / 1.1333 / 1.1309 (-1.8%) | 1.1618 / 1.1619 / 1.1601 (-1.1%) |

## sky130A

| Corner | 2 uA | 4 uA | 8 uA |
| --- | --- | --- | --- |
| tt | 1.2366 / 1.2367 / 1.2242 (-5.3%) | 1.2356 / 1.2357 / 1.2273 (-3.5%) | 1.2353 / 1.2351 / 1.2297 (-2.4%) |
| ss_cold | 1.2379 / 1.2380 / 1.2257 (-5.2%) | 1.2371 / 1.2372 / 1.2286 (-3.6%) | 1.2368 / 1.2369 / 1.2310 (-2.5%) |
| ss_hot | 1.2325 / 1.2326 / 1.2193 (-5.7%) | 1.2315 / 1.2316 / 1.2222 (-4.0%) | 1.2306 / 1.2309 / 1.2245 (-2.8%) |
| ff_cold | 1.2367 / 1.2369 / 1.2260 (-4.6%) | 1.2361 / 1.2362 / 1.2288 (-3.1%) | 1.2360 / 1.2361 / 1.2311 (-2.1%) |
| ff_hot | 1.2295 / 1.2296 / 1.2180 (-5.0%) | 1.2289 / 1.2289 / 1.2212 (-3.4%) | 1.2283 / 1.2284 / 1.2231 (-2.3%) |
Both kits pass at every point. The largest difference is 6.5% at ihp-sg13g2 ff_hot and 2 uA, where r_eff - 1 is smallest. The model reads slightly low everywhere, which is the direction of the bench's lag: the share ramps by 1 per 2 ms, and OP and ON cross shortly after the fold.

## Ramp against DC

The DC form of the latch-alone sweep runs on ihp-sg13g2, where the sign-off settings do not make it jump between branches. At tt and 4 uA the DC sweep of the schematic (`python3 tests/cases/latch_responses.py`, the drawn stage's sizes) gives r_eff 1.373, against 1.3749 from the ramp on the extracted stage above, 0.5% of r_eff - 1 apart.

## Hand calculation at tt

A weak-inversion law with the saturation and Early terms, I = W J(VGS) (1 - exp(-VDS / U_T)) / (1 - exp(-0.6 V / U_T)) (1 + (VDS - 0.6 V) / V_A), with J(VGS) the current density and V_A = (gm/gds) / (gm/ID) read from the sg13_lv_nmos sweep table at L = 4 um and VDS = 0.6 V, was put through the same fold for the ihp-sg13g2 stage. The test test_latch_bench_against_the_model_and_a_hand_calculation runs the bench on the schematic at tt 27 C and holds this hand figure within a fifth of its r_eff - 1.

| Total current | Bench r_eff (schematic, up) | Hand r_eff | Hand against bench, share of r_eff - 1 |
| --- | --- | --- | --- |
| 2 uA | 1.3698 | 1.3901 | +5.4% |
| 4 uA | 1.3738 | 1.4027 | +7.7% |
| 8 uA | 1.3715 | 1.4116 | +10.8% |

The hand law reads high because it takes the drain dependence from one VDS and misses the output conductance of the sg13_lv_nmos model in weak inversion at low VDS (see Device characterisation, section Checks).

## Responses compared

`python3 tests/cases/latch_responses.py` (4 uA, DC sweep of the stage alone on ihp-sg13g2 and the model from curves of each stage's finger size, made by `dibso char --curves` into build/latch_responses) gave bench / model r_eff:

| Decision stage | tt | ss_cold | ss_hot | ff_cold | ff_hot |
| --- | --- | --- | --- | --- | --- |
| first cut, 4 x 2/2 against 4 x 2.5/2 um | 1.171 / 1.171 | 1.235 / 1.235 | 1.099 / 1.098 | 1.185 / 1.185 | 1.000 / 0.994 |
| NMOS, larger ratio, 4 x 1/2 against 6 x 1/2 um | 1.331 / 1.332 | 1.360 / 1.360 | 1.251 / 1.249 | 1.353 / 1.354 | 1.071 / 1.069 |
| NMOS, larger ratio at higher density (drawn), 4 x 0.5/4 against 6 x 0.5/4 um | 1.373 / 1.372 | 1.403 / 1.403 | 1.289 / 1.289 | 1.391 / 1.392 | 1.130 / 1.131 |
| PMOS, the other polarity, 4 x 0.5/2 against 6 x 0.5/2 um | 1.464 / 1.464 | 1.474 / 1.475 | 1.446 / 1.444 | 1.465 / 1.465 | 1.379 / 1.378 |
