from __future__ import annotations

from dataclasses import dataclass

from .kits import Kit, on_grid
from .units import DataError, Device, DeviceSize, Sizing


@dataclass(frozen=True)
class Terminals:
    name: str
    polarity: str
    drain: str
    gate: str
    source: str
    bulk: str


@dataclass(frozen=True)
class CellPlan:
    name: str
    ports: tuple[str, ...]
    rail: str
    polarity: str
    terminals: tuple[Terminals, ...]
    groups: tuple[tuple[str, ...], ...]
    pairs: tuple[tuple[str, str], ...]


def _n(name, drain, gate, source):
    return Terminals(name, "n", drain, gate, source, "VSS")


def _p(name, drain, gate, source):
    return Terminals(name, "p", drain, gate, source, "VDD")


# matched groups are drawn as common-centroid rows, one group above the next;
# pairs are the devices whose centroids the structure check holds together
CELL_PLANS = {
    "cmp_pair_n": CellPlan(
        name="cmp_pair_n",
        ports=("INP", "INN", "DN1", "DN2", "VBN", "VSS"),
        rail="VSS",
        polarity="n",
        terminals=(
            _n("M1N", "DN1", "INP", "TN"),
            _n("M2N", "DN2", "INN", "TN"),
            _n("MTAIL", "TN", "VBN", "VSS"),
        ),
        groups=(("MTAIL",), ("M1N", "M2N")),
        pairs=(("M1N", "M2N"),),
    ),
    "cmp_pair_p": CellPlan(
        name="cmp_pair_p",
        ports=("INP", "INN", "DP1", "DP2", "VBP", "VDD"),
        rail="VDD",
        polarity="p",
        terminals=(
            _p("M1P", "DP1", "INP", "TP"),
            _p("M2P", "DP2", "INN", "TP"),
            _p("MTAIL", "TP", "VBP", "VDD"),
        ),
        groups=(("MTAIL",), ("M1P", "M2P")),
        pairs=(("M1P", "M2P"),),
    ),
    "cmp_latch": CellPlan(
        name="cmp_latch",
        ports=("OP", "ON", "VSS"),
        rail="VSS",
        polarity="n",
        terminals=(
            _n("M10", "OP", "OP", "VSS"),
            _n("M11", "OP", "ON", "VSS"),
            _n("M12", "ON", "OP", "VSS"),
            _n("M13", "ON", "ON", "VSS"),
        ),
        groups=(("M10", "M12", "M11", "M13"),),
        pairs=(("M10", "M13"), ("M11", "M12"), ("M10", "M12"), ("M13", "M11")),
    ),
}

ROWS_PER_GROUP = 2


def cell_plan(name: str) -> CellPlan:
    try:
        return CELL_PLANS[name]
    except KeyError:
        raise DataError(f"unknown cell {name!r}; the cells are {', '.join(CELL_PLANS)}") from None


def cell_devices(name: str, sizing: Sizing, kit: Kit) -> list[Device]:
    """Devices of one cell with their sizes, checked against the kit and the placement."""
    plan = cell_plan(name)
    if sizing.kit != kit.name:
        raise DataError(f"{sizing.source}: kit is {sizing.kit!r}, not {kit.name!r}")
    if name not in sizing.cells:
        raise DataError(f"{sizing.source}: cells.{name} is missing")
    sizes = sizing.cells[name].devices
    expected = {terminals.name for terminals in plan.terminals}
    for extra in sorted(sizes.keys() - expected):
        raise DataError(f"{sizing.source}: cells.{name}.{extra} is not a device of {name}")
    devices = []
    for terminals in plan.terminals:
        where = f"{sizing.source}: cells.{name}.{terminals.name}"
        if terminals.name not in sizes:
            raise DataError(f"{where} is missing")
        size = sizes[terminals.name]
        _check_size(size, kit, where)
        devices.append(Device(terminals.name, terminals.polarity, terminals.drain,
                              terminals.gate, terminals.source, terminals.bulk, size))
    for group in plan.groups:
        for device in group:
            fingers = sizes[device].fingers
            per_row, left = divmod(fingers, ROWS_PER_GROUP)
            if left or (len(group) > 1 and per_row % 2):
                need = ROWS_PER_GROUP * (2 if len(group) > 1 else 1)
                raise DataError(f"{sizing.source}: cells.{name}.{device}.fingers must be a multiple of {need} "
                                f"for common-centroid rows, found {fingers}")
        lengths = {sizes[device].length_um for device in group}
        if len(lengths) > 1:
            raise DataError(f"{sizing.source}: cells.{name}: devices {', '.join(group)} share rows "
                            f"and must have one length")
    return devices


def _check_size(size: DeviceSize, kit: Kit, where: str) -> None:
    if size.width_um < kit.min_width_um:
        raise DataError(f"{where}.width_um: {size.width_um} is below the kit minimum {kit.min_width_um}")
    if size.length_um < kit.min_length_um:
        raise DataError(f"{where}.length_um: {size.length_um} is below the kit minimum {kit.min_length_um}")
    for field, value in (("width_um", size.width_um), ("length_um", size.length_um)):
        if not on_grid(value, kit):
            raise DataError(f"{where}.{field}: {value} is off the {kit.grid_um} um grid")
