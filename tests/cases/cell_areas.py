import argparse
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

import klayout.db as db  # noqa: E402

from dibso.area import comparator_area_um2  # noqa: E402
from dibso.cells import cells_drawn  # noqa: E402
from dibso.cli import DEFAULT_SIZING  # noqa: E402
from dibso.units import DataError, read_sizing  # noqa: E402


class MeasureError(RuntimeError):
    """A drawn cell has no layout, or its layout has no single top cell with shapes."""


def drawn_box_um(path: Path) -> tuple[float, float]:
    if not path.is_file():
        raise MeasureError(f"{path}: no layout; build the kit first")
    layout = db.Layout()
    layout.read(str(path))
    tops = layout.top_cells()
    if len(tops) != 1:
        raise MeasureError(f"{path}: {len(tops)} top cells, expected one")
    box = tops[0].bbox()
    if box.empty():
        raise MeasureError(f"{path}: the top cell {tops[0].name} is empty")
    return box.width() * layout.dbu, box.height() * layout.dbu


def rows(kit: str, build: Path, sizing_path: Path) -> list[str]:
    sizing = read_sizing(sizing_path)
    lines = []
    for cell, estimate in comparator_area_um2(kit, sizing).items():
        if cell not in cells_drawn(kit):
            lines.append(f"| {cell} | {kit} | {estimate:.2f} | not drawn | | |")
            continue
        width, height = drawn_box_um(build / f"{cell}.gds")
        drawn = width * height
        # rounding drops the float noise of an exact match, which would print as -0.00%
        lines.append(f"| {cell} | {kit} | {estimate:.2f} | {drawn:.2f} | {width:.3f} x {height:.3f} "
                     f"| {round(estimate / drawn - 1, 6) + 0.0:+.2%} |")
    return lines


def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(description="estimated against drawn bounding box area per cell")
    parser.add_argument("builds", nargs="+", metavar="KIT=DIR", help="a kit and the folder its build wrote")
    parser.add_argument("--sizing", action="append", default=[], metavar="KIT=PATH",
                        help="the sizing that build used, if not the committed one")
    arguments = parser.parse_args(argv)

    lines = ["| Cell | Kit | Estimate (um2) | Drawn (um2) | Drawn box (um) | Estimate against drawn |",
             "| --- | --- | --- | --- | --- | --- |"]
    try:
        sizings = {kit: ROOT / path for kit, path in DEFAULT_SIZING.items()}
        sizings.update(_pair(word) for word in arguments.sizing)
        for word in arguments.builds:
            kit, folder = _pair(word)
            lines += rows(kit, folder, sizings[kit])
    except (MeasureError, DataError) as error:
        print(f"cell_areas: {error}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    return 0


def _pair(word: str) -> tuple[str, Path]:
    kit, separator, path = word.partition("=")
    if not separator or not path or kit not in DEFAULT_SIZING:
        raise MeasureError(f"{word!r} is not KIT=PATH with a kit of {', '.join(sorted(DEFAULT_SIZING))}")
    return kit, Path(path)


if __name__ == "__main__":
    sys.exit(main())
