from __future__ import annotations

from dataclasses import dataclass, field

from .tracks import RAILS

# the kit's SG13_dev PCells in nm: diffusion beyond the gate, the least active height,
# and the source and drain strips of first metal
IHP_EXTENSION = 340
IHP_NARROW_EXTENSION = 370
IHP_NARROW_WIDTH = 300
STRIP_INSET = 70
STRIP_WIDTH = 160
NARROW_STRIP_INSET = 20
# gate contact pad above the active area, and the poly beyond it
GATE_PAD_CENTER = 330
GATE_POLY_TOP = 480
POLY_BELOW = 180

GRID = 5
FINGER_SPACE = 250
TRACK = 300
PITCH = 600
VIA_PAD = 290
GATE_STUB = 160
# first metal on a gate contact, grown to the kit's least first-metal area
GATE_PAD_HALF = 170
METAL1_SPACE = 300
# a first track half a pitch under the top of the active area keeps its via clear of the gate pads
CHANNEL_DROP = 300
POLY_SPACE = 250
# ends of two nets on one track, centre to centre; two neighbouring strips are this far apart
TRACK_GAP = 550
SHORTEST_SEGMENT = 300
RING_CLEARANCE = 600
TAP_WIDTH = 360
TAP_METAL = 300
RAIL_PAD = 400
P_TAP_MARGIN = 100
N_WELL_MARGIN = 310
# p-tap implant of the lower ring to the n-well of the upper one
WELL_GAP = 600


@dataclass(frozen=True)
class CompactDevice:
    name: str
    polarity: str
    drain: str
    gate: str
    source: str
    width_nm: int
    length_nm: int
    fingers: int


def compact_device(terminals, size) -> CompactDevice:
    """One device of a cell plan at its size, in nm."""
    return CompactDevice(terminals.name, terminals.polarity, terminals.drain, terminals.gate, terminals.source,
                         round(size.width_um * 1000), round(size.length_um * 1000), size.fingers)


@dataclass(frozen=True)
class Placed:
    device: str
    polarity: str
    width_nm: int
    length_nm: int
    # lower left corner of the active area
    x: int
    y: int
    activ_width: int
    activ_height: int


@dataclass
class Segment:
    net: str
    band: str
    left: int
    right: int
    # via1 points (x, terminal kind) and the trunk or ring column this segment reaches
    points: list[tuple[int, str]] = field(default_factory=list)
    track: int = 0


@dataclass
class Row:
    polarity: str
    fingers: list[tuple[CompactDevice, int]] = field(default_factory=list)
    width: int = 0
    top: int = 0
    channel: list[Segment] = field(default_factory=list)
    gates: list[Segment] = field(default_factory=list)

    @property
    def channel_tracks(self) -> int:
        return 1 + max((segment.track for segment in self.channel), default=-1)

    @property
    def gate_tracks(self) -> int:
        return 1 + max((segment.track for segment in self.gates), default=-1)

    @property
    def height(self) -> int:
        return max(activ_height(device.width_nm) for device, _ in self.fingers)


@dataclass
class CompactPlan:
    """Every shape of a compact cell in nm, for the drawing and for the area estimate."""

    fingers: list[Placed] = field(default_factory=list)
    boxes: list[tuple[str, tuple[int, int, int, int]]] = field(default_factory=list)
    vias: list[tuple[int, int, int]] = field(default_factory=list)
    rings: list[tuple[str, tuple[int, int, int, int]]] = field(default_factory=list)
    pins: list[tuple[str, tuple[int, int, int, int]]] = field(default_factory=list)
    outline: tuple[int, int, int, int] = (0, 0, 0, 0)
    rows: list[Row] = field(default_factory=list)

    @property
    def area_nm2(self) -> int:
        left, bottom, right, top = self.outline
        return (right - left) * (top - bottom)


def activ_width(width_nm: int, length_nm: int) -> int:
    extension = IHP_NARROW_EXTENSION if width_nm < IHP_NARROW_WIDTH else IHP_EXTENSION
    return length_nm + 2 * extension


def activ_height(width_nm: int) -> int:
    return max(width_nm, IHP_NARROW_WIDTH)


def _step(width: int) -> int:
    coarse = 2 * GRID
    return int(round((width + FINGER_SPACE + GRID / 2) / coarse)) * coarse


def _strips(device: CompactDevice, x: int, top: int) -> dict[str, tuple[int, int, int, int]]:
    """Source and drain strips of one finger whose active area starts at x and ends at top."""
    width = activ_width(device.width_nm, device.length_nm)
    height = activ_height(device.width_nm)
    inset = NARROW_STRIP_INSET if device.width_nm < IHP_NARROW_WIDTH else 0
    bottom, upper = top - height + inset, top - inset
    return {
        "source": (x + STRIP_INSET, bottom, x + STRIP_INSET + STRIP_WIDTH, upper),
        "drain": (x + width - STRIP_INSET - STRIP_WIDTH, bottom, x + width - STRIP_INSET, upper),
    }


def packed_rows(devices: list[CompactDevice], polarity: str, limit: int) -> list[Row]:
    """Fingers of one polarity in the given device order, each into the first row it fits."""
    rows: list[Row] = []
    for device in devices:
        if device.polarity != polarity:
            continue
        width = activ_width(device.width_nm, device.length_nm)
        for _ in range(device.fingers):
            for row in rows:
                if row.width + width <= limit:
                    break
            else:
                row = Row(polarity)
                rows.append(row)
            row.fingers.append((device, row.width))
            row.width += _step(width)
    for row in rows:
        last, x = row.fingers[-1]
        row.width = x + activ_width(last.width_nm, last.length_nm)
    return rows


def _terminals(row: Row) -> list[tuple[str, str, int]]:
    """Net, band and x of every terminal of a row."""
    terminals = []
    for device, x in row.fingers:
        width = activ_width(device.width_nm, device.length_nm)
        terminals.append((device.source, "channel", x + STRIP_INSET + STRIP_WIDTH // 2))
        terminals.append((device.drain, "channel", x + width - STRIP_INSET - STRIP_WIDTH // 2))
        terminals.append((device.gate, "gate", x + width // 2))
    return terminals


def _trunk_columns(rows: list[Row], ports: tuple[str, ...], width: int) -> dict[str, int]:
    """A third-metal column for every net that joins two bands or leaves the cell, near its terminals."""
    places: dict[str, set[tuple[int, str]]] = {}
    xs: dict[str, list[int]] = {}
    for number, row in enumerate(rows):
        for net, band, x in _terminals(row):
            if net in RAILS:
                continue
            places.setdefault(net, set()).add((number, band))
            xs.setdefault(net, []).append(x)
    wanted = {net: sorted(xs[net])[len(xs[net]) // 2] for net in xs if len(places[net]) > 1 or net in ports}
    wanted.update({net: width for net in ports if net in RAILS})
    slots = list(range(PITCH // 2, width - PITCH // 2 + 1, PITCH))
    if len(slots) < len(wanted):
        raise ValueError(f"{len(wanted)} columns do not fit over {width} nm")
    columns = {}
    for net in sorted(wanted, key=lambda name: (wanted[name], name)):
        free = [slot for slot in slots if slot not in columns.values()]
        columns[net] = min(free, key=lambda slot: (abs(slot - wanted[net]), slot))
    return columns


def _segments(row: Row, band: str, columns: dict[str, int], ring_x: tuple[int, int]) -> list[Segment]:
    segments: dict[str, Segment] = {}
    for net, kind, x in _terminals(row):
        if kind != band:
            continue
        segment = segments.setdefault(net, Segment(net, band, x, x))
        segment.points.append((x, "via"))
        segment.left, segment.right = min(segment.left, x), max(segment.right, x)
    for net, segment in segments.items():
        if net in RAILS:
            left, right = ring_x
            reach = left if segment.left - left <= right - segment.right else right
            segment.points.append((reach, "ring"))
        elif net in columns:
            reach = columns[net]
            segment.points.append((reach, "column"))
        else:
            continue
        segment.left, segment.right = min(segment.left, reach), max(segment.right, reach)
    # a second-metal piece under the kit's least area grows to the right
    for segment in segments.values():
        segment.right = max(segment.right, segment.left + SHORTEST_SEGMENT)
    return list(segments.values())


def _assign_tracks(segments: list[Segment]) -> None:
    """Left-edge assignment: each segment on the first track whose last segment ends far enough left."""
    ends: list[int] = []
    for segment in sorted(segments, key=lambda item: (item.left, item.right, item.net)):
        for number, end in enumerate(ends):
            if segment.left - end >= TRACK_GAP:
                break
        else:
            number = len(ends)
            ends.append(0)
        segment.track = number
        ends[number] = segment.right


def _stack_rows(rows: list[Row], top: int) -> tuple[int, int]:
    """Set the top of each row's active area from the first row down; return the content's top and bottom."""
    content_top = top + max(GATE_POLY_TOP, GATE_PAD_CENTER + PITCH * (rows[0].gate_tracks - 1) + TRACK // 2)
    rows[0].top = top
    for upper, lower in zip(rows, rows[1:]):
        by_poly = upper.height + POLY_BELOW + POLY_SPACE + GATE_POLY_TOP
        by_tracks = PITCH * (upper.channel_tracks + lower.gate_tracks) + CHANNEL_DROP - PITCH + GATE_PAD_CENTER
        by_stubs = upper.height + METAL1_SPACE + GATE_PAD_CENTER + PITCH * (lower.gate_tracks - 1) + GATE_PAD_HALF
        lower.top = upper.top - _up(max(by_poly, by_tracks, by_stubs))
    last = rows[-1]
    lowest_track = last.top - CHANNEL_DROP - PITCH * (last.channel_tracks - 1) - TRACK // 2
    bottom = min(last.top - last.height - POLY_BELOW, lowest_track)
    return content_top, bottom


def _up(value: int) -> int:
    return -(-value // GRID) * GRID


# the ring's first metal is centred this far outside its inner edge
RING_METAL_OFFSET = (TAP_WIDTH - TAP_METAL) // 2 + TAP_METAL // 2


def compact_plan(devices: list[CompactDevice], ports: tuple[str, ...]) -> CompactPlan:
    """Rows of n fingers in a p-tap ring under rows of p fingers in an n-well ring, routed over the devices.

    Every net runs on second-metal tracks over the rows, one band of tracks on the sources
    and drains and one on the gates of each row, and nets that join two bands or leave the
    cell climb a third-metal column. The rails run to their ring, and the ports end on
    third-metal pins at the top of the upper ring's content.
    """
    widest = max(activ_width(device.width_nm, device.length_nm) for device in devices)
    blocks = [(polarity, packed_rows(devices, polarity, widest)) for polarity in ("n", "p")]
    blocks = [(polarity, rows) for polarity, rows in blocks if rows]
    width = max(row.width for _, rows in blocks for row in rows)
    all_rows = [row for _, rows in blocks for row in rows]
    columns = _trunk_columns(all_rows, ports, width)
    ring_x = (-RING_CLEARANCE - RING_METAL_OFFSET, width + RING_CLEARANCE + RING_METAL_OFFSET)
    for row in all_rows:
        row.channel = _segments(row, "channel", columns, ring_x)
        row.gates = _segments(row, "gate", columns, ring_x)
        _assign_tracks(row.channel)
        _assign_tracks(row.gates)

    plan = CompactPlan()
    outline = None
    base = 0
    rail_points: dict[str, int] = {}
    content_tops = []
    for polarity, rows in blocks:
        margin = P_TAP_MARGIN if polarity == "n" else N_WELL_MARGIN
        # rows are stacked from the top, so the block is drawn at a trial height and lifted onto the one below
        content_top, content_bottom = _stack_rows(rows, 0)
        lift = base + margin + TAP_WIDTH + RING_CLEARANCE - content_bottom
        for row in rows:
            row.top += lift
        content = (0, content_bottom + lift, width, content_top + lift)
        inner = (content[0] - RING_CLEARANCE, content[1] - RING_CLEARANCE,
                 content[2] + RING_CLEARANCE, content[3] + RING_CLEARANCE)
        plan.rings.append((polarity, inner))
        outer = (inner[0] - TAP_WIDTH - margin, inner[1] - TAP_WIDTH - margin,
                 inner[2] + TAP_WIDTH + margin, inner[3] + TAP_WIDTH + margin)
        outline = outer if outline is None else (min(outline[0], outer[0]), min(outline[1], outer[1]),
                                                 max(outline[2], outer[2]), max(outline[3], outer[3]))
        base = outer[3] + WELL_GAP
        # the lower ring's rail climbs from its upper side, the upper ring's from its lower side
        if polarity == "n":
            rail_points["VSS"] = inner[3] + RING_METAL_OFFSET
        else:
            rail_points["VDD"] = inner[1] - RING_METAL_OFFSET
        content_tops.append(content[3])
        for row in rows:
            _draw_row(plan, row)
    pin_top = content_tops[-1]

    # columns between their lowest and highest via, the ports on up to their pins
    spans: dict[str, list[int]] = {net: [] for net in columns}
    for row in all_rows:
        for segment in row.channel + row.gates:
            for x, kind in segment.points:
                if kind == "column":
                    spans[segment.net].append(_track_y(row, segment))
    for net, y in rail_points.items():
        if net in columns:
            x = columns[net]
            plan.vias.append((1, x, y))
            plan.boxes.append(("metal2", (x - RAIL_PAD // 2, y - RAIL_PAD // 2, x + RAIL_PAD // 2, y + RAIL_PAD // 2)))
            plan.vias.append((2, x, y))
            spans[net].append(y)
    for net, x in columns.items():
        ys = spans[net]
        if not ys:
            raise ValueError(f"net {net} has a column but no via on it")
        low, high = min(ys), max(ys)
        if net in ports:
            high = pin_top
            plan.pins.append((net, (x - TRACK // 2, pin_top - PITCH, x + TRACK // 2, pin_top)))
        plan.boxes.append(("metal3", (x - TRACK // 2, low - TRACK // 2, x + TRACK // 2, high + TRACK // 2)))
    missing = [net for net in ports if net not in columns]
    if missing:
        raise ValueError(f"ports {', '.join(missing)} reach no device of the cell")
    plan.outline = outline
    plan.rows = all_rows
    return plan


def _track_y(row: Row, segment: Segment) -> int:
    if segment.band == "gate":
        return row.top + GATE_PAD_CENTER + PITCH * segment.track
    return row.top - CHANNEL_DROP - PITCH * segment.track


def _draw_row(plan: CompactPlan, row: Row) -> None:
    for device, x in row.fingers:
        height = activ_height(device.width_nm)
        plan.fingers.append(Placed(device.name, device.polarity, device.width_nm, device.length_nm, x,
                                   row.top - height, activ_width(device.width_nm, device.length_nm), height))
    half_pad = VIA_PAD // 2
    strips = {}
    for device, x in row.fingers:
        for strip in _strips(device, x, row.top).values():
            strips[(strip[0] + strip[2]) // 2] = strip
    for segment in row.channel + row.gates:
        y = _track_y(row, segment)
        plan.boxes.append(("metal2", (segment.left - TRACK // 2, y - TRACK // 2, segment.right + TRACK // 2,
                                      y + TRACK // 2)))
        for x, kind in segment.points:
            if kind == "column":
                plan.vias.append((2, x, y))
                continue
            plan.vias.append((1, x, y))
            if kind == "ring" or segment.band == "channel" and y - half_pad >= strips[x][1]:
                continue
            if segment.band == "channel":
                left, bottom, right, _ = strips[x]
                plan.boxes.append(("metal1", (left, y - half_pad, right, bottom + 1)))
            elif segment.track:
                pad_bottom = row.top + GATE_PAD_CENTER
                plan.boxes.append(("metal1", (x - GATE_STUB // 2, pad_bottom, x + GATE_STUB // 2, y + half_pad)))
            else:
                plan.boxes.append(("metal1", (x - half_pad, y - GATE_PAD_HALF, x + half_pad, y + GATE_PAD_HALF)))
