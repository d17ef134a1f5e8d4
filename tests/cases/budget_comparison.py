import argparse
import math
import re
import sys
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

from dibso.budget import (OUTPUT_STATES, comparator_delay_ns, reference_current_ua,  # noqa: E402
                          supply_branches_ua, tail_currents_ua)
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
# a branch budgeted at zero may carry this much on the bench, in uA
ABSOLUTE_BAND = 0.05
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

    def difference(self) -> str:
        return f"{self.difference_percent:+.1f} %"


class AbsoluteRow(Row):
    """A branch budgeted at zero, compared by its difference in the row's unit against ABSOLUTE_BAND."""

    @property
    def flagged(self) -> bool:
        return abs(self.hand - self.bench) > ABSOLUTE_BAND

    def difference(self) -> str:
        return f"{self.hand - self.bench:+.3g} {self.unit}"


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


def slower_edge(bench, kit_name, common_mode_v):
    """Name of the slower bench edge at a common mode, rise or fall."""
    label = _label(common_mode_v)
    rise = _figure(bench, kit_name, DELAY_CORNER, f"delay_rise_{label}_ns")
    fall = _figure(bench, kit_name, DELAY_CORNER, f"delay_fall_{label}_ns")
    return "fall" if fall > rise else "rise"


def slowest_ns(bench, kit_name, common_mode_v):
    edge = slower_edge(bench, kit_name, common_mode_v)
    return _figure(bench, kit_name, DELAY_CORNER, f"delay_{edge}_{_label(common_mode_v)}_ns")


def crossing_ns(bench, kit_name, common_mode_v):
    """Time from the step to the crossing of OP and ON, on the slower edge."""
    edge = slower_edge(bench, kit_name, common_mode_v)
    label = _label(common_mode_v)
    crossing = _figure(bench, kit_name, DELAY_CORNER, f"crossing_{edge}_{label}_ns")
    if crossing >= _figure(bench, kit_name, DELAY_CORNER, f"delay_{edge}_{label}_ns"):
        raise ComparisonError(f"the {kit_name} {DELAY_CORNER} printout has OP and ON cross at or after OUT "
                              f"on the {edge} edge at {common_mode_v:.1f} V")
    return crossing


def hand_figures(kit_name, sizing_path=None):
    kit = kit_named(kit_name)
    sizing = read_sizing(sizing_path or ROOT / DEFAULT_SIZING[kit_name])
    conditions = read_specification(ROOT / "specs" / "supply_monitor.toml").conditions
    references = {corner: reference_current_ua(kit, sizing, corner) for corner in REFERENCE_CORNERS}
    tails = tail_currents_ua(sizing, references[CURRENT_CORNER])
    branches = {state: supply_branches_ua(kit, sizing, CURRENT_CORNER, output=state) for state in OUTPUT_STATES}
    delays = {common_mode: comparator_delay_ns(kit, sizing, DELAY_CORNER, common_mode, conditions.overdrive_mv,
                                               conditions.load_ff)
              for common_mode in COMMON_MODES_V}
    return {"references_ua": references, "tails": tails, "branches_ua": branches,
            "supply_ua": {state: sum(values.values()) for state, values in branches.items()}, "delays": delays}


# branches that the bring-up reads, by the name of the budget and of the printout
BRANCHES = (("buffer amplifier (MB1)", "buffer_tail"), ("buffer gain stage (MB6)", "gain_stage"),
            ("start-up (MS1)", "startup_sense"))


def comparison_rows(kit_name, hand, bench):
    rows = []
    for corner in REFERENCE_CORNERS:
        if corner == "tt" and (kit_name, corner) not in bench:
            continue
        rows.append(Row("reference current", corner, "uA", hand["references_ua"][corner],
                        _figure(bench, kit_name, corner, "reference_high_ua")))

    # currents at 0.6 V common mode, INP 50 mV above or below INN
    for figure, hand_ua, name in (("NMOS tail", hand["tails"].nmos_ua, "tail_n_high_ua"),
                                  ("PMOS tail", hand["tails"].pmos_ua, "tail_p_high_ua")):
        rows.append(Row(figure, CURRENT_CORNER, "uA", hand_ua, _figure(bench, kit_name, CURRENT_CORNER, name)))
    for state in ("high", "low"):
        rows.append(Row(f"supply, OUT {state}", CURRENT_CORNER, "uA", hand["supply_ua"][state],
                        _figure(bench, kit_name, CURRENT_CORNER, f"supply_{state}_ua")))
        for branch, name in BRANCHES:
            bench_ua = _figure(bench, kit_name, CURRENT_CORNER, f"{name}_{state}_ua")
            # a branch that carries nearly nothing in one state is compared in microamperes
            if hand["branches_ua"][state][branch] == 0:
                rows.append(AbsoluteRow(f"{branch}, OUT {state}", CURRENT_CORNER, "uA", 0.0, bench_ua))
                continue
            rows.append(Row(f"{branch}, OUT {state}", CURRENT_CORNER, "uA", hand["branches_ua"][state][branch],
                            bench_ua))

    for common_mode in COMMON_MODES_V:
        delay = hand["delays"][common_mode]
        rows.append(Row(f"delay at {common_mode:.1f} V, slowest edge", DELAY_CORNER, "ns",
                        delay.total_ns, slowest_ns(bench, kit_name, common_mode)))
        crossing = crossing_ns(bench, kit_name, common_mode)
        rows.append(Row(f"delay at {common_mode:.1f} V, to the crossing of OP and ON", DELAY_CORNER, "ns",
                        delay.slew_ns, crossing))
        rows.append(Row(f"delay at {common_mode:.1f} V, crossing to OUT", DELAY_CORNER, "ns",
                        delay.after_crossing_ns, slowest_ns(bench, kit_name, common_mode) - crossing))
    return rows


def comparison_table(rows):
    lines = [f"| Figure | Corner | Hand | Bench | Difference | Beyond {FLAGGED_PERCENT:g} % |",
             "| --- | --- | --- | --- | --- | --- |"]
    for row in rows:
        lines.append(f"| {row.figure} | {row.corner} | {row.hand:.4g} {row.unit} | {row.bench:.4g} {row.unit} | "
                     f"{row.difference()} | {'yes' if row.flagged else ''} |")
    return lines


def delay_table(kit_name, hand, bench):
    lines = ["| Common mode | Node capacitance | Slew | Regeneration | Buffer rise | Buffer fall | Hand total | "
             "Bench crossing rise | Bench crossing fall | Bench rise | Bench fall |",
             "| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |"]
    for common_mode in COMMON_MODES_V:
        delay, label = hand["delays"][common_mode], _label(common_mode)
        bench_ns = {name: _figure(bench, kit_name, DELAY_CORNER, f"{name}_{label}_ns")
                    for name in ("crossing_rise", "crossing_fall", "delay_rise", "delay_fall")}
        lines.append(f"| {common_mode:.1f} V | {delay.node_capacitance_ff:.0f} fF | {delay.slew_ns:.1f} ns | "
                     f"{delay.regeneration_ns:.1f} ns | {delay.buffer_rise_ns:.1f} ns | {delay.buffer_fall_ns:.1f} ns | "
                     f"{delay.total_ns:.1f} ns | {bench_ns['crossing_rise']:.1f} ns | {bench_ns['crossing_fall']:.1f} ns | "
                     f"{bench_ns['delay_rise']:.1f} ns | {bench_ns['delay_fall']:.1f} ns |")
    return lines


def node_table(hand):
    """Capacitances on OP where the decision nodes cross, by device, at each common mode."""
    delays = hand["delays"]
    terms = list(next(iter(delays.values())).node_terms_ff)
    lines = ["| Device | " + " | ".join(f"{common_mode:.1f} V" for common_mode in delays) + " |",
             "| --- |" + " --- |" * len(delays)]
    for term in terms:
        lines.append(f"| {term} | " + " | ".join(f"{delay.node_terms_ff[term]:.1f} fF" for delay in delays.values())
                     + " |")
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(description="the budgets of dibso.budget against schematic bring-up printouts")
    parser.add_argument("printouts", nargs="+", type=Path,
                        help="saved output of tests/cases/bringup.py, one kit and corner in each")
    parser.add_argument("--sizing", type=Path, help="sizing of the printouts, which must be of one kit "
                                                    "(the committed sizing by default)")
    arguments = parser.parse_args(argv)
    try:
        bench = read_printouts(arguments.printouts)
        kits = [kit_name for kit_name in KITS if any(key[0] == kit_name for key in bench)]
        if arguments.sizing and len(kits) > 1:
            raise ComparisonError(f"--sizing names one sizing, but the printouts are of {' and '.join(kits)}")
        output = []
        for kit_name in kits:
            hand = hand_figures(kit_name, arguments.sizing)
            output += [f"## {kit_name}", "", *comparison_table(comparison_rows(kit_name, hand, bench)), "",
                       f"Delay at {DELAY_CORNER}:", "", *delay_table(kit_name, hand, bench), "",
                       f"Capacitance on OP where OP and ON cross at {DELAY_CORNER}:", "", *node_table(hand), ""]
    except (ComparisonError, DataError) as error:
        print(f"budget_comparison: {error}", file=sys.stderr)
        return 1
    print("\n".join(output), end="")
    return 0


if __name__ == "__main__":
    sys.exit(main())
