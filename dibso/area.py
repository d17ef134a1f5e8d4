from __future__ import annotations

from dataclasses import asdict, dataclass
from typing import Mapping

from .cells import ROWS_PER_GROUP, CellPlan, cell_devices, cell_plan
from .kits import SKY130, Kit, KitError, kit_named
from .layout.compact import compact_device, compact_plan
from .layout.tracks import track_order
from .units import CellSizing, DataError, DeviceSize, Sizing, device_size_from


@dataclass(frozen=True)
class LayoutRules:
    """Row geometry of one kit in nm, as the layout draws it."""

    grid: int
    # diffusion beyond the gate on each side of a finger
    diffusion_extension: int
    finger_space: int
    track: int
    pitch: int
    tap_width: int
    # p implant beyond a p-tap ring, n-well beyond an n-tap ring
    p_tap_margin: int
    n_well_margin: int


# the gate channel starts this far above the diffusion, and the ring this far outside the content
GATE_RISE = 900
RING_CLEARANCE = 600

# The estimate does not place the cells of the top cell, so an assumed quarter of the
# cell areas is added for placing and routing them.
TOP_ROUTING_OVERHEAD = 0.25


def _sky130_rules() -> LayoutRules:
    rules = {name: round(value * 1000) for name, value in SKY130.rules_um.items()}
    grid = round(SKY130.grid_um * 1000)

    def up(value):
        return -(-round(value) // grid) * grid

    track = up(max(rules["via_size"] + 2 * rules["via_metal_enclosure_end"],
                   rules["mcon_size"] + 2 * rules["met1_mcon_enclosure_end"]))
    return LayoutRules(
        grid=grid,
        diffusion_extension=max(rules["diff_extension"], rules["licon_diff_enclosure_end"]
                                + rules["licon_size"] + rules["licon_gate_space"]),
        finger_space=rules["diff_space"],
        track=track,
        pitch=2 * up((track + max(rules["met1_space"], rules["met2_space"])) / 2),
        tap_width=up(rules["licon_size"] + 2 * rules["licon_tap_enclosure_end"]),
        p_tap_margin=rules["implant_enclosure"],
        n_well_margin=rules["nwell_enclosure"],
    )


# ihp-sg13g2 fingers are the kit's SG13_dev PCells, whose source and drain reach 340 nm
# beyond the gate; the other figures repeat the constants of the ihp-sg13g2 layout module,
# which cannot be imported without klayout
RULES = {
    "ihp-sg13g2": LayoutRules(
        grid=5,
        diffusion_extension=340,
        finger_space=250,
        track=300,
        pitch=600,
        tap_width=360,
        p_tap_margin=100,
        n_well_margin=310,
    ),
    "sky130": _sky130_rules(),
}


@dataclass(frozen=True)
class _Row:
    # width and length of each finger in nm, dummies included
    fingers: tuple[tuple[int, int], ...]
    # tracks of the source and drain channel and of the gate channel, empty ones included
    channel_tracks: int
    gate_tracks: int


def _rules(kit: Kit | str) -> tuple[Kit, LayoutRules]:
    if isinstance(kit, str):
        try:
            kit = kit_named(kit)
        except KitError as error:
            raise DataError(str(error)) from None
    if not isinstance(kit, Kit):
        raise DataError(f"expected a kit or its name, found {type(kit).__name__}")
    if kit.name not in RULES:
        raise DataError(f"no layout rules for kit {kit.name!r}; the kits are {', '.join(sorted(RULES))}")
    return kit, RULES[kit.name]


def _nm(value_um: float) -> int:
    return round(value_um * 1000)


def _tracks(nets: set[str]) -> int:
    return len(track_order(sorted(nets)))


def _step(activ: int, rules: LayoutRules) -> int:
    # the rows snap each finger step to twice the grid
    coarse = 2 * rules.grid
    return int(round((activ + rules.finger_space + rules.grid / 2) / coarse)) * coarse


def _row_length(row: _Row, rules: LayoutRules) -> int:
    activs = [length + 2 * rules.diffusion_extension for _, length in row.fingers]
    return sum(_step(activ, rules) for activ in activs[:-1]) + activs[-1]


def _group_height(rows: list[_Row], rules: LayoutRules) -> int:
    channel = max(row.channel_tracks for row in rows)
    gates = max(row.gate_tracks for row in rows)
    height = 0
    for row in rows:
        tallest = max(width for width, _ in row.fingers)
        height += (rules.track // 2 * 2 + rules.pitch * (channel + gates - 1) + rules.pitch // 2
                   + tallest + GATE_RISE)
    return height


def _block_area(groups: list[list[_Row]], nets: int, polarity: str, rules: LayoutRules) -> int:
    """Bounding box in nm2 of rows, their trunks and the tap ring with its implant or well."""
    length = max(_row_length(row, rules) for rows in groups for row in rows)
    height = sum(_group_height(rows, rules) for rows in groups)
    margin = RING_CLEARANCE + rules.tap_width + (rules.p_tap_margin if polarity == "n" else rules.n_well_margin)
    width = length + rules.pitch * (nets + 3) + 2 * margin
    return width * (height + rules.pitch // 2 + 2 * margin)


def _checked_sizes(kit: Kit, plan: CellPlan, sizes: Mapping[str, DeviceSize]) -> None:
    """Hold the sizes to the rules of the sizing reader, the netlist and the layout."""
    if not isinstance(sizes, Mapping):
        raise DataError(f"{plan.name}: expected device sizes by name, found {type(sizes).__name__}")
    for name, size in sizes.items():
        if not isinstance(size, DeviceSize):
            raise DataError(f"{plan.name}.{name}: expected a DeviceSize, found {type(size).__name__}")
        device_size_from(asdict(size), f"{plan.name}.{name}")

    # the cell's own checks, so that no estimate is given for a cell that could not be drawn
    sizing = Sizing(kit.name, "area estimate", {plan.name: CellSizing(plan.name, dict(sizes))},
                    source=f"sizes on {kit.name}")
    cell_devices(plan.name, sizing, kit)


def _drawn_area(plan: CellPlan, sizes: Mapping[str, DeviceSize], rules: LayoutRules) -> int:
    terminals = {device.name: device for device in plan.terminals}
    nets = set(plan.ports)
    groups = []
    for group in plan.groups:
        channel = {net for name in group for net in (terminals[name].source, terminals[name].drain)}
        gates = {terminals[name].gate for name in group}
        nets |= channel | gates
        per_row = sum(sizes[name].fingers for name in group) // ROWS_PER_GROUP
        finger = (_nm(sizes[group[0]].width_um), _nm(sizes[group[0]].length_um))
        row = _Row((finger,) * (per_row + 2), _tracks(channel), _tracks(gates))
        groups.append([row] * ROWS_PER_GROUP)
    return _block_area(groups, len(nets), plan.polarity, rules)


def _undrawn_area(plan: CellPlan, sizes: Mapping[str, DeviceSize], rules: LayoutRules) -> int:
    """One block per polarity, its fingers shared over two rows to even their lengths."""
    area = 0
    for polarity in ("n", "p"):
        devices = [device for device in plan.terminals if device.polarity == polarity]
        if not devices:
            continue
        fingers = sorted(((_nm(sizes[device.name].width_um), _nm(sizes[device.name].length_um))
                          for device in devices for _ in range(sizes[device.name].fingers)),
                         key=lambda finger: finger[1], reverse=True)
        rows: list[list[tuple[int, int]]] = [[] for _ in range(ROWS_PER_GROUP)]
        lengths = [0] * ROWS_PER_GROUP
        for finger in fingers:
            shortest = lengths.index(min(lengths))
            rows[shortest].append(finger)
            lengths[shortest] += finger[1] + 2 * rules.diffusion_extension + rules.finger_space
        channel = {net for device in devices for net in (device.source, device.drain)}
        gates = {device.gate for device in devices}
        drawn = [_Row((row[0], *row, row[-1]), _tracks(channel), _tracks(gates)) for row in rows if row]
        area += _block_area([drawn], len(channel | gates), polarity, rules)
    return area


def _compact_area(plan: CellPlan, sizes: Mapping[str, DeviceSize]) -> int:
    """Bounding box in nm2 of the compact rows that the layout draws from the same plan."""
    devices = [compact_device(terminals, sizes[terminals.name]) for terminals in plan.terminals]
    try:
        return compact_plan(devices, plan.ports).area_nm2
    except ValueError as error:
        raise DataError(f"{plan.name}: {error}") from None


def cell_area_um2(kit: Kit | str, cell: str, sizes: Mapping[str, DeviceSize]) -> float:
    """Estimated bounding box area of one cell, drawn or not, from its device sizes."""
    kit, rules = _rules(kit)
    plan = cell_plan(cell)
    if plan.instances:
        raise DataError(f"{cell} places cells and has no devices of its own; use comparator_area_um2")
    _checked_sizes(kit, plan, sizes)
    if plan.drawn:
        area = _drawn_area(plan, sizes, rules)
    elif kit.name in plan.compact_on:
        area = _compact_area(plan, sizes)
    else:
        area = _undrawn_area(plan, sizes, rules)
    return area * 1e-6


def comparator_area_um2(kit: Kit | str, sizing: Sizing) -> dict[str, float]:
    """Area of every cell of the comparator and of the comparator with its top-level routing."""
    kit, _ = _rules(kit)
    if not isinstance(sizing, Sizing):
        raise DataError(f"expected a Sizing, found {type(sizing).__name__}")
    if sizing.kit != kit.name:
        raise DataError(f"{sizing.source}: kit is {sizing.kit!r}, not {kit.name!r}")
    areas = {}
    for instance in cell_plan("comparator").instances:
        if instance.cell not in sizing.cells:
            raise DataError(f"{sizing.source}: cells.{instance.cell} is missing")
        areas[instance.cell] = cell_area_um2(kit, instance.cell, sizing.cells[instance.cell].devices)
    areas["comparator"] = sum(areas.values()) * (1 + TOP_ROUTING_OVERHEAD)
    return areas
