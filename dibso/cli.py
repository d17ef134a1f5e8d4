from __future__ import annotations

import argparse
import math
import os
import subprocess
import sys
from pathlib import Path

from .cells import CELL_PLANS, cells_drawn
from .kits import KitError, kit_named
from .netlist import cell_netlist
from .units import DataError, read_sizing

ROOT = Path(__file__).resolve().parents[1]
DEFAULT_SIZING = {"ihp-sg13g2": "designs/comparator/sg13g2.json", "sky130": "designs/comparator/sky130.json"}


def build(kit_name: str, output: Path, sizing_path: str | None, cells: list[str], gds: bool) -> None:
    kit = kit_named(kit_name)
    sizing_path = sizing_path or str(ROOT / DEFAULT_SIZING[kit.name])
    sizing = read_sizing(sizing_path)
    output.mkdir(parents=True, exist_ok=True)
    source = os.path.relpath(sizing_path, ROOT) if Path(sizing_path).is_absolute() else sizing_path
    netlists = {cell: cell_netlist(cell, sizing, kit, source) for cell in cells}
    for cell, text in netlists.items():
        path = output / f"{cell}.spice"
        path.write_text(text)
        print(f"wrote {path}")
    # cells without a layout yet get their netlist only
    drawn = [cell for cell in cells if cell in cells_drawn(kit.name)]
    if gds and drawn:
        targets = [str(output / f"{cell}.{view}") for cell in drawn for view in ("gds", "lef")]
        command = ["make", "-f", str(ROOT / "Makefile"), f"KIT={kit.name}",
                   f"SIZING={os.path.abspath(sizing_path)}", *targets]
        subprocess.run(command, check=True)


def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(prog="dibso")
    commands = parser.add_subparsers(dest="command", required=True)
    build_parser = commands.add_parser(
        "build", help="write the netlists of the cells, draw the drawn ones and write their LEF")
    build_parser.add_argument("output", type=Path)
    build_parser.add_argument("--kit", required=True)
    build_parser.add_argument("--sizing")
    build_parser.add_argument("--cell", action="append", choices=sorted(CELL_PLANS))
    build_parser.add_argument("--no-gds", action="store_true", help="write the netlists only, no layout or LEF")
    char_parser = commands.add_parser("char", help="characterise one device: gm/ID, ft and gain tables, Pelgrom fit")
    char_parser.add_argument("--kit", required=True)
    char_parser.add_argument("--device", required=True)
    char_parser.add_argument("--L", dest="lengths", required=True, help="lengths in um, comma separated")
    char_parser.add_argument("--jobs", type=int, default=len(os.sched_getaffinity(0)))
    char_parser.add_argument("--pairs", type=int, default=400, help="device pairs per mismatch size")
    char_parser.add_argument("--out", type=Path, default=ROOT / "data")
    char_parser.add_argument("--work", type=Path, default=ROOT / "build" / "char")
    # modes that exclude one another
    modes = char_parser.add_mutually_exclusive_group()
    modes.add_argument("--sweeps-only", action="store_true", help="leave out the mismatch runs")
    modes.add_argument("--widths", help="finger widths of the mismatch runs in um, comma separated (default 1,2,4)")
    modes.add_argument("--curves", help="output curves only, at these finger widths in um, comma separated")
    modes.add_argument("--body", help="sweeps only, with the source on the body and raised above it, at these "
                                       "finger widths in um, comma separated")
    modes.add_argument("--capacitance", help="operating-point capacitances only, at these finger widths in um, "
                                              "comma separated")
    char_parser.add_argument("--hold-to", type=Path, help="compare with the committed tables in this folder")
    size_parser = commands.add_parser("size", help="size a block from the tables and the hand model")
    size_parser.add_argument("block", choices=["comparator"])
    size_parser.add_argument("--kit", required=True)
    size_parser.add_argument("--spec", required=True, type=Path)
    size_parser.add_argument("--sizing", type=Path, help="finger sizes and starting counts (the committed design by default)")
    size_parser.add_argument("--evaluations", type=int, help="search budget (the specification's by default)")
    size_parser.add_argument("--no-search", action="store_true", help="predict the given sizing as it is")
    size_parser.add_argument("--area-scale", type=float, help="write the sizing with matched devices at this area")
    size_parser.add_argument("--out", type=Path, help="sizing JSON (build/size/KIT.json by default)")
    size_parser.add_argument("--report", type=Path, help="also write the printed tables here")
    arguments = parser.parse_args(argv)

    if arguments.command == "char":
        return _char(arguments, argv)
    if arguments.command == "size":
        return _size(arguments, argv)
    try:
        build(arguments.kit, arguments.output, arguments.sizing,
              arguments.cell or list(CELL_PLANS), not arguments.no_gds)
    except (KitError, DataError) as error:
        print(f"dibso: {error}", file=sys.stderr)
        return 2
    except subprocess.CalledProcessError as error:
        print(f"dibso: make failed with exit code {error.returncode}", file=sys.stderr)
        return 1
    except FileNotFoundError as error:
        print(f"dibso: {error.filename} is not installed", file=sys.stderr)
        return 1
    return 0


def _char(arguments, argv: list[str] | None) -> int:
    from .char import MISMATCH_WIDTHS_UM, SimulationError, characterise, hold_to_committed

    # the job count does not change the tables, so it stays out of the recorded command
    words, kept = list(argv if argv is not None else sys.argv[1:]), ["dibso"]
    while words:
        word = words.pop(0)
        if word == "--jobs":
            words = words[1:]
        elif not word.startswith("--jobs="):
            kept.append(word)
    command = " ".join(kept)
    try:
        lengths = _sizes("--L", arguments.lengths)
        widths = _sizes("--widths", arguments.widths) if arguments.widths else MISMATCH_WIDTHS_UM
        curve_widths = _sizes("--curves", arguments.curves) if arguments.curves else ()
        written = characterise(arguments.kit, arguments.device, list(lengths), arguments.out, arguments.work,
                               jobs=arguments.jobs, pairs=arguments.pairs, widths=widths, command=command,
                               mismatch_run=not arguments.sweeps_only, curve_widths=curve_widths,
                               body_widths=_sizes("--body", arguments.body) if arguments.body else (),
                               capacitance_widths=(_sizes("--capacitance", arguments.capacitance)
                                                   if arguments.capacitance else ()))
        if arguments.hold_to:
            differences = hold_to_committed(written, arguments.hold_to)
            for line in differences:
                print(f"FAIL {line}")
            if differences:
                return 1
    except DataError as error:
        print(f"dibso: {error}", file=sys.stderr)
        return 2
    except SimulationError as error:
        print(f"dibso: {error}", file=sys.stderr)
        return 1
    return 0


def _size(arguments, argv: list[str] | None) -> int:
    from .model import HeadroomError
    from .size import apply_choice, choice_of, evaluate, refuse_chosen, report, scale_area, size_comparator, SizingResult
    from .spec import read_specification
    from .tables import SHORT_NAMES
    from .units import sizing_to_json

    command = " ".join(["dibso", *(argv if argv is not None else sys.argv[1:])])
    try:
        kit = kit_named(arguments.kit)
        specification = read_specification(arguments.spec)
        base = read_sizing(arguments.sizing or ROOT / DEFAULT_SIZING[kit.name])
        if base.kit != kit.name:
            raise DataError(f"{base.source}: kit is {base.kit!r}, not {kit.name!r}")
        if arguments.no_search:
            chosen = apply_choice(base, choice_of(base), command)
            result = SizingResult(evaluate(kit, chosen, specification, refuse=False), 1, 0, "")
        else:
            result = size_comparator(kit, base, specification, evaluations=arguments.evaluations, basis=command)
        text = report(kit, result, specification)
        sizing = result.best.sizing
        if arguments.area_scale is not None:
            sizing = scale_area(sizing, kit, arguments.area_scale, command)
        output = arguments.out or ROOT / "build" / "size" / f"{SHORT_NAMES[kit.name]}.json"
    except (KitError, DataError) as error:
        print(f"dibso: {error}", file=sys.stderr)
        return 2
    print(text, end="")
    if arguments.report:
        arguments.report.parent.mkdir(parents=True, exist_ok=True)
        arguments.report.write_text(text)
    try:
        refuse_chosen(kit, result)
    except HeadroomError as error:
        print(f"dibso: refused, {error}", file=sys.stderr)
        return 1
    output.parent.mkdir(parents=True, exist_ok=True)
    output.write_text(sizing_to_json(sizing))
    print(f"wrote {output}")
    return 0


def _sizes(option: str, text: str) -> tuple[float, ...]:
    try:
        values = tuple(float(value) for value in text.split(","))
    except ValueError:
        values = ()
    if not values or not all(math.isfinite(value) and value > 0 for value in values):
        raise DataError(f"{option} takes sizes in um above zero, comma separated, not {text!r}")
    return values


if __name__ == "__main__":
    sys.exit(main())
