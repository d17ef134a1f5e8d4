import argparse
import sys
from pathlib import Path

CASES = Path(__file__).resolve().parent
sys.path.insert(0, str(CASES))

from budget_comparison import KITS, ROOT, ComparisonError, read_printout  # noqa: E402
from dibso.budget import reference_current_ua, tail_currents_ua  # noqa: E402
from dibso.char import corners, simulator  # noqa: E402
from dibso.cli import DEFAULT_SIZING  # noqa: E402
from dibso.kits import kit_named  # noqa: E402
from dibso.units import DataError, read_sizing  # noqa: E402

SLOW_CORNER = "ss_cold"
FAST_CORNER = "ff_hot"
# currents with OUT high, INP 50 mV above INN at 0.6 V
FIGURES = ("reference_high_ua", "tail_n_high_ua", "tail_p_high_ua")


def corner_names(kit_name):
    return [corner["name"] for corner in corners(simulator(kit_name))]


def read_bench(paths):
    """Figures and source file of each kit and corner."""
    bench = {}
    for path in paths:
        kit_name, corner, figures = read_printout(path)
        if (kit_name, corner) in bench:
            raise ComparisonError(f"{path}: a second printout for {kit_name} {corner}, "
                                  f"after {bench[(kit_name, corner)][1]}")
        bench[(kit_name, corner)] = figures, path
    return bench


def bench_currents(bench, kit_name):
    """Reference, NMOS tail and PMOS tail of the bench at every corner of the kit."""
    currents = {}
    for corner in corner_names(kit_name):
        if (kit_name, corner) not in bench:
            raise ComparisonError(f"no bring-up printout for {kit_name} {corner}")
        figures, path = bench[(kit_name, corner)]
        for name in FIGURES:
            if name not in figures:
                raise ComparisonError(f"{path}: lacks {name}")
            if figures[name] <= 0:
                raise ComparisonError(f"{path}: {name} = {figures[name]:g}, not above zero")
        currents[corner] = tuple(figures[name] for name in FIGURES)
    return currents


def hand_currents(kit_name):
    """Reference of MP1 and the tails mirrored from it by W/L, at every corner of the kit."""
    kit = kit_named(kit_name)
    sizing = read_sizing(ROOT / DEFAULT_SIZING[kit_name])
    currents = {}
    for corner in corner_names(kit_name):
        reference = reference_current_ua(kit, sizing, corner)
        tails = tail_currents_ua(sizing, reference)
        currents[corner] = reference, tails.nmos_ua, tails.pmos_ua
    return currents


def spread(currents):
    """Each current at the fast corner over the same current at the slow corner."""
    return tuple(fast / slow for fast, slow in zip(currents[FAST_CORNER], currents[SLOW_CORNER]))


def spread_table(bench, hand):
    lines = ["| Corner | Reference, bench | Reference, hand | NMOS tail, bench | NMOS tail, hand | "
             "PMOS tail, bench | PMOS tail, hand |",
             "| --- | --- | --- | --- | --- | --- | --- |"]
    for corner in bench:
        cells = [f"{figure:#.3g} uA" for pair in zip(bench[corner], hand[corner]) for figure in pair]
        lines.append(f"| {corner} | {' | '.join(cells)} |")
    ratios = [f"{ratio:.2f}" for pair in zip(spread(bench), spread(hand)) for ratio in pair]
    lines.append(f"| spread {SLOW_CORNER} to {FAST_CORNER} | {' | '.join(ratios)} |")
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(description="reference and tail currents at every corner and their spread")
    parser.add_argument("printouts", nargs="+", type=Path,
                        help="saved output of tests/cases/bringup.py, one kit and corner in each")
    arguments = parser.parse_args(argv)
    try:
        bench = read_bench(arguments.printouts)
        output = []
        for kit_name in KITS:
            if not any(key[0] == kit_name for key in bench):
                continue
            output += [f"## {kit_name}", "",
                       *spread_table(bench_currents(bench, kit_name), hand_currents(kit_name)), ""]
    except (ComparisonError, DataError) as error:
        print(f"current_spread: {error}", file=sys.stderr)
        return 1
    print("\n".join(output), end="")
    return 0


if __name__ == "__main__":
    sys.exit(main())
