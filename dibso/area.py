from __future__ import annotations

from dataclasses import dataclass
from typing import Mapping

from .cells import ROWS_PER_GROUP, CellPlan, cell_plan
from .kits import SKY130, Kit, KitError, kit_named
from .units import DataError, DeviceSize, Sizing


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
    # poly resistor segments, their spacing and the contact head at each end
    resistor_space: int
    resistor_head: int


# the gate channel starts this far above the diffusion, and the ring this far outside the content
GATE_RISE = 900
RING_CLEARANCE = 600

# placement and routing of the cells in the top cell, which is not drawn yet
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
        resistor_space=500,
        resistor_head=1000,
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
        resistor_space=500,
        resistor_head=1000,
    ),
    "sky130": _sky130_rules(),
}


@dataclass(frozen=True)
class _Row:
    # width and length of each finger in nm, dummies included
    fingers: tuple[tuple[int, int], ...]
    channel_nets: int
    gate_nets: int


def _rules(kit: Kit | str) -> tuple[str, LayoutRules]:
    if isinstance(kit, str):
        try:
            kit = kit_named(kit)
        except KitError as error:
            raise DataError(str(error)) from None
    if kit.name not in RULES:
        raise DataError(f"no layout rules for kit {kit.name!r}; the kits are {', '.join(sorted(RULES))}")
    return kit.name, RULES[kit.name]


def _nm(value_um: float) -> int:
    return round(value_um * 1000)


def _step(activ: int, rules: LayoutRules) -> int:
    # the rows snap each finger step to twice the grid
    coarse = 2 * rules.grid
    return int(round((activ + rules.finger_space + rules.grid / 2) / coarse)) * coarse


def _row_length(row: _Row, rules: LayoutRules) -> int:
    activs = [length + 2 * rules.diffusion_extension for _, length in row.fingers]
    return sum(_step(activ, rules) for activ in activs[:-1]) + activs[-1]


def _group_height(rows: list[_Row], rules: LayoutRules) -> int:
    channel = max(row.channel_nets for row in rows)
    gates = max(row.gate_nets for row in rows)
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


def _resistor_area(size: DeviceSize, rules: LayoutRules) -> int:
    """Series segments side by side inside a p-tap ring."""
    width = size.fingers * (_nm(size.width_um) + rules.resistor_space) - rules.resistor_space
    height = _nm(size.length_um) + 2 * rules.resistor_head
    margin = RING_CLEARANCE + rules.tap_width + rules.p_tap_margin
    return (width + 2 * margin) * (height + 2 * margin)


def _checked_sizes(plan: CellPlan, sizes: Mapping[str, DeviceSize]) -> None:
    names = [terminals.name for terminals in plan.terminals] + [resistor.name for resistor in plan.resistors]
    for name in names:
        if name not in sizes:
            raise DataError(f"{plan.name}.{name} is missing")
        if not isinstance(sizes[name], DeviceSize):
            raise DataError(f"{plan.name}.{name}: expected a DeviceSize, found {type(sizes[name]).__name__}")
    for extra in sorted(sizes.keys() - set(names)):
        raise DataError(f"{plan.name}.{extra} is not a device of {plan.name}")


def _drawn_area(plan: CellPlan, sizes: Mapping[str, DeviceSize], rules: LayoutRules) -> int:
    terminals = {device.name: device for device in plan.terminals}
    nets = set(plan.ports)
    groups = []
    for group in plan.groups:
        for name in group:
            if sizes[name].fingers % ROWS_PER_GROUP:
                raise DataError(f"{plan.name}.{name}.fingers must be a multiple of {ROWS_PER_GROUP} "
                                f"for common-centroid rows, found {sizes[name].fingers}")
        channel = {net for name in group for net in (terminals[name].source, terminals[name].drain)}
        gates = {terminals[name].gate for name in group}
        nets |= channel | gates
        per_row = sum(sizes[name].fingers for name in group) // ROWS_PER_GROUP
        finger = (_nm(sizes[group[0]].width_um), _nm(sizes[group[0]].length_um))
        row = _Row((finger,) * (per_row + 2), len(channel), len(gates))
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
        drawn = [_Row((row[0], *row, row[-1]), len(channel), len(gates)) for row in rows if row]
        area += _block_area([drawn], len(channel | gates), polarity, rules)
    for resistor in plan.resistors:
        area += _resistor_area(sizes[resistor.name], rules)
    return area


def cell_area_um2(kit: Kit | str, cell: str, sizes: Mapping[str, DeviceSize]) -> float:
    """Estimated bounding box area of one cell, drawn or not, from its device sizes."""
    _, rules = _rules(kit)
    plan = cell_plan(cell)
    if plan.instances:
        raise DataError(f"{cell} places cells and has no devices of its own; use comparator_area_um2")
    _checked_sizes(plan, sizes)
    area = _drawn_area(plan, sizes, rules) if plan.drawn else _undrawn_area(plan, sizes, rules)
    return area * 1e-6


def comparator_area_um2(kit: Kit | str, sizing: Sizing) -> dict[str, float]:
    """Area of every cell of the comparator and of the comparator with its top-level routing."""
    name, _ = _rules(kit)
    if sizing.kit != name:
        raise DataError(f"{sizing.source}: kit is {sizing.kit!r}, not {name!r}")
    areas = {}
    for instance in cell_plan("comparator").instances:
        if instance.cell not in sizing.cells:
            raise DataError(f"{sizing.source}: cells.{instance.cell} is missing")
        areas[instance.cell] = cell_area_um2(kit, instance.cell, sizing.cells[instance.cell].devices)
    areas["comparator"] = sum(areas.values()) * (1 + TOP_ROUTING_OVERHEAD)
    return areas
