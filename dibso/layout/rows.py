from __future__ import annotations

from dataclasses import dataclass, field

import klayout.db as db

from .tracks import track_order


@dataclass(frozen=True)
class Finger:
    cell: db.Cell
    activ: db.Box
    source: db.Box
    drain: db.Box
    gate: db.Box


@dataclass(frozen=True)
class Slot:
    device: str | None
    drain: str
    gate: str
    source: str
    width_nm: int
    length_nm: int


@dataclass
class Channel:
    nets: list[str]
    y: dict[str, int] = field(default_factory=dict)
    x: dict[str, list[int]] = field(default_factory=dict)


class Pen:
    """Boxes and vias of the routing levels, drawn into one cell."""

    def __init__(self, primitives, cell: db.Cell):
        self.primitives = primitives
        self.cell = cell

    def box(self, layer: str, left: int, bottom: int, right: int, top_edge: int) -> None:
        self.cell.shapes(self.primitives.index[layer]).insert(db.Box(left, bottom, right, top_edge))

    def via(self, level: int, x: int, y: int) -> None:
        """One cut of Via1, Via2 or Via3 centred on (x, y), a Via1 cut with its first-metal pad."""
        half = getattr(self.primitives, f"via{level}") // 2
        self.box(f"via{level}", x - half, y - half, x + half, y + half)
        if level == 1:
            pad = self.primitives.via_metal // 2
            self.box("metal1", x - pad, y - pad, x + pad, y + pad)


def _snap(value: float, grid: int) -> int:
    return int(round(value / grid)) * grid


def draw_rows(primitives, top: db.Cell, polarity: str, rail: str, ports: tuple[str, ...],
              groups: list[list[list[Slot]]], grid_nm: int) -> db.Box:
    """Draw groups of finger rows, their channels, trunks and tap ring; return the ring's outer box."""
    index = primitives.index
    pitch = primitives.pitch
    half_track = primitives.track // 2
    half_pad = primitives.via_metal // 2
    pen = Pen(primitives, top)
    box = pen.box

    channels: list[Channel] = []
    dummies: list[tuple[str, db.Box]] = []
    row_right = 0
    bottom_edge = 0
    for group in groups:
        bottom_count = max(len(track_order(_nets(row, ("source", "drain")))) for row in group)
        top_count = max(len(track_order(_nets(row, ("gate",)))) for row in group)
        for row in group:
            fingers = [primitives.finger(polarity, slot.width_nm, slot.length_nm) for slot in row]
            activ_width = max(finger.activ.width() for finger in fingers)
            height = max(finger.activ.height() for finger in fingers)
            step = _snap(activ_width + primitives.finger_space + grid_nm / 2, 2 * grid_nm)
            base = bottom_edge + half_track + pitch * bottom_count
            center = base + height // 2
            lower = Channel(_nets(row, ("source", "drain")))
            upper = Channel(_nets(row, ("gate",)))
            for number, net in enumerate(track_order(lower.nets)):
                if net is not None:
                    lower.y[net] = base - pitch * (number + 1)
            for number, net in enumerate(track_order(upper.nets)):
                if net is not None:
                    upper.y[net] = base + height + 900 + pitch * number

            # fingers and their stubs to the channels
            for column, (slot, finger) in enumerate(zip(row, fingers)):
                x = column * step - finger.activ.left
                y = _snap(center - finger.activ.height() / 2, grid_nm) - finger.activ.bottom
                top.insert(db.CellInstArray(finger.cell.cell_index(), db.Trans(x, y)))
                moved = db.Trans(x, y)
                source, drain, gate = (moved * finger.source, moved * finger.drain, moved * finger.gate)
                if slot.device is None:
                    box("metal1", source.left, source.top - 1, source.right, gate.top)
                    box("metal1", drain.left, drain.top - 1, drain.right, gate.top)
                    bar = db.Box(source.left, gate.bottom, drain.right, gate.top)
                    top.shapes(index["metal1"]).insert(bar)
                    dummies.append(("left" if column == 0 else "right", bar))
                    continue
                for strip, net in ((source, slot.source), (drain, slot.drain)):
                    xc = strip.center().x
                    box("metal1", strip.left, lower.y[net] - half_pad, strip.right, strip.bottom + 1)
                    pen.via(1, xc, lower.y[net])
                    lower.x.setdefault(net, []).append(xc)
                xc = gate.center().x
                half_stub = source.width() // 2
                box("metal1", xc - half_stub, gate.bottom, xc + half_stub, upper.y[slot.gate] + half_pad)
                pen.via(1, xc, upper.y[slot.gate])
                upper.x.setdefault(slot.gate, []).append(xc)
                row_right = max(row_right, x + finger.activ.right)
            row_right = max(row_right, (len(row) - 1) * step + activ_width)
            channels += [lower, upper]
            bottom_edge = base + height + 900 + pitch * (top_count - 1) + half_track + pitch // 2
    return finish_block(primitives, top, polarity, rail, ports, channels, dummies, row_right, bottom_edge)


def finish_block(primitives, top: db.Cell, polarity: str, rail: str, ports: tuple[str, ...],
                 channels: list[Channel], dummies: list[tuple[str, db.Box]], row_right: int,
                 content_top: int) -> db.Box:
    """Trunks from the channels, the tap ring and the port pins of one block; return the ring's outer box.

    The content starts at x = 0 with its lowest channel track half a track above y = 0.
    """
    index = primitives.index
    pitch = primitives.pitch
    half_track = primitives.track // 2
    pen = Pen(primitives, top)
    box = pen.box

    # trunks on the third metal, one per net
    nets = list(ports) + sorted({net for channel in channels for net in channel.nets} - set(ports))
    trunk_x = {net: row_right + 2 * pitch + pitch * number for number, net in enumerate(nets)}
    spans = {net: [] for net in nets}
    for channel in channels:
        for net, y in channel.y.items():
            xs = channel.x[net]
            box("metal2", min(xs) - half_track, y - half_track, trunk_x[net] + half_track, y + half_track)
            pen.via(2, trunk_x[net], y)
            spans[net].append(y)

    # tap ring around the content
    content = db.Box(-pitch, -pitch // 2, trunk_x[nets[-1]] + pitch, content_top)
    inner = content.enlarged(600, 600)
    primitives.ring(top, inner, polarity)
    ring = primitives.ring_outline(inner)
    ring_inner = ring.enlarged(-primitives.tap_metal, -primitives.tap_metal)
    for side, bar in dummies:
        if side == "left":
            box("metal1", ring_inner.left - 1, bar.bottom, bar.left + 1, bar.top)
        else:
            box("metal1", bar.right - 1, bar.bottom, ring_inner.right + 1, bar.top)

    rail_y = ring.bottom + primitives.tap_metal // 2
    for net in nets:
        x = trunk_x[net]
        low = min(spans[net], default=content_top) - half_track
        if net == rail:
            low = rail_y - half_track
            pen.via(2, x, rail_y)
            if not primitives.ring_has_metal2:
                pen.via(1, x, rail_y)
                box("metal2", x - 200, rail_y - 200, x + 200, rail_y + 200)
        box("metal3", x - half_track, low, x + half_track, content_top)
        if net in ports:
            box("metal3_pin", x - half_track, content_top - pitch, x + half_track, content_top)
            top.shapes(index["metal3_label"]).insert(db.Text(net, db.Trans(x, content_top - pitch // 2)))
    return ring


def ring_band(inner: db.Box, width: int, metal: int) -> tuple[db.Box, db.Region]:
    """Outer edge and shape of the metal centred on a tap ring of this width outside `inner`."""
    margin = (width - metal) // 2
    outline = inner.enlarged(width - margin, width - margin)
    return outline, db.Region(outline) - db.Region(inner.enlarged(margin, margin))


def ring_cuts(shapes: db.Shapes, inner: db.Box, outer: db.Box, size: int, space: int) -> None:
    """Square cuts centred along a ring between `inner` and `outer`, the corners held by the top and bottom rows."""
    pitch = size + space
    offset = (inner.left - outer.left - size) // 2
    for y in (outer.bottom + offset, inner.top + offset):
        for x in range(outer.left + offset, outer.right - offset - size + 1, pitch):
            shapes.insert(db.Box(x, y, x + size, y + size))
    for x in (outer.left + offset, inner.right + offset):
        for y in range(outer.bottom + offset + pitch, inner.top + offset - pitch + 1, pitch):
            shapes.insert(db.Box(x, y, x + size, y + size))


def _nets(row: list[Slot], terminals: tuple[str, ...]) -> list[str]:
    nets = []
    for slot in row:
        if slot.device is None:
            continue
        for terminal in terminals:
            net = getattr(slot, terminal)
            if net not in nets:
                nets.append(net)
    return nets
