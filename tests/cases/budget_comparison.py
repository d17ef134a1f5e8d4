import argparse
import math
import re
import sys
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

from dibso.budget import (comparator_delay_ns, reference_current_ua, supply_current_ua,  # noqa: E402
                          tail_currents_ua)
from dibso.char import corners, simulator  # noqa: E402
from dibso.cli import DEFAULT_SIZING  # noqa: E402
from dibso.kits import kit_named  # noqa: E402
from dibso.spec import read_specification  # noqa: E402
from dibso.units import DataError, read_sizing  # noqa: E402

KITS = ("ihp-sg13g2", "sky130")
CURRENT_CORNER = "ff_hot"
DELAY_CORNER = "ss_cold"
# the reference is also shown at tt when a bring-up printout for tt is given
REFERENCE_CORNERS = ("tt", CURRENT_CORNER, DELAY_CORNER)
COMMON_MODES_V = (0.4, 0.6, 0.8)
FLAGGED_PERCENT = 20.0
HEADER = re.compile(r"^# (\S+) (\S+)$")
FIGURE = re.compile(r"^(\w+) = (\S+)$")


class ComparisonError(RuntimeError):
    """A bring-up printout is missing, garbled or lacks a figure."""


@dataclass(frozen=True)
class Row:
    figure: str
    corner: str
    unit: str
    hand: float
    bench: float

    @property
    def difference_percent(self) -> float:
        return 100.0 * (self.hand - self.bench) / self.bench

    @property
    def flagged(self) -> bool:
        return abs(self.difference_percent) > FLAGGED_PERCENT


def _label(common_mode_v):
    return f"{common_mode_v:.1f}".replace(".", "v")


def read_printout(path):
    """Kit, corner and figures of one printout of tests/cases/bringup.py."""
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as error:
        raise ComparisonError(f"{path}: cannot read ({error.strerror})") from None
    header, figures = None, {}
    for number, line in enumerate(lines, 1):
        if not line.strip():
            continue
        match = HEADER.match(line.strip())
        if match and header is None and not figures:
            header = match[1], match[2]
            continue
        match = FIGURE.match(line.strip())
        if header is None or not match:
            raise ComparisonError(f"{path}: line {number} is not a bring-up figure: {line.strip()!r}")
        try:
            value = float(match[2])
        except ValueError:
            value = math.nan
        if not math.isfinite(value):
            raise ComparisonError(f"{path}: line {number} has no finite value: {line.strip()!r}")
        if match[1] in figures:
            raise ComparisonError(f"{path}: {match[1]} is given twice")
        figures[match[1]] = value
    if header is None:
        raise ComparisonError(f"{path}: no '# kit corner' line")
    kit_name, corner = header
    if kit_name not in KITS:
        raise ComparisonError(f"{path}: unknown kit {kit_name!r}; the kits are {', '.join(KITS)}")
    names = [entry["name"] for entry in corners(simulator(kit_name))]
    if corner not in names:
        raise ComparisonError(f"{path}: {kit_name} has no corner {corner!r}; the corners are {', '.join(names)}")
    return kit_name, corner, figures


def read_printouts(paths):
    bench = {}
    for path in paths:
        kit_name, corner, figures = read_printout(path)
        if (kit_name, corner) in bench:
            raise ComparisonError(f"{path}: a second printout for {kit_name} {corner}")
        bench[(kit_name, corner)] = figures
    return bench


def _figure(bench, kit_name, corner, name):
    if (kit_name, corner) not in bench:
        raise ComparisonError(f"no bring-up printout for {kit_name} {corner}")
    figures = bench[(kit_name, corner)]
    if name not in figures:
        raise ComparisonError(f"the {kit_name} {corner} printout lacks {name}")
    if figures[name] <= 0:
        raise ComparisonError(f"the {kit_name} {corner} printout has {name} = {figures[name]:g}, not above zero")
    return figures[name]


def slowest_ns(bench, kit_name, common_mode_v):
    label = _label(common_mode_v)
    return max(_figure(bench, kit_name, DELAY_CORNER, f"delay_rise_{label}_ns"),
               _figure(bench, kit_name, DELAY_CORNER, f"delay_fall_{label}_ns"))


def hand_figures(kit_name):
    kit = kit_named(kit_name)
    sizing = read_sizing(ROOT / DEFAULT_SIZING[kit_name])
    conditions = read_specification(ROOT / "specs" / "supply_monitor.toml").conditions
    references = {corner: reference_current_ua(kit, sizing, corner) for corner in REFERENCE_CORNERS}
    tails = tail_currents_ua(sizing, references[CURRENT_CORNER])
    delays = {common_mode: comparator_delay_ns(kit, sizing, DELAY_CORNER, common_mode, conditions.overdrive_mv,
                                               conditions.load_ff)
              for common_mode in COMMON_MODES_V}
    return {"references_ua": references, "tails": tails, "supply_ua": supply_current_ua(kit, sizing, CURRENT_CORNER),
            "delays": delays}


def comparison_rows(kit_name, hand, bench):
    rows = []
    for corner in REFERENCE_CORNERS:
        if corner == "tt" and (kit_name, corner) not in bench:
            continue
        rows.append(Row("reference current", corner, "uA", hand["references_ua"][corner],
                        _figure(bench, kit_name, corner, "reference_high_ua")))

    # currents with OUT high at 0.6 V common mode
    for figure, hand_ua, name in (("NMOS tail", hand["tails"].nmos_ua, "tail_n_high_ua"),
                                  ("PMOS tail", hand["tails"].pmos_ua, "tail_p_high_ua"),
                                  ("supply, OUT high", hand["supply_ua"], "supply_high_ua"),
                                  ("supply, OUT low", hand["supply_ua"], "supply_low_ua")):
        rows.append(Row(figure, CURRENT_CORNER, "uA", hand_ua, _figure(bench, kit_name, CURRENT_CORNER, name)))

    for common_mode in COMMON_MODES_V:
        rows.append(Row(f"delay at {common_mode:.1f} V, slowest edge", DELAY_CORNER, "ns",
                        hand["delays"][common_mode].total_ns, slowest_ns(bench, kit_name, common_mode)))
    return rows


def comparison_table(rows):
    lines = [f"| Figure | Corner | Hand | Bench | Difference | Beyond {FLAGGED_PERCENT:g} % |",
             "| --- | --- | --- | --- | --- | --- |"]
    for row in rows:
        lines.append(f"| {row.figure} | {row.corner} | {row.hand:.4g} {row.unit} | {row.bench:.4g} {row.unit} | "
                     f"{row.difference_percent:+.1f} % | {'yes' if row.flagged else ''} |")
    return lines


def delay_table(kit_name, hand, bench):
    lines = ["| Common mode | Node capacitance | Slew | Regeneration | Buffer | Hand total | Bench rise | Bench fall |",
             "| --- | --- | --- | --- | --- | --- | --- | --- |"]
    for common_mode in COMMON_MODES_V:
        delay, label = hand["delays"][common_mode], _label(common_mode)
        rise = _figure(bench, kit_name, DELAY_CORNER, f"delay_rise_{label}_ns")
        fall = _figure(bench, kit_name, DELAY_CORNER, f"delay_fall_{label}_ns")
        lines.append(f"| {common_mode:.1f} V | {delay.node_capacitance_ff:.0f} fF | {delay.slew_ns:.1f} ns | "
                     f"{delay.regeneration_ns:.1f} ns | {delay.buffer_ns:.1f} ns | {delay.total_ns:.1f} ns | "
                     f"{rise:.1f} ns | {fall:.1f} ns |")
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(description="the budgets of dibso.budget against schematic bring-up printouts")
    parser.add_argument("printouts", nargs="+", type=Path,
                        help="saved output of tests/cases/bringup.py, one kit and corner in each")
    arguments = parser.parse_args(argv)
    try:
        bench = read_printouts(arguments.printouts)
        kits = [kit_name for kit_name in KITS if any(key[0] == kit_name for key in bench)]
        output = []
        for kit_name in kits:
            hand = hand_figures(kit_name)
            output += [f"## {kit_name}", "", *comparison_table(comparison_rows(kit_name, hand, bench)), "",
                       f"Delay at {DELAY_CORNER}:", "", *delay_table(kit_name, hand, bench), ""]
    except (ComparisonError, DataError) as error:
        print(f"budget_comparison: {error}", file=sys.stderr)
        return 1
    print("\n".join(output), end="")
    return 0


if __name__ == "__main__":
    sys.exit(main())
