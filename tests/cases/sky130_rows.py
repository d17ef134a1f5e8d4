import json
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

import klayout.db as db  # noqa: E402

from dibso.kits import kit_named  # noqa: E402
from dibso.layout.rows import Slot, draw_rows  # noqa: E402
from dibso.layout.sky130 import Primitives  # noqa: E402
from dibso.netlist import finger_lines  # noqa: E402
from dibso.units import Device, DeviceSize  # noqa: E402

KIT = kit_named("sky130")
GRID_NM = round(KIT.grid_um * 1000)
PORTS = ("D", "G", "S", "B")

# the smallest finger, then a wide and a long one off the 10 nm grid
SIZES_UM = {"min": (0.42, 0.15), "wide": (10.005, 0.155), "long": (0.425, 9.995)}
FINGER_COUNTS = (1, 4)


def rows():
    """Every row case as (cell name, polarity, width in um, length in um, fingers)."""
    return [(f"row_{polarity}_{size}_{fingers}", polarity, *SIZES_UM[size], fingers)
            for polarity in ("n", "p") for size in SIZES_UM for fingers in FINGER_COUNTS]


def write_row(folder: Path, name: str, polarity: str, width_um: float, length_um: float, fingers: int) -> None:
    layout = db.Layout()
    primitives = Primitives(layout)
    top = layout.create_cell(name)
    slot = Slot("M1", "D", "G", "S", round(width_um * 1000), round(length_um * 1000))
    draw_rows(primitives, top, polarity, "B", PORTS, [[[slot] * fingers]], GRID_NM)
    top.flatten(True)
    layout.write(str(folder / f"{name}.gds"))

    device = Device("M1", polarity, "D", "G", "S", "B", DeviceSize(width_um, length_um, fingers))
    lines = [f"* {name}, one row of {KIT.name} fingers", f".subckt {name} {' '.join(PORTS)}",
             *finger_lines(device, KIT), ".ends"]
    (folder / f"{name}.spice").write_text("\n".join(lines) + "\n")


# under klayout -zz -rd output=FOLDER the rows are drawn there and listed on stdout as one JSON line
if "output" in globals():
    output = Path(globals()["output"])
    output.mkdir(parents=True, exist_ok=True)
    for case in rows():
        write_row(output, *case)
    print(json.dumps(rows()))
