import argparse
import math
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(Path(__file__).resolve().parent))

from bringup import SHORT, dc_figures  # noqa: E402
from dibso.kits import kit_named  # noqa: E402
from dibso.model import predict_point, window_margin_mv  # noqa: E402
from dibso.pelgrom import sigma  # noqa: E402
from dibso.spec import read_specification  # noqa: E402
from dibso.units import read_sizing  # noqa: E402

COMMON_MODES_V = (0.4, 0.5, 0.6, 0.7, 0.8)
COMPARED_V = (0.4, 0.6, 0.8)


def trip_figures(log):
    """Hysteresis and offset at each common mode, in the order the trip bench prints them."""
    text = log.read_text()
    hysteresis = [float(value) for value in re.findall(r"^hyst_mv = (\S+)$", text, re.M)]
    offset = [float(value) for value in re.findall(r"^offset_mv = (\S+)$", text, re.M)]
    if len(hysteresis) != len(COMMON_MODES_V) or len(offset) != len(COMMON_MODES_V):
        raise SystemExit(f"{log}: expected {len(COMMON_MODES_V)} hysteresis and offset figures")
    return dict(zip(COMMON_MODES_V, hysteresis)), dict(zip(COMMON_MODES_V, offset))


def main(argv=None):
    parser = argparse.ArgumentParser(description="the hand model against the trip bench of a sign-off run")
    parser.add_argument("--kit", required=True, choices=sorted(SHORT))
    parser.add_argument("--run", type=Path, required=True, help="folder of a signoff run or sim, holding spec/trip")
    parser.add_argument("--corner", action="append", help="corners to compare, tt, ss_cold and ff_hot by default")
    parser.add_argument("--work", type=Path, default=ROOT / "build" / "prediction")
    arguments = parser.parse_args(argv)

    kit = kit_named(arguments.kit)
    sizing = read_sizing(ROOT / "designs" / "comparator" / f"{SHORT[kit.name]}.json")
    specification = read_specification(ROOT / "specs" / "supply_monitor.toml")
    window, count = specification.limits["hysteresis"], specification.targets.hysteresis_sigma_count
    print(f"| Corner | Common mode | Tails (NMOS, PMOS) | Hand V_H | Bench V_H | Difference | Hand sigma(V_H) | "
          f"Monte Carlo sigma(V_H) | Hand offset sigma | Monte Carlo offset sigma | Hand V_H -+ {count:g} sigma |")
    print("| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |")
    for corner in arguments.corner or ["tt", "ss_cold", "ff_hot"]:
        # tails with OUT high
        tails = dc_figures(kit.name, corner, arguments.work / SHORT[kit.name] / corner, sweeps=False)
        nmos_ua, pmos_ua = tails["tail_n_high_a"] * 1e6, tails["tail_p_high_a"] * 1e6
        nominal, _ = trip_figures(arguments.run / "spec" / "trip" / corner / "run.log")
        samples = sorted((arguments.run / "spec" / "trip").glob(f"{corner}_sample_*"))
        drawn = [trip_figures(folder / "run.log") for folder in samples]
        for common_mode in COMPARED_V:
            point = predict_point(kit, sizing, corner, common_mode, nmos_ua, pmos_ua)
            hand = point.hysteresis.hysteresis_mv
            bench = nominal[common_mode]
            spread = offset = "no samples"
            if len(drawn) >= 2:
                spread = f"{sigma([hysteresis[common_mode] for hysteresis, _ in drawn]):.2f} mV"
                offset = f"{sigma([offsets[common_mode] for _, offsets in drawn]):.2f} mV"
            difference = (hand - bench) / bench if bench else math.inf
            band = count * point.hysteresis_sigma_mv
            inside = "inside" if window_margin_mv(hand, point.hysteresis_sigma_mv, window, count) >= 0 else "OUTSIDE"
            print(f"| {corner} | {common_mode:.1f} V | {nmos_ua:.2f}, {pmos_ua:.2f} uA | {hand:.1f} mV | {bench:.1f} mV | "
                  f"{100 * difference:+.0f}% | {point.hysteresis_sigma_mv:.2f} mV | {spread} | "
                  f"{point.offset_sigma_mv:.2f} mV | {offset} | {hand - band:.1f} to {hand + band:.1f} mV, {inside} |")
    return 0


if __name__ == "__main__":
    sys.exit(main())
