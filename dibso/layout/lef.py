import sys
from dataclasses import dataclass
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[2]))

import klayout.db as db  # noqa: E402

from dibso.cells import CellPlan, cell_plan  # noqa: E402
from dibso.units import DataError  # noqa: E402

SUPPLIES = {"VDD": "POWER", "VSS": "GROUND"}


class LefError(Exception):
    pass


@dataclass(frozen=True)
class Metal:
    name: str
    drawing: tuple[int, int]
    pin: tuple[int, int] | None
    label: tuple[int, int] | None


def kit_metals(kit_name: str) -> list[Metal]:
    """The metals of the kit's layer table, bottom up, with their LEF names and pin and label layers."""
    if kit_name == "ihp-sg13g2":
        from dibso.layout.sg13g2 import LAYERS as layers, LEF_METALS as names
    elif kit_name == "sky130":
        from dibso.layout.sky130 import LEF_METALS as names
        from dibso.kits import SKY130
        layers = SKY130.layers
    else:
        raise LefError(f"no LEF layers for kit {kit_name!r}")
    return [Metal(name, layers[key], layers.get(f"{key}_pin"), layers.get(f"{key}_label"))
            for key, name in names.items() if key in layers]


def port_roles(plan: CellPlan, port: str) -> set[str]:
    """Terminal kinds ("gate", "channel") that a port of the plan reaches, through placed cells too."""
    roles = set()
    for device in plan.terminals:
        if device.gate == port:
            roles.add("gate")
        if port in (device.drain, device.source):
            roles.add("channel")
    for instance in plan.instances:
        placed = cell_plan(instance.cell)
        for net, inner in zip(instance.nets, placed.ports):
            if net == port:
                roles |= port_roles(placed, inner)
    return roles


def direction(plan: CellPlan, port: str) -> str:
    # a port into gates alone is driven from outside, one into drains and sources alone drives
    roles = port_roles(plan, port)
    if port in SUPPLIES or not roles or roles == {"gate", "channel"}:
        return "INOUT"
    return "INPUT" if roles == {"gate"} else "OUTPUT"


def _region(top: db.Cell, layout: db.Layout, spec: tuple[int, int] | None) -> db.Region:
    index = layout.find_layer(*spec) if spec else None
    return db.Region(top.begin_shapes_rec(index)).merged() if index is not None else db.Region()


def _texts(top: db.Cell, layout: db.Layout, specs) -> list[tuple[str, db.Point]]:
    found = []
    for spec in specs:
        index = layout.find_layer(*spec) if spec else None
        if index is None:
            continue
        shapes = top.begin_shapes_rec(index)
        while not shapes.at_end():
            shape = shapes.shape()
            if shape.is_text():
                text = shape.text.transformed(shapes.trans())
                found.append((text.string, text.position()))
            shapes.next()
    return found


def _rectangles(cell: str, metal: str, region: db.Region) -> list[db.Box]:
    boxes = []
    for polygon in region.each_merged():
        for part in polygon.decompose_convex(db.Polygon.PO_horizontal):
            if not part.is_box():
                raise LefError(f"{cell}: {metal} holds a shape at {_at(part.bbox())} that is not Manhattan")
            boxes.append(part.bbox())
    return sorted(boxes, key=lambda box: (box.bottom, box.left, box.top, box.right))


def _um(value: int) -> str:
    return f"{value / 1000:.3f}"


def _at(box: db.Box) -> str:
    return f"({_um(box.left)}, {_um(box.bottom)}) um"


def _rect(box: db.Box) -> str:
    return f"RECT {_um(box.left)} {_um(box.bottom)} {_um(box.right)} {_um(box.top)} ;"


def read_top(cell: str, gds: str) -> tuple[db.Layout, db.Cell]:
    if not Path(gds).is_file():
        raise LefError(f"{cell}: there is no layout {gds}")
    layout = db.Layout()
    try:
        layout.read(gds)
    except RuntimeError as error:
        reason = str(error).splitlines()[0] if str(error) else "unreadable"
        raise LefError(f"{cell}: {gds} is not a readable GDS ({reason})") from None
    tops = [top.name for top in layout.top_cells()]
    if tops != [cell]:
        raise LefError(f"{cell}: {gds} has the top cells {', '.join(tops) or '(none)'}, not {cell} alone")
    if layout.dbu != 0.001:
        raise LefError(f"{cell}: {gds} has a database unit of {layout.dbu:g} um, not 0.001")
    return layout, layout.cell(cell)


def abstract(kit_name: str, cell: str, gds: str) -> str:
    """LEF text of one drawn cell: its outline, one PIN per port of its plan and the rest of its metal as OBS."""
    try:
        plan = cell_plan(cell)
    except DataError as error:
        raise LefError(str(error)) from None
    metals = kit_metals(kit_name)
    layout, top = read_top(cell, gds)
    outline = top.bbox()
    if outline.empty():
        raise LefError(f"{cell}: {gds} is empty")

    # labelled pin shapes, port by port
    pins = {port: [] for port in plan.ports}
    pin_cover = {metal.name: db.Region() for metal in metals}
    for metal in metals:
        if metal.pin is None:
            continue
        drawing = _region(top, layout, metal.drawing)
        texts = _texts(top, layout, (metal.label, metal.pin))
        for polygon in _region(top, layout, metal.pin).each_merged():
            names = sorted({name for name, point in texts if polygon.inside(point)})
            if not names:
                continue
            if len(names) > 1:
                raise LefError(f"{cell}: the {metal.name} pin at {_at(polygon.bbox())} "
                               f"carries the labels {', '.join(names)}")
            if names[0] not in pins:
                raise LefError(f"{cell}: the {metal.name} pin {names[0]} is no port of {cell}")
            shape = db.Region(polygon)
            if not (shape - drawing).is_empty():
                raise LefError(f"{cell}: the {metal.name} pin {names[0]} at {_at(polygon.bbox())} "
                               f"is not on {metal.name} drawing")
            pins[names[0]] += [(metal.name, box) for box in _rectangles(cell, metal.name, shape)]
            pin_cover[metal.name] += shape
    missing = [port for port, shapes in pins.items() if not shapes]
    if missing:
        raise LefError(f"{cell}: {Path(gds).name} has no pin for port {', '.join(missing)}")

    lines = [
        f"# written by dibso build from {cell}.gds",
        "VERSION 5.8 ;",
        'BUSBITCHARS "[]" ;',
        'DIVIDERCHAR "/" ;',
        "UNITS",
        "  DATABASE MICRONS 1000 ;",
        "END UNITS",
        "",
        f"MACRO {cell}",
        "  CLASS BLOCK ;",
        f"  ORIGIN {_um(-outline.left)} {_um(-outline.bottom)} ;",
        f"  FOREIGN {cell} ;",
        f"  SIZE {_um(outline.width())} BY {_um(outline.height())} ;",
        "  SYMMETRY X Y ;",
    ]
    for port in plan.ports:
        lines += [f"  PIN {port}", f"    DIRECTION {direction(plan, port)} ;",
                  f"    USE {SUPPLIES.get(port, 'SIGNAL')} ;", "    PORT"]
        layer = None
        for name, box in pins[port]:
            if name != layer:
                lines.append(f"      LAYER {name} ;")
                layer = name
            lines.append(f"        {_rect(box)}")
        lines += ["    END", f"  END {port}"]

    # every other piece of metal, the port pins cut out on their own layer
    lines.append("  OBS")
    for metal in metals:
        rest = (_region(top, layout, metal.drawing) + _region(top, layout, metal.pin)).merged() - pin_cover[metal.name]
        boxes = _rectangles(cell, metal.name, rest)
        if boxes:
            lines.append(f"    LAYER {metal.name} ;")
            lines += [f"      {_rect(box)}" for box in boxes]
    lines += ["  END", f"END {cell}", "", "END LIBRARY", ""]
    return "\n".join(lines)


def write_lef(kit_name: str, cell: str, gds: str, output: str) -> None:
    # a failed cell leaves no LEF behind, not even the one of an earlier build
    target = Path(output)
    try:
        text = abstract(kit_name, cell, gds)
    except LefError:
        target.unlink(missing_ok=True)
        raise
    target.parent.mkdir(parents=True, exist_ok=True)
    target.write_text(text)


if __name__ == "__main__" or "cell" in globals():
    try:
        write_lef(globals()["kit"], globals()["cell"], globals()["gds"], globals()["output"])
    except LefError as error:
        print(f"lef: {error}", file=sys.stderr)
        sys.exit(1)
