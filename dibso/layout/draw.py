import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[2]))

import klayout.db as db  # noqa: E402

from dibso.cells import cell_devices, cell_instances, cell_plan  # noqa: E402
from dibso.kits import kit_named  # noqa: E402
from dibso.layout.blocks import Block, arranged_rows, clear_pins, draw_section, place_and_route, read_pins  # noqa: E402
from dibso.layout.compact import (GATE_PAD_CENTER, STRIP_INSET, STRIP_WIDTH, compact_device,  # noqa: E402
                                  compact_plan)
from dibso.layout.rows import Pen, Slot, draw_rows  # noqa: E402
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
    if plan.instances:
        draw_top(primitives, layout, plan, Path(output).parent)
    elif plan.groups:
        draw_matched(primitives, layout, plan, devices, grid_nm)
    elif kit_name in plan.compact_on:
        draw_compact(primitives, layout, plan, devices)
    else:
        draw_blocks(primitives, layout, plan, devices, grid_nm)
    Path(output).parent.mkdir(parents=True, exist_ok=True)
    layout.write(output)


def draw_matched(primitives, layout, plan, devices, grid_nm):
    top = layout.create_cell(plan.name)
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
    top.flatten(True)
    return top


def draw_blocks(primitives, layout, plan, devices, grid_nm):
    """A cell of mixed devices as one block per polarity, routed in one row."""
    sections = []
    for polarity, rail in (("p", "VDD"), ("n", "VSS")):
        members = [device for device in devices.values() if device.polarity == polarity]
        if members:
            nets = {net for device in members for net in (device.drain, device.gate, device.source)} | {rail}
            sections.append((f"{plan.name}_{polarity}", polarity, rail, members, nets))

    # nets that leave a block get a pin on it
    blocks = []
    for name, polarity, rail, members, nets in sections:
        others = set(plan.ports).union(*(other[4] for other in sections if other[0] != name))
        shared = tuple(sorted(nets & others))
        cell = draw_section(primitives, layout, name, polarity, rail, members, shared, grid_nm)
        blocks.append(Block(cell, read_pins(cell, primitives.index)))

    top = layout.create_cell(plan.name)
    place_and_route(primitives, top, blocks, [], plan.ports, "edge")
    return _with_own_pins(top, primitives.index)


def draw_compact(primitives, layout, plan, devices):
    """A cell of mixed devices in rows routed over the devices, from the plan the area estimate uses."""
    top = layout.create_cell(plan.name)
    drawn = compact_plan([compact_device(device, device.size) for device in devices.values()], plan.ports)
    pen = Pen(primitives, top)

    # fingers, held to the shapes the plan assumed
    for finger in drawn.fingers:
        shape = primitives.finger(finger.polarity, finger.width_nm, finger.length_nm)
        activ = shape.activ
        expected = (finger.activ_width, finger.activ_height, STRIP_INSET, STRIP_INSET, STRIP_WIDTH, GATE_PAD_CENTER)
        found = (activ.width(), activ.height(), shape.source.left - activ.left, activ.right - shape.drain.right,
                 shape.source.width(), shape.gate.center().y - activ.top)
        if found != expected:
            raise RuntimeError(f"{plan.name}: the finger of {finger.device} is {found}, the plan assumed {expected}")
        top.insert(db.CellInstArray(shape.cell.cell_index(),
                                    db.Trans(finger.x - activ.left, finger.y - activ.bottom)))

    # wiring, rings and pins
    for layer, box in drawn.boxes:
        pen.box(layer, *box)
    for level, x, y in drawn.vias:
        pen.via(level, x, y)
    for polarity, inner in drawn.rings:
        primitives.ring(top, db.Box(*inner), polarity)
    for net, box in drawn.pins:
        pen.box("metal3_pin", *box)
        center = db.Box(*box).center()
        top.shapes(primitives.index["metal3_label"]).insert(db.Text(net, db.Trans(center.x, center.y)))
    top.flatten(True)
    return top


def draw_top(primitives, layout, plan, folder: Path):
    """The top cell from the drawn cells beside it, in two rows facing a routing channel."""
    blocks = []
    for instance in cell_instances(plan.name):
        path = folder / f"{instance.cell}.gds"
        if not path.is_file():
            raise RuntimeError(f"{path}: the layout of {instance.cell} is missing")
        layout.read(str(path))
        cell = layout.cell(instance.cell)
        nets = dict(zip(cell_plan(instance.cell).ports, instance.nets))
        blocks.append(Block(cell, read_pins(cell, primitives.index, nets)))
    top = layout.create_cell(plan.name)
    lower, upper = arranged_rows(blocks, plan.ports, primitives.pitch)
    place_and_route(primitives, top, lower, upper, plan.ports, "track")
    return _with_own_pins(top, primitives.index)


def _with_own_pins(top, index):
    # the blocks' own pins and labels would name their nets again in the extraction
    own = {layer: list(top.shapes(index[layer]).each())
           for layer in ("metal3_pin", "metal3_label", "metal4_pin", "metal4_label") if layer in index}
    saved = {layer: [shape.box if shape.is_box() else shape.text for shape in shapes] for layer, shapes in own.items()}
    top.flatten(True)
    clear_pins(top, index)
    for layer, shapes in saved.items():
        for shape in shapes:
            top.shapes(index[layer]).insert(shape)
    return top


def _slot(device) -> Slot:
    return Slot(device.name, device.drain, device.gate, device.source,
                round(device.size.width_um * 1000), round(device.size.length_um * 1000))


if __name__ == "__main__" or "cell" in globals():
    draw(globals()["kit"], globals()["sizing"], globals()["cell"], globals()["output"])
