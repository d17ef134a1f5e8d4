import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[2]))

import klayout.db as db  # noqa: E402

from dibso.cells import cell_devices, cell_plan  # noqa: E402
from dibso.kits import kit_named  # noqa: E402
from dibso.layout.rows import Slot, draw_rows  # noqa: E402
from dibso.placement import group_rows  # noqa: E402
from dibso.units import read_sizing  # noqa: E402


def primitives_for(kit_name: str, layout: db.Layout):
    if kit_name == "ihp-sg13g2":
        from dibso.layout.sg13g2 import Primitives
        return Primitives(layout)
    if kit_name == "sky130":
        from dibso.layout.sky130 import Primitives
        return Primitives(layout)
    raise ValueError(f"no layout primitives for kit {kit_name!r}")


def draw(kit_name: str, sizing_path: str, cell_name: str, output: str) -> None:
    kit = kit_named(kit_name)
    sizing = read_sizing(sizing_path)
    plan = cell_plan(cell_name)
    devices = {device.name: device for device in cell_devices(cell_name, sizing, kit)}
    grid_nm = round(kit.grid_um * 1000)

    layout = db.Layout()
    primitives = primitives_for(kit_name, layout)
    top = layout.create_cell(cell_name)
    groups = []
    for names in plan.groups:
        rows = group_rows({name: devices[name].size.fingers for name in names})
        group = []
        for order in rows:
            slots = [_slot(devices[name]) for name in order]
            dummy_left = Slot(None, plan.rail, plan.rail, plan.rail, slots[0].width_nm, slots[0].length_nm)
            dummy_right = Slot(None, plan.rail, plan.rail, plan.rail, slots[-1].width_nm, slots[-1].length_nm)
            group.append([dummy_left] + slots + [dummy_right])
        groups.append(group)
    draw_rows(primitives, top, plan.polarity, plan.rail, plan.ports, groups, grid_nm)
    Path(output).parent.mkdir(parents=True, exist_ok=True)
    top.flatten(True)
    layout.write(output)


def _slot(device) -> Slot:
    return Slot(device.name, device.drain, device.gate, device.source,
                round(device.size.width_um * 1000), round(device.size.length_um * 1000))


if __name__ == "__main__" or "cell" in globals():
    draw(globals()["kit"], globals()["sizing"], globals()["cell"], globals()["output"])
