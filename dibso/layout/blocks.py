from __future__ import annotations

from dataclasses import dataclass
from itertools import permutations

import klayout.db as db

from .rows import Channel, Pen, Slot, draw_rows, finish_block
from .tracks import RAILS, track_order

# spacing between placed blocks, and from a block's edge to the nearest routing track
BLOCK_GAP = 2000
CHANNEL_MARGIN = 1000
# unmatched fingers share a row up to this width, or the width of the widest finger
ROW_WIDTH = 12000
SHORTEST_TRACK = 2000
# weight of the placement's width against the summed signal track length
ROW_WEIGHT = 4


@dataclass(frozen=True)
class Pin:
    net: str
    box: db.Box


@dataclass(frozen=True)
class Block:
    cell: db.Cell
    pins: tuple[Pin, ...]


def read_pins(cell: db.Cell, index: dict, nets: dict[str, str] | None = None) -> tuple[Pin, ...]:
    """Labelled third-metal pins of a flat block, renamed through `nets` where given."""
    boxes = [shape.box for shape in cell.shapes(index["metal3_pin"]).each() if shape.is_box()]
    pins = []
    for shape in cell.shapes(index["metal3_label"]).each():
        if not shape.is_text():
            continue
        point = shape.text.trans.disp
        owners = [box for box in boxes if box.contains(point)]
        if len(owners) != 1:
            raise RuntimeError(f"{cell.name}: label {shape.text.string} lies on {len(owners)} pins, not one")
        name = shape.text.string
        if nets is not None:
            if name not in nets:
                raise RuntimeError(f"{cell.name}: pin {name} is not a port of the cell")
            name = nets[name]
        pins.append(Pin(name, owners[0]))
    return tuple(pins)


def section_rows(primitives, polarity: str, devices) -> list[list[Slot]]:
    """Unmatched fingers in rows, one length to a row, each row cut at ROW_WIDTH or its widest finger."""
    by_length: dict[int, list[Slot]] = {}
    for device in devices:
        slot = Slot(device.name, device.drain, device.gate, device.source,
                    round(device.size.width_um * 1000), round(device.size.length_um * 1000))
        by_length.setdefault(slot.length_nm, []).extend([slot] * device.size.fingers)
    steps = {slot: primitives.finger(polarity, slot.width_nm, slot.length_nm).activ.width() + primitives.finger_space
             for slots in by_length.values() for slot in slots}
    limit = max(ROW_WIDTH, *steps.values())
    rows = []
    for slots in by_length.values():
        row, width = [], 0
        for slot in slots:
            if row and width + steps[slot] > limit:
                rows.append(row)
                row, width = [], 0
            row.append(slot)
            width += steps[slot]
        rows.append(row)
    return rows


def draw_section(primitives, layout: db.Layout, name: str, polarity: str, rail: str, devices,
                 shared: tuple[str, ...], grid_nm: int) -> db.Cell:
    """Transistors of one polarity in rows inside one tap ring, with pins for the nets they share."""
    cell = layout.create_cell(name)
    ports = (rail, *(net for net in shared if net != rail))
    rows = section_rows(primitives, polarity, devices)
    draw_rows(primitives, cell, polarity, rail, ports, [[row] for row in rows], grid_nm)
    return cell


def _place(blocks: list[Block], y_of, mirrored: bool) -> list[tuple[Block, db.Trans]]:
    placed = []
    x = 0
    for block in blocks:
        outline = block.cell.bbox()
        if mirrored:
            trans = db.Trans(db.Trans.M0, db.Vector(x - outline.left, y_of(outline)))
        else:
            trans = db.Trans(db.Vector(x - outline.left, y_of(outline)))
        placed.append((block, trans))
        x += outline.width() + BLOCK_GAP
    return placed


def place_and_route(primitives, top: db.Cell, lower: list[Block], upper: list[Block],
                    ports: tuple[str, ...], port_pins: str) -> None:
    """Blocks in a lower row facing up and an upper row facing down, joined across the channel between.

    Every pin runs on the third metal to its net's track on the fourth metal. With port_pins
    "edge" each port's column goes on up to the top edge and carries the pin there, for a cell
    that a top cell places again; with "track" the pin and label lie on the port's track.
    """
    index = primitives.index
    pitch = primitives.pitch
    half_track = primitives.track // 2
    if port_pins not in ("edge", "track"):
        raise ValueError(f"port pins go on the edge or on the track, not {port_pins!r}")
    if upper and port_pins == "edge":
        raise ValueError("edge pins need a single row of blocks")
    pen = Pen(primitives, top)
    box = pen.box

    lower_top = max(block.cell.bbox().height() for block in lower)
    placed_lower = _place(lower, lambda outline: -outline.bottom, False)

    names = channel_nets(ports, lower + upper)
    tracks = track_order(names)
    track_y = {net: lower_top + CHANNEL_MARGIN + half_track + pitch * number
               for number, net in enumerate(tracks) if net is not None}
    channel_top = lower_top + CHANNEL_MARGIN + pitch * (len(tracks) - 1) + 2 * half_track + CHANNEL_MARGIN
    placed_upper = _place(upper, lambda outline: channel_top + outline.top, True)

    # columns from each pin's channel end to its track
    columns: dict[str, list[int]] = {net: [] for net in names}
    spans: list[tuple[str, int, int, int]] = []
    for placed, facing_up in ((placed_lower, True), (placed_upper, False)):
        for block, trans in placed:
            top.insert(db.CellInstArray(block.cell.cell_index(), trans))
            for pin in block.pins:
                moved = trans * pin.box
                x = moved.center().x
                y = track_y[pin.net]
                if facing_up:
                    low, high = moved.top - 1, y + half_track
                else:
                    low, high = y - half_track, moved.bottom + 1
                box("metal3", x - half_track, low, x + half_track, high)
                pen.via(3, x, y)
                columns[pin.net].append(x)
                spans.append((pin.net, x, low, high))
    _columns_apart(top.name, spans, pitch)

    for net in names:
        xs = columns[net]
        if not xs:
            raise RuntimeError(f"{top.name}: port {net} has no pin in any block")
        if len(xs) < 2 and net not in ports:
            raise RuntimeError(f"{top.name}: net {net} has one pin and is not a port")
        y = track_y[net]
        left, right = min(xs) - half_track, max(xs) + half_track
        right = max(right, left + SHORTEST_TRACK)
        box("metal4", left, y - half_track, right, y + half_track)
        if net not in ports:
            continue
        if port_pins == "track":
            box("metal4_pin", left, y - half_track, left + SHORTEST_TRACK, y + half_track)
            top.shapes(index["metal4_label"]).insert(db.Text(net, db.Trans(left + SHORTEST_TRACK // 2, y)))
        else:
            x = max(xs)
            box("metal3", x - half_track, y - half_track, x + half_track, channel_top)
            box("metal3_pin", x - half_track, channel_top - pitch, x + half_track, channel_top)
            top.shapes(index["metal3_label"]).insert(db.Text(net, db.Trans(x, channel_top - pitch // 2)))


def _columns_apart(name: str, spans: list[tuple[str, int, int, int]], pitch: int) -> None:
    """Refuse columns of two nets closer than a pitch over a common height.

    A column of the lower row and one of the upper row can meet in the channel, where
    nothing else keeps them apart.
    """
    for number, (net, x, low, high) in enumerate(spans):
        for other, other_x, other_low, other_high in spans[number + 1:]:
            if other != net and abs(other_x - x) < pitch and low < other_high and other_low < high:
                raise RuntimeError(f"{name}: the columns of {net} and {other} meet at x = {x / 1000:.3f} um")


def channel_nets(ports: tuple[str, ...], blocks: list[Block]) -> list[str]:
    """Nets of a channel, the ports first and the others by name, whatever the placement."""
    others = sorted({pin.net for block in blocks for pin in block.pins} - set(ports))
    return [*ports, *others]


def _columns(row: list[Block]) -> list[tuple[str, int]]:
    """Net and x of every pin of a row placed from x = 0."""
    columns = []
    x = 0
    for block in row:
        outline = block.cell.bbox()
        columns += [(pin.net, x - outline.left + pin.box.center().x) for pin in block.pins]
        x += outline.width() + BLOCK_GAP
    return columns


def _spans(lower: list[Block], upper: list[Block]) -> int:
    """Summed length of the signal tracks for blocks in this order."""
    columns: dict[str, list[int]] = {}
    for net, x in _columns(lower) + _columns(upper):
        columns.setdefault(net, []).append(x)
    return sum(max(xs) - min(xs) for net, xs in columns.items() if net not in RAILS)


def _meet(lower: list[Block], upper: list[Block], rank: dict[str, int], pitch: int) -> bool:
    # a rising column passes a falling one where its track lies above the other's
    falling = _columns(upper)
    return any(abs(x - other_x) < pitch and rank[net] > rank[other]
               for net, x in _columns(lower) for other, other_x in falling if other != net)


def arranged_rows(blocks: list[Block], ports: tuple[str, ...], pitch: int) -> tuple[list[Block], list[Block]]:
    """Blocks in two rows, ordered for the shortest signal tracks in a box not much wider than needed.

    Every order and split whose columns do not meet in the channel is tried; the cost is
    the summed signal track length plus ROW_WEIGHT times the wider row, ties to the
    earlier order.
    """
    tracks = track_order(channel_nets(ports, blocks))
    rank = {net: number for number, net in enumerate(tracks) if net is not None}
    best = None
    for order in permutations(range(len(blocks))):
        for split in range(1, len(blocks)):
            lower = [blocks[number] for number in order[:split]]
            upper = [blocks[number] for number in order[split:]]
            width = max(sum(block.cell.bbox().width() + BLOCK_GAP for block in row) for row in (lower, upper))
            cost = _spans(lower, upper) + ROW_WEIGHT * width
            if (best is None or cost < best[0]) and not _meet(lower, upper, rank, pitch):
                best = (cost, lower, upper)
    if best is None:
        raise RuntimeError("no placement of the blocks keeps their columns apart in the channel")
    return best[1], best[2]


def clear_pins(cell: db.Cell, index: dict) -> None:
    for layer in ("metal3_pin", "metal3_label", "metal4_pin", "metal4_label"):
        if layer in index:
            cell.shapes(index[layer]).clear()
