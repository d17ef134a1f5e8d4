from __future__ import annotations

import argparse
import os
import subprocess
import sys
from pathlib import Path

from .cells import CELL_PLANS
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
    if gds:
        targets = [str(output / f"{cell}.gds") for cell in cells]
        command = ["make", "-f", str(ROOT / "Makefile"), f"KIT={kit.name}",
                   f"SIZING={os.path.abspath(sizing_path)}", *targets]
        subprocess.run(command, check=True)


def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(prog="dibso")
    commands = parser.add_subparsers(dest="command", required=True)
    build_parser = commands.add_parser("build", help="write the netlists and draw the layouts of the cells")
    build_parser.add_argument("output", type=Path)
    build_parser.add_argument("--kit", required=True)
    build_parser.add_argument("--sizing")
    build_parser.add_argument("--cell", action="append", choices=sorted(CELL_PLANS))
    build_parser.add_argument("--no-gds", action="store_true", help="write the netlists only")
    arguments = parser.parse_args(argv)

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


if __name__ == "__main__":
    sys.exit(main())
