import argparse
import math
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(Path(__file__).resolve().parent))

from bringup import SHORT, BringupError, corners, model_lines, run_ngspice  # noqa: E402
from dibso.cli import DEFAULT_SIZING  # noqa: E402
from dibso.kits import kit_named  # noqa: E402
from dibso.units import read_sizing  # noqa: E402

DRAIN_V = 0.2
SWEEP_BELOW_V = 0.3
SWEEP_STEP_V = 0.0005


def gate_at(rows, current_a):
    """Gate voltage where a rising sweep of (gate, drain current) reaches current_a, interpolated in log current."""
    for (gate0, current0), (gate1, current1) in zip(rows, rows[1:]):
        if 0 < current0 < current_a <= current1:
            share = (math.log(current_a) - math.log(current0)) / (math.log(current1) - math.log(current0))
            return gate0 + share * (gate1 - gate0)
    raise BringupError(f"the sweep does not reach {current_a:.4g} A")


def gate_source_v(kit_name, corner, folder, size, current_a, source_v):
    """VGS of one finger of MN2 at its share of current_a, with its source at source_v and its body on ground."""
    kit = kit_named(kit_name)
    model = kit.nmos_model
    if kit_name == "ihp-sg13g2":
        device = f"XM1 d g s 0 {model} w={size.width_um:g}u l={size.length_um:g}u ng=1"
    else:
        device = f"XM1 d g s 0 {model} w={size.width_um:g} l={size.length_um:g} nf=1"
    deck = "\n".join(["* one finger of MN2", *model_lines(kit_name, corner), f".temp {corner['temp']}", device,
                      f"Vd d 0 {source_v + DRAIN_V:.5f}", f"Vs s 0 {source_v:.5f}", "Vg g 0 0", ".control",
                      f"dc Vg {source_v - SWEEP_BELOW_V:.5f} {source_v + kit.supply_v:.5f} {SWEEP_STEP_V}",
                      "wrdata sweep.txt -i(Vd)", ".endc", ".end"])
    run_ngspice(deck, folder, kit_name)
    rows = [[float(word) for word in line.split()] for line in (folder / "sweep.txt").read_text().splitlines()
            if line.strip()]
    return gate_at(rows, current_a / size.fingers) - source_v


def main(argv=None):
    parser = argparse.ArgumentParser(description="gate shift of MN2 with its source raised above its body")
    parser.add_argument("--kit", required=True, choices=sorted(SHORT))
    parser.add_argument("--corner", required=True, help="corner name of the limits file")
    parser.add_argument("--current-ua", type=float, required=True, help="current of MN2, all fingers")
    parser.add_argument("--source-mv", type=float, required=True, help="voltage of NR")
    parser.add_argument("--work", type=Path, default=ROOT / "build" / "body_shift")
    arguments = parser.parse_args(argv)
    known = corners(arguments.kit)
    if arguments.corner not in known:
        parser.error(f"{arguments.kit} has no corner {arguments.corner!r}; the corners are {', '.join(known)}")
    size = read_sizing(ROOT / DEFAULT_SIZING[arguments.kit]).cells["cmp_bias"].devices["MN2"]
    folder = arguments.work / SHORT[arguments.kit] / arguments.corner
    source_v = arguments.source_mv * 1e-3
    try:
        grounded, raised = (gate_source_v(arguments.kit, known[arguments.corner], folder / label, size,
                                          arguments.current_ua * 1e-6, source)
                            for label, source in (("grounded", 0.0), ("raised", source_v)))
    except BringupError as error:
        print(f"body_shift: {arguments.kit} {arguments.corner}: {error}", file=sys.stderr)
        return 1
    print(f"# {arguments.kit} {arguments.corner}")
    print(f"shift_mv = {(raised - grounded) * 1e3:.4g}")
    print(f"body_factor = {1 + (raised - grounded) / source_v:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
