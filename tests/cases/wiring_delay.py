import argparse
import math
import os
import re
import shutil
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

from dibso.char import NGSPICE_MINUTES, SIMULATORS  # noqa: E402

KIT = "ihp-sg13g2"
EVERY = "all"
COMMON_MODES_V = (0.4, 0.6, 0.8)
DELAYS = 2 * len(COMMON_MODES_V)
WIRE = re.compile(r"^Cw\S*\s+(\S+)\s+(\S+)\s+(\S+)\s*$", re.I)
DELAY = re.compile(r"^delay_ns\s*=\s*(\S+)\s*$")
INSTANCE = re.compile(r"^X(\S+)\s+(.*\S)\s+(\S+)\s*$", re.I)
TOP_SCHEMATIC = ROOT / "designs" / "comparator" / "sg13g2" / "comparator.spice"


class WiringError(RuntimeError):
    pass


@dataclass(frozen=True)
class Wire:
    number: int
    ends: frozenset
    farad: float


@dataclass(frozen=True)
class Result:
    group: tuple
    removed_ff: float
    between_ff: float | None
    delays_ns: tuple


def read_wires(netlist):
    """Every Cw line of a netlist, with its ends in lower case."""
    try:
        lines = Path(netlist).read_text().splitlines()
    except OSError as error:
        raise WiringError(f"{netlist}: cannot read ({error.strerror})") from None
    wires = []
    for number, line in enumerate(lines, 1):
        if line[:2].lower() != "cw":
            continue
        match = WIRE.match(line)
        try:
            value = float(match[3]) if match else math.nan
        except ValueError:
            value = math.nan
        follows = lines[number].startswith("+") if number < len(lines) else False
        if not math.isfinite(value) or value < 0 or follows:
            raise WiringError(f"{netlist}: line {number} is a garbled wiring capacitance: {line.strip()!r}")
        wires.append(Wire(number, frozenset((match[1].lower(), match[2].lower())), value))
    if not wires:
        raise WiringError(f"{netlist}: no Cw line")
    return wires


def chosen(wires, group, netlist):
    """The Cw lines touching the group's nets, and the part of them between two of its nets."""
    if group == (EVERY,):
        return wires, None
    nets = set(group)
    for net in group:
        if not any(net in wire.ends for wire in wires):
            raise WiringError(f"{netlist}: no Cw line touches net {net}")
    touching = [wire for wire in wires if wire.ends & nets]
    between = [wire for wire in touching if len(wire.ends) == 2 and wire.ends <= nets]
    return touching, between


def femtofarad(wires):
    return sum(wire.farad for wire in wires) * 1e15


def without_wires(netlist, numbers):
    lines = Path(netlist).read_text().splitlines(keepends=True)
    return "".join(line for number, line in enumerate(lines, 1) if number not in numbers)


def spiceinit():
    osdi = [line for line in SIMULATORS[KIT].spiceinit if line.startswith("osdi ")]
    return "\n".join([*osdi, "set num_threads=1"]) + "\n"


def run_ngspice(folder):
    if shutil.which("ngspice") is None:
        raise WiringError("ngspice is not installed")
    log = folder / "run.log"
    # HOME points at the run folder so that no .spiceinit of the user's own is read
    environment = dict(os.environ, OMP_NUM_THREADS="1", HOME=str(folder))
    try:
        result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, env=environment,
                                capture_output=True, text=True, timeout=NGSPICE_MINUTES * 60)
    except subprocess.TimeoutExpired:
        raise WiringError(f"{log}: ngspice ran past {NGSPICE_MINUTES} minutes") from None
    output = result.stdout + result.stderr
    log.write_text(output)
    errors = [line.strip() for line in output.splitlines()
              if re.match(r"\s*(error|fatal)", line, re.I) or "fatal" in line.lower() or "aborted" in line]
    if result.returncode != 0 or errors:
        raise WiringError(f"{log}: ngspice failed ({errors[0] if errors else f'exit {result.returncode}'})")
    return read_delays(log)


def read_delays(log):
    delays = []
    for number, line in enumerate(Path(log).read_text().splitlines(), 1):
        if not line.startswith("delay_ns"):
            continue
        match = DELAY.match(line)
        try:
            value = float(match[1]) if match else math.nan
        except ValueError:
            value = math.nan
        if not math.isfinite(value) or value <= 0:
            raise WiringError(f"{log}: line {number} is a garbled delay: {line.strip()!r}")
        delays.append(value)
    if len(delays) != DELAYS:
        raise WiringError(f"{log}: {len(delays)} delay_ns lines, expected {DELAYS}")
    return tuple(delays)


def check_folder(folder):
    if not folder.is_dir():
        raise WiringError(f"{folder}: no such delay run folder")
    for name in ("run.sp", "cells.spice"):
        if not (folder / name).is_file():
            raise WiringError(f"{folder / name}: no such file")


def measure(folder, groups, work):
    """Delays of the run as it is, then of one copy per group with that group's wiring removed."""
    folder, work = Path(folder), Path(work)
    check_folder(folder)
    netlist = folder / "cells.spice"
    wires = read_wires(netlist)
    plans = [((), [], None)] + [(group, *chosen(wires, group, netlist)) for group in groups]
    results = []
    for group, removed, between in plans:
        copy = work / ("_".join(group) or "none")
        if copy.exists():
            shutil.rmtree(copy)
        shutil.copytree(folder, copy)
        (copy / ".spiceinit").write_text(spiceinit())
        (copy / "cells.spice").write_text(without_wires(netlist, {wire.number for wire in removed}))
        inside = None if between is None else femtofarad(between)
        results.append(Result(group, femtofarad(removed), inside, run_ngspice(copy)))
    return results


def cell_nets(schematic):
    """For each instance of the top schematic, its cell and the top net on each of its ports, by position."""
    try:
        lines = Path(schematic).read_text().splitlines()
    except OSError as error:
        raise WiringError(f"{schematic}: cannot read ({error.strerror})") from None
    instances = {}
    for line in lines:
        match = INSTANCE.match(line)
        if match:
            instances[match[1].lower()] = (match[3], [net.lower() for net in match[2].split()])
    if not instances:
        raise WiringError(f"{schematic}: no instance")
    return instances


def ports(netlist, cell):
    try:
        lines = Path(netlist).read_text().splitlines()
    except OSError as error:
        raise WiringError(f"{netlist}: cannot read ({error.strerror})") from None
    for line in lines:
        words = line.split()
        if len(words) > 1 and words[0].lower() == ".subckt" and words[1] == cell:
            return [port.lower() for port in words[2:]]
    raise WiringError(f"{netlist}: no .subckt {cell}")


def where(netlists, schematic, nets, top):
    """Wiring capacitance of each top net in each cell's own extraction, and the rest in the top cell's routing."""
    netlists = Path(netlists)
    instances = cell_nets(schematic)
    top_wires = read_wires(top)
    table = {}
    for net in nets:
        parts = {}
        for instance, (cell, connections) in instances.items():
            path = netlists / f"{cell}.spice"
            if not path.is_file():
                raise WiringError(f"{path}: no such file")
            extracted = ports(path, cell)
            drawn = ports(Path(schematic).parent / f"{cell}.spice", cell)
            if extracted != drawn:
                raise WiringError(f"{path}: ports {' '.join(extracted)} differ from the schematic's {' '.join(drawn)}")
            names = {port for port, connection in zip(extracted, connections) if connection == net}
            # internal nets of a cell appear in the flat top extraction as x<instance>_<net>
            prefix = f"x{instance}_"
            if net.startswith(prefix):
                names.add(net[len(prefix):])
            parts[cell] = femtofarad([wire for wire in read_wires(path) if wire.ends & names]) if names else 0.0
        total = femtofarad([wire for wire in top_wires if net in wire.ends])
        table[net] = (parts, total)
    return table


def _name(group):
    if not group:
        return "none"
    if group == (EVERY,):
        return "every Cw line"
    return ", ".join(group)


def results_table(results):
    heads = [f"{edge} {common_mode:.1f} V" for common_mode in COMMON_MODES_V for edge in ("rise", "fall")]
    lines = ["| Wiring removed | Removed | Of it inside the group | " + " | ".join(heads) + " |",
             "| --- | --- | --- | " + " | ".join("---" for _ in heads) + " |"]
    for result in results:
        delays = " | ".join(f"{value:.1f}" for value in result.delays_ns)
        between = "" if result.between_ff is None else f"{result.between_ff:.1f} fF"
        lines.append(f"| {_name(result.group)} | {result.removed_ff:.1f} fF | {between} | {delays} |")
    return lines


def _figure(value):
    # adding zero turns the -0.0 of a rounded difference into 0.0
    return f"{round(value, 1) + 0.0:.1f}"


def where_table(table):
    cells = list(next(iter(table.values()))[0])
    lines = ["| Net | " + " | ".join(cells) + " | Top-cell routing | Total |",
             "| --- | " + " | ".join("---" for _ in cells) + " | --- | --- |"]
    for net, (parts, total) in table.items():
        inside = " | ".join(_figure(parts[cell]) for cell in cells)
        lines.append(f"| {net} | {inside} | {_figure(total - sum(parts.values()))} | {_figure(total)} |")
    return lines


def parse_group(text):
    names = tuple(name.strip().lower() for name in text.split(","))
    if not all(names) or (EVERY in names and len(names) > 1):
        raise argparse.ArgumentTypeError(f"{text!r} is not a comma-separated list of nets, or {EVERY} alone")
    return names


def main(argv=None):
    parser = argparse.ArgumentParser(description="delay of an extracted sign-off delay run without chosen wiring")
    parser.add_argument("folder", type=Path, help="delay run folder of one corner, holding run.sp and cells.spice")
    parser.add_argument("--drop", type=parse_group, action="append", required=True,
                        help=f"comma-separated nets whose Cw lines are removed, or {EVERY}")
    parser.add_argument("--work", type=Path, default=Path("build/wiring_delay"),
                        help="folder of the copies, one per group")
    parser.add_argument("--cells", type=Path, help="folder of the per-cell extracted netlists, for where the wiring lies")
    parser.add_argument("--schematic", type=Path, default=TOP_SCHEMATIC, help="top schematic naming the instances")
    arguments = parser.parse_args(argv)
    work = arguments.work / arguments.folder.name
    try:
        results = measure(arguments.folder, arguments.drop, work)
        output = [f"Delay in ns of {arguments.folder}, with the wiring capacitance removed:", "",
                  *results_table(results), ""]
        nets = [net for group in arguments.drop if group != (EVERY,) for net in group]
        if arguments.cells and nets:
            table = where(arguments.cells, arguments.schematic, list(dict.fromkeys(nets)),
                          arguments.folder / "cells.spice")
            output += ["Wiring capacitance in fF of each net, by the cell whose extraction holds it:", "",
                       *where_table(table), ""]
    except WiringError as error:
        print(f"wiring_delay: {error}", file=sys.stderr)
        return 1
    print("\n".join(output), end="")
    return 0


if __name__ == "__main__":
    sys.exit(main())
