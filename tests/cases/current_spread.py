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
COMMON_MODES = ("0v4", "0v6", "0v8")
# the reference is read at the middle common mode, where the line is read too
LINE_COMMON_MODE = "0v6"
LINE_SUPPLIES = ("low", "high")
CURRENTS = ("reference", "tail_n", "tail_p")
FIGURES = (*(f"{name}_{mode}_ua" for mode in COMMON_MODES for name in CURRENTS),
           *(f"reference_{LINE_COMMON_MODE}_supply_{supply}_ua" for supply in LINE_SUPPLIES))
# the hand reference must lie this close to the bench at every corner
REFERENCE_BAND = 0.10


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


def bench_figures(bench, kit_name):
    """The figures of every corner of the kit, each above zero."""
    figures = {}
    for corner in corner_names(kit_name):
        if (kit_name, corner) not in bench:
            raise ComparisonError(f"no bias printout for {kit_name} {corner}")
        values, path = bench[(kit_name, corner)]
        for name in FIGURES:
            if name not in values:
                raise ComparisonError(f"{path}: lacks {name}")
            if values[name] <= 0:
                raise ComparisonError(f"{path}: {name} = {values[name]:g}, not above zero")
        figures[corner] = {name: values[name] for name in FIGURES}
    return figures


def hand_currents(kit_name):
    """Reference of MP1 and the tails mirrored from it by W/L, at every corner of the kit."""
    kit = kit_named(kit_name)
    sizing = read_sizing(ROOT / DEFAULT_SIZING[kit_name])
    currents = {}
    for corner in corner_names(kit_name):
        reference = reference_current_ua(kit, sizing, corner)
        tails = tail_currents_ua(sizing, reference)
        currents[corner] = {"reference": reference, "tail_n": tails.nmos_ua, "tail_p": tails.pmos_ua}
    return currents


def spread(currents):
    """Each figure at the fast corner over the same figure at the slow corner."""
    return {name: currents[FAST_CORNER][name] / currents[SLOW_CORNER][name] for name in currents[SLOW_CORNER]}


def error(hand, bench):
    return (hand - bench) / bench


def reference_table(bench, hand):
    lines = ["| Corner | Bench | Hand | Error | At 0.9 VDD | At 1.1 VDD | Line change |",
             "| --- | --- | --- | --- | --- | --- | --- |"]
    for corner, figures in bench.items():
        nominal = figures[f"reference_{LINE_COMMON_MODE}_ua"]
        low, high = (figures[f"reference_{LINE_COMMON_MODE}_supply_{supply}_ua"] for supply in LINE_SUPPLIES)
        lines.append(f"| {corner} | {nominal:.4f} uA | {hand[corner]['reference']:.4f} uA | "
                     f"{100 * error(hand[corner]['reference'], nominal):+.1f} % | {low:.4f} uA | {high:.4f} uA | "
                     f"{100 * line_change(figures):.2f} % |")
    fast = spread(bench)[f"reference_{LINE_COMMON_MODE}_ua"]
    lines.append(f"| spread {SLOW_CORNER} to {FAST_CORNER} | {fast:.3f} | "
                 f"{spread(hand)['reference']:.3f} | | | | |")
    return lines


def line_change(figures):
    """Greatest move of the reference from its nominal value at 0.9 or 1.1 VDD, over the nominal value."""
    nominal = figures[f"reference_{LINE_COMMON_MODE}_ua"]
    return max(abs(figures[f"reference_{LINE_COMMON_MODE}_supply_{supply}_ua"] - nominal) / nominal
               for supply in LINE_SUPPLIES)


def tail_table(bench, hand, name):
    lines = ["| Corner | " + " | ".join(f"{mode.replace('v', '.')} V" for mode in COMMON_MODES) + " | Hand |",
             "| --- | " + " | ".join("---" for _ in COMMON_MODES) + " | --- |"]
    for corner, figures in bench.items():
        lines.append(f"| {corner} | " + " | ".join(f"{figures[f'{name}_{mode}_ua']:.3f} uA" for mode in COMMON_MODES)
                     + f" | {hand[corner][name]:.3f} uA |")
    ratios = spread(bench)
    lines.append(f"| spread {SLOW_CORNER} to {FAST_CORNER} | "
                 + " | ".join(f"{ratios[f'{name}_{mode}_ua']:.3f}" for mode in COMMON_MODES)
                 + f" | {spread(hand)[name]:.3f} |")
    return lines


def misses(bench, hand):
    """Corners where the hand reference lies outside the band around the bench."""
    return [corner for corner, figures in bench.items()
            if abs(error(hand[corner]["reference"], figures[f"reference_{LINE_COMMON_MODE}_ua"])) > REFERENCE_BAND]


def main(argv=None):
    parser = argparse.ArgumentParser(description="reference and tail currents at every corner, their spread and line")
    parser.add_argument("printouts", nargs="+", type=Path,
                        help="saved output of tests/cases/bias_points.py, one kit and corner in each")
    arguments = parser.parse_args(argv)
    try:
        bench = read_bench(arguments.printouts)
        output = []
        for kit_name in KITS:
            if not any(key[0] == kit_name for key in bench):
                continue
            figures, hand = bench_figures(bench, kit_name), hand_currents(kit_name)
            output += [f"## {kit_name}", "", "Reference current of MP1:", "", *reference_table(figures, hand), "",
                       "NMOS tail:", "", *tail_table(figures, hand, "tail_n"), "",
                       "PMOS tail:", "", *tail_table(figures, hand, "tail_p"), "",
                       f"Hand reference beyond {100 * REFERENCE_BAND:.0f} % of the bench: "
                       f"{', '.join(misses(figures, hand)) or 'none'}.", ""]
    except (ComparisonError, DataError) as problem:
        print(f"current_spread: {problem}", file=sys.stderr)
        return 1
    print("\n".join(output), end="")
    return 0


if __name__ == "__main__":
    sys.exit(main())
