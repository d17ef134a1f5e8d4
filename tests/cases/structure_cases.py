import sys
from collections import Counter
from dataclasses import replace
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

import klayout.db as db  # noqa: E402

from dibso.cells import cell_plan  # noqa: E402
from dibso.cli import DEFAULT_SIZING  # noqa: E402
from dibso.kits import kit_named  # noqa: E402
from dibso.layout.draw import primitives_for  # noqa: E402
from dibso.layout.rows import Slot, draw_rows  # noqa: E402
from dibso.netlist import finger_lines  # noqa: E402
from dibso.placement import group_rows  # noqa: E402
from dibso.units import Device, DeviceSize, read_sizing  # noqa: E402

KIT = kit_named(globals().get("kit", "ihp-sg13g2"))
SIZING = read_sizing(str(ROOT / DEFAULT_SIZING[KIT.name]))
GRID_NM = round(KIT.grid_um * 1000)
GAP_NM = 1000

# the ring's tap and contact layers
RING_LAYERS = {"ihp-sg13g2": ("activ", "cont"), "sky130": ("tap", "licon")}
TAP, CONTACT = RING_LAYERS[KIT.name]


def framed_row(cell, names):
    plan = cell_plan(cell)
    terminals = {device.name: device for device in plan.terminals}
    sizes = SIZING.cells[cell].devices
    slots = [Slot(name, terminals[name].drain, terminals[name].gate, terminals[name].source,
                  round(sizes[name].width_um * 1000), round(sizes[name].length_um * 1000))
             for name in names]
    left = Slot(None, plan.rail, plan.rail, plan.rail, slots[0].width_nm, slots[0].length_nm)
    right = Slot(None, plan.rail, plan.rail, plan.rail, slots[-1].width_nm, slots[-1].length_nm)
    return [left] + slots + [right]


def planned_groups(cell):
    sizes = SIZING.cells[cell].devices
    return [[framed_row(cell, order) for order in group_rows({name: sizes[name].fingers for name in names})]
            for names in cell_plan(cell).groups]


def schematic(cell, groups):
    # one schematic finger per drawn finger, on the nets of the plan
    counts = Counter(slot.device for group in groups for row in group for slot in row if slot.device)
    lines = [f"* {cell} structure case on {KIT.name}", f".subckt {cell} {' '.join(cell_plan(cell).ports)}"]
    for terminals in cell_plan(cell).terminals:
        size = SIZING.cells[cell].devices[terminals.name]
        device = Device(terminals.name, terminals.polarity, terminals.drain, terminals.gate,
                        terminals.source, terminals.bulk,
                        DeviceSize(size.width_um, size.length_um, counts[terminals.name]))
        lines.extend(finger_lines(device, KIT))
    lines.append(".ends")
    return "\n".join(lines) + "\n"


def write_case(folder, cell, groups, edit=None):
    plan = cell_plan(cell)
    layout = db.Layout()
    primitives = primitives_for(KIT.name, layout)
    top = layout.create_cell(cell)
    ring = draw_rows(primitives, top, plan.polarity, plan.rail, plan.ports, groups, GRID_NM)
    top.flatten(True)
    if edit:
        edit(primitives, top, ring)
    folder.mkdir(parents=True, exist_ok=True)
    layout.write(str(folder / f"{cell}.gds"))
    (folder / f"{cell}.spice").write_text(schematic(cell, groups))


def cut_top_side(primitives, top, ring):
    # whole contacts are removed so that no clipped contact is left at the gap edges
    middle = ring.center().x
    reach = primitives.tap_width
    gap = db.Region(db.Box(middle - GAP_NM // 2, ring.top - 2 * reach, middle + GAP_NM // 2, ring.top + reach))
    for layer in (TAP, "metal1"):
        shapes = top.shapes(primitives.index[layer])
        kept = db.Region(shapes) - gap
        shapes.clear()
        shapes.insert(kept)
    contacts = top.shapes(primitives.index[CONTACT])
    kept = db.Region(contacts).not_interacting(gap)
    contacts.clear()
    contacts.insert(kept)


def strip_top_contacts(primitives, top, ring):
    # diffusion and metal stay closed, only the contacts go over 1.2 um
    middle = ring.center().x
    reach = primitives.tap_width
    gap = db.Region(db.Box(middle - 600, ring.top - 2 * reach, middle + 600, ring.top + reach))
    contacts = top.shapes(primitives.index[CONTACT])
    kept = db.Region(contacts).not_interacting(gap)
    contacts.clear()
    contacts.insert(kept)


def missing_dummy(folder):
    groups = planned_groups("cmp_pair_n")
    groups[-1][0].pop()
    write_case(folder, "cmp_pair_n", groups)


def ring_gap(folder):
    write_case(folder, "cmp_latch", planned_groups("cmp_latch"), cut_top_side)


def contact_gap(folder):
    write_case(folder, "cmp_latch", planned_groups("cmp_latch"), strip_top_contacts)


def latch_order(folder):
    row = ["M10", "M13", "M11", "M12"]
    write_case(folder, "cmp_latch", [[framed_row("cmp_latch", row), framed_row("cmp_latch", row)]])


def pair_off_centroid(folder):
    tail, _ = planned_groups("cmp_pair_n")
    pair = [framed_row("cmp_pair_n", ["M1N", "M2N", "M2N", "M1N"]),
            framed_row("cmp_pair_n", ["M2N", "M2N", "M1N", "M1N"])]
    write_case(folder, "cmp_pair_n", [tail, pair])


def unmappable(folder):
    groups = planned_groups("cmp_pair_n")
    row = groups[-1][0]
    first = next(column for column, slot in enumerate(row) if slot.device == "M1N")
    row[first] = replace(row[first], gate="DN1")
    write_case(folder, "cmp_pair_n", groups)


CASES = (missing_dummy, ring_gap, contact_gap, latch_order, pair_off_centroid, unmappable)

if "output" in globals():
    for case in CASES:
        case(Path(globals()["output"]) / case.__name__)
