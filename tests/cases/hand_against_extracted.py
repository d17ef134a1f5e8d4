import argparse
import math
import re
import sys
from dataclasses import dataclass
from pathlib import Path

CASES = Path(__file__).resolve().parent
sys.path.insert(0, str(CASES))

from budget_comparison import (CURRENT_CORNER, DELAY_CORNER, FLAGGED_PERCENT, ComparisonError, Row,  # noqa: E402
                               _figure, _label, hand_figures, read_printouts, slowest_ns)
from prediction import COMMON_MODES_V, ROOT, trip_figures  # noqa: E402
from dibso.cli import DEFAULT_SIZING  # noqa: E402
from dibso.kits import kit_named  # noqa: E402
from dibso.model import predict_point  # noqa: E402
from dibso.pelgrom import sigma  # noqa: E402
from dibso.units import DataError, read_sizing  # noqa: E402

KIT = "ihp-sg13g2"
TRIP_CORNERS = ("tt", "ss_cold")
TRIP_COMPARED_V = (0.4, 0.8)
DELAY_COMMON_MODES_V = (0.4, 0.6, 0.8)
SUPPLY_COMMON_MODES_V = (0.4, 0.6, 0.8)
SAMPLES = 40
SIGMA_PERCENT = 25.0
FIGURE = re.compile(r"^(\w+) = (\S+)$")
WORD = re.compile(r"^(\w+)")
WIRE = re.compile(r"^Cw\S*\s+(\S+)\s+(\S+)\s+(\S+)\s*$", re.I)
DECISION_NODES = ("op", "on")


@dataclass(frozen=True)
class BandedRow(Row):
    band_percent: float = FLAGGED_PERCENT

    @property
    def difference_percent(self) -> float:
        if self.bench == 0:
            return math.copysign(math.inf, self.hand)
        return 100.0 * (self.hand - self.bench) / self.bench

    @property
    def flagged(self) -> bool:
        return abs(self.difference_percent) > self.band_percent


def read_log(folder, counts, positive=False):
    """Figures of the run log in folder, each name given exactly counts[name] times."""
    folder = Path(folder)
    log = folder / "run.log"
    if not folder.is_dir():
        raise ComparisonError(f"{folder}: no such run folder")
    try:
        text = log.read_text()
    except OSError as error:
        raise ComparisonError(f"{log}: cannot read ({error.strerror})") from None
    # a line that begins with a figure name must parse whole
    figures = {name: [] for name in counts}
    for number, line in enumerate(text.split("\n"), 1):
        word = WORD.match(line)
        if not word or word[1] not in counts:
            continue
        match = FIGURE.match(line)
        try:
            value = float(match[2]) if match and match[1] == word[1] else math.nan
        except ValueError:
            value = math.nan
        if not math.isfinite(value):
            raise ComparisonError(f"{log}: line {number} is a garbled figure: {line.strip()!r}")
        if positive and value <= 0:
            raise ComparisonError(f"{log}: line {number} is not above zero: {line.strip()!r}")
        figures[word[1]].append(value)

    # figure counts
    for name, count in counts.items():
        if not figures[name]:
            raise ComparisonError(f"{log}: no {name} figure")
        if len(figures[name]) != count:
            raise ComparisonError(f"{log}: {len(figures[name])} {name} figures, expected {count}")
    return figures


def trip_log(folder):
    """Hysteresis and offset at each common mode of one trip run."""
    counts = {"hyst_mv": len(COMMON_MODES_V), "offset_mv": len(COMMON_MODES_V),
              **{f"offset_{_label(common_mode)}_mv": 1 for common_mode in DELAY_COMMON_MODES_V}}
    figures = read_log(folder, counts)
    try:
        hysteresis, offsets = trip_figures(Path(folder) / "run.log")
    except SystemExit as error:
        raise ComparisonError(str(error)) from None
    for common_mode in DELAY_COMMON_MODES_V:
        name = f"offset_{_label(common_mode)}_mv"
        if figures[name][0] != offsets[common_mode]:
            raise ComparisonError(f"{Path(folder) / 'run.log'}: {name} = {figures[name][0]:g} differs from "
                                  f"offset_mv = {offsets[common_mode]:g} at {common_mode:.1f} V")
    return hysteresis, offsets


def trip_bench(trip, corner):
    """Nominal hysteresis and the sample standard deviation of the offset over the samples, by common mode."""
    trip = Path(trip)
    if not trip.is_dir():
        raise ComparisonError(f"{trip}: no such run folder")
    hysteresis, _ = trip_log(trip / corner)
    samples = sorted(folder for folder in trip.glob(f"{corner}_sample_*")
                     if folder.is_dir() and folder.name.removeprefix(f"{corner}_sample_").isdigit())
    if len(samples) != SAMPLES:
        raise ComparisonError(f"{trip}: {len(samples)} {corner} samples, expected {SAMPLES}")
    offsets = [trip_log(folder)[1] for folder in samples]
    spread = {common_mode: sigma([drawn[common_mode] for drawn in offsets]) for common_mode in COMMON_MODES_V}
    return hysteresis, spread


def supply_bench(folder):
    """Greatest supply current with OUT low and with OUT high over the bench's common-mode levels.

    At each level the bench steps INP from below INN to above it, so OUT low comes first.
    """
    currents = read_log(folder, {"idd_ua": 2 * len(SUPPLY_COMMON_MODES_V)}, positive=True)["idd_ua"]
    return max(currents[0::2]), max(currents[1::2])


def delay_bench(folder):
    """Rising and falling delay at each common mode, named as in a bring-up printout."""
    delays = iter(read_log(folder, {"delay_ns": 2 * len(DELAY_COMMON_MODES_V)}, positive=True)["delay_ns"])
    figures = {}
    for common_mode in DELAY_COMMON_MODES_V:
        label = _label(common_mode)
        figures[f"delay_rise_{label}_ns"] = next(delays)
        figures[f"delay_fall_{label}_ns"] = next(delays)
    return {(KIT, DELAY_CORNER): figures}


def read_spec_run(folder):
    folder = Path(folder)
    if not folder.is_dir():
        raise ComparisonError(f"{folder}: no such run folder")
    return {"trip": {corner: trip_bench(folder / "trip", corner) for corner in TRIP_CORNERS},
            "supply": supply_bench(folder / "supply" / CURRENT_CORNER),
            "delay": delay_bench(folder / "delay" / DELAY_CORNER)}


def wiring_capacitance_ff(netlist, nodes=DECISION_NODES):
    """Sum of the Cw lines on each node, and the part of it between the nodes."""
    try:
        lines = Path(netlist).read_text().splitlines()
    except OSError as error:
        raise ComparisonError(f"{netlist}: cannot read ({error.strerror})") from None
    totals, between, found = dict.fromkeys(nodes, 0.0), 0.0, False
    for number, line in enumerate(lines, 1):
        if not line[:2].lower() == "cw":
            continue
        match = WIRE.match(line)
        try:
            value = float(match[3]) if match else math.nan
        except ValueError:
            value = math.nan
        if not math.isfinite(value) or value < 0:
            raise ComparisonError(f"{netlist}: line {number} is a garbled wiring capacitance: {line.strip()!r}")
        found = True
        ends = {match[1].lower(), match[2].lower()}
        for node in nodes:
            if node in ends:
                totals[node] += value * 1e15
        if ends == set(nodes):
            between += value * 1e15
    if not found:
        raise ComparisonError(f"{netlist}: no Cw line")
    return totals, between


def hand_trip(tails):
    kit = kit_named(KIT)
    sizing = read_sizing(ROOT / DEFAULT_SIZING[KIT])
    return {(corner, common_mode): predict_point(kit, sizing, corner, common_mode, *tails[corner])
            for corner in TRIP_CORNERS for common_mode in TRIP_COMPARED_V}


def comparison_rows(bench, points, hand):
    trip, supply, delays = [], [], []
    for corner in TRIP_CORNERS:
        hysteresis, spread = bench["trip"][corner]
        for common_mode in TRIP_COMPARED_V:
            point = points[(corner, common_mode)]
            trip.append(BandedRow(f"hysteresis at {common_mode:.1f} V", corner, "mV",
                                  point.hysteresis.hysteresis_mv, hysteresis[common_mode]))
            trip.append(BandedRow(f"offset sigma at {common_mode:.1f} V", corner, "mV", point.offset_sigma_mv,
                                  spread[common_mode], SIGMA_PERCENT))
    low, high = bench["supply"]
    supply.append(BandedRow("supply, OUT low", CURRENT_CORNER, "uA", hand["supply_ua"]["low"], low))
    supply.append(BandedRow("supply, OUT high", CURRENT_CORNER, "uA", hand["supply_ua"]["high"], high))
    for common_mode in DELAY_COMMON_MODES_V:
        delays.append(BandedRow(f"delay at {common_mode:.1f} V, slower edge", DELAY_CORNER, "ns",
                                hand["delays"][common_mode].total_ns, slowest_ns(bench["delay"], KIT, common_mode)))
    return trip, supply, delays


def rows_table(rows):
    lines = ["| Figure | Corner | Hand | Bench | Difference | Band | Beyond band |",
             "| --- | --- | --- | --- | --- | --- | --- |"]
    for row in rows:
        lines.append(f"| {row.figure} | {row.corner} | {row.hand:.4g} {row.unit} | {row.bench:.4g} {row.unit} | "
                     f"{row.difference_percent:+.1f} % | {row.band_percent:g} % | {'yes' if row.flagged else ''} |")
    return lines


def tails_table(tails):
    lines = ["| Corner | NMOS tail | PMOS tail |", "| --- | --- | --- |"]
    for corner in TRIP_CORNERS:
        nmos_ua, pmos_ua = tails[corner]
        lines.append(f"| {corner} | {nmos_ua:.4g} uA | {pmos_ua:.4g} uA |")
    return lines


def delay_table(bench, hand):
    lines = ["| Common mode | Hand node capacitance | Hand total | Bench rise | Bench fall |",
             "| --- | --- | --- | --- | --- |"]
    figures = bench["delay"][(KIT, DELAY_CORNER)]
    for common_mode in DELAY_COMMON_MODES_V:
        delay, label = hand["delays"][common_mode], _label(common_mode)
        lines.append(f"| {common_mode:.1f} V | {delay.node_capacitance_ff:.1f} fF | {delay.total_ns:.1f} ns | "
                     f"{figures[f'delay_rise_{label}_ns']:.1f} ns | {figures[f'delay_fall_{label}_ns']:.1f} ns |")
    return lines


def wiring_table(wiring):
    totals, between = wiring
    lines = ["| Node | Wiring capacitance | Of it to the other decision node |", "| --- | --- | --- |"]
    for node in DECISION_NODES:
        lines.append(f"| {node.upper()} | {totals[node]:.1f} fF | {between:.1f} fF |")
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(description="the hand model and budgets against the extracted sign-off benches")
    parser.add_argument("spec", type=Path, help="spec folder of a signoff run, holding trip, supply and delay")
    parser.add_argument("--bringup", type=Path, action="append", required=True,
                        help="saved output of tests/cases/bringup.py at tt or ss_cold, for the tail currents")
    parser.add_argument("--netlist", type=Path, help="extracted netlist of the top cell, for its wiring capacitance")
    arguments = parser.parse_args(argv)
    try:
        bench = read_spec_run(arguments.spec)
        printouts = read_printouts(arguments.bringup)
        wiring = wiring_capacitance_ff(arguments.netlist) if arguments.netlist else None
        # tails with OUT high at 0.6 V
        tails = {corner: (_figure(printouts, KIT, corner, "tail_n_high_ua"),
                          _figure(printouts, KIT, corner, "tail_p_high_ua")) for corner in TRIP_CORNERS}
        points = hand_trip(tails)
        hand = hand_figures(KIT)
        trip, supply, delays = comparison_rows(bench, points, hand)
        output = ["## Trip bench", "", *tails_table(tails), "", *rows_table(trip), "",
                  "## Supply bench", "", *rows_table(supply), "",
                  "## Delay bench", "", *rows_table(delays), "", *delay_table(bench, hand), ""]
        if wiring:
            output += ["Wiring capacitance of the decision nodes in the extracted netlist:", "",
                       *wiring_table(wiring), ""]
    except (ComparisonError, DataError) as error:
        print(f"hand_against_extracted: {error}", file=sys.stderr)
        return 1
    print("\n".join(output), end="")
    return 0


if __name__ == "__main__":
    sys.exit(main())
