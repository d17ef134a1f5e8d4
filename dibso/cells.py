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
class Instance:
    name: str
    cell: str
    nets: tuple[str, ...]


# rail and polarity describe the drawn rows, so cells without layout leave them empty
@dataclass(frozen=True)
class CellPlan:
    name: str
    ports: tuple[str, ...]
    terminals: tuple[Terminals, ...] = ()
    rail: str = ""
    polarity: str = ""
    groups: tuple[tuple[str, ...], ...] = ()
    pairs: tuple[tuple[str, str], ...] = ()
    instances: tuple[Instance, ...] = ()
    drawn: bool = False
    drawn_on: tuple[str, ...] = ()
    # kits where the cell is drawn in compact rows routed over its devices
    compact_on: tuple[str, ...] = ()

    @property
    def sized(self) -> bool:
        return bool(self.terminals)


def _n(name, drain, gate, source):
    return Terminals(name, "n", drain, gate, source, "VSS")


def _p(name, drain, gate, source):
    return Terminals(name, "p", drain, gate, source, "VDD")


def _x(name, cell, *nets):
    return Instance(name, cell, nets)


# matched groups are drawn as common-centroid rows, one group above the next;
# pairs are the devices whose centroids the structure check holds together
CELL_PLANS = {
    # the tail is cascoded by MTC, whose gate VCN holds the drain of MTAIL at that of MN3 in the bias
    "cmp_pair_n": CellPlan(
        name="cmp_pair_n",
        ports=("INP", "INN", "DN1", "DN2", "VBN", "VCN", "VSS"),
        rail="VSS",
        polarity="n",
        terminals=(
            _n("M1N", "DN1", "INP", "TN"),
            _n("M2N", "DN2", "INN", "TN"),
            _n("MTC", "TN", "VCN", "TB"),
            _n("MTAIL", "TB", "VBN", "VSS"),
        ),
        groups=(("MTAIL", "MTC"), ("M1N", "M2N")),
        pairs=(("M1N", "M2N"),),
        drawn=True,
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
        drawn=True,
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
        drawn=True,
    ),
    # self-cascode reference (MP1, MP2, MP4, MN1, MN2 with its cascode MC2, MSC over the triode MR),
    # cascode bias MCB, NMOS tail bias MN3 under MC3 as the replica of the cascoded tail, and the
    # start-up (pull-up MS1, sense MS2, injector MS3)
    "cmp_bias": CellPlan(
        name="cmp_bias",
        ports=("VBN", "VBP", "VCN", "VDD", "VSS"),
        terminals=(
            _p("MP1", "VBP", "VBP", "VDD"),
            _p("MP2", "NG", "VBP", "VDD"),
            _p("MP3", "VBN", "VBP", "VDD"),
            _p("MP4", "NSC", "VBP", "VDD"),
            _p("MP5", "VCN", "VBP", "VDD"),
            _n("MN1", "NG", "NG", "VSS"),
            _n("MN2", "D2", "NG", "NR"),
            _n("MC2", "VBP", "VCN", "D2"),
            _n("MSC", "NSC", "NSC", "NR"),
            _n("MR", "NR", "NSC", "VSS"),
            _n("MCB", "VCN", "VCN", "VSS"),
            _n("MC3", "VBN", "VCN", "X3"),
            _n("MN3", "X3", "VBN", "VSS"),
            # MS1 takes its gate from VCN, which the diode MCB holds low while the reference is off;
            # on VBN, which nothing holds in that state, it floated up on sky130A and kept the start-up off
            _p("MS1", "SX", "VCN", "VDD"),
            _n("MS2", "SX", "NG", "VSS"),
            _n("MS3", "VBP", "SX", "NG"),
        ),
        drawn_on=("ihp-sg13g2",),
        compact_on=("ihp-sg13g2",),
    ),
    "cmp_mirror": CellPlan(
        name="cmp_mirror",
        ports=("DN1", "DN2", "OP", "ON", "VDD"),
        rail="VDD",
        polarity="p",
        terminals=(
            _p("M3", "DN1", "DN1", "VDD"),
            _p("M4", "DN2", "DN2", "VDD"),
            _p("M5", "OP", "DN1", "VDD"),
            _p("M6", "ON", "DN2", "VDD"),
        ),
        groups=(("M3", "M5", "M4", "M6"),),
        pairs=(("M3", "M4"), ("M5", "M6"), ("M3", "M5"), ("M4", "M6")),
        drawn=True,
    ),
    # self-biased amplifier (MB1 to MB5), gain stage (MB6, MB7) and output inverter (MB8, MB9)
    "cmp_buffer": CellPlan(
        name="cmp_buffer",
        ports=("OP", "ON", "OUT", "VDD", "VSS"),
        terminals=(
            _p("MB1", "TB", "VB", "VDD"),
            _p("MB2", "VB", "OP", "TB"),
            _p("MB3", "Y", "ON", "TB"),
            _n("MB4", "VB", "VB", "VSS"),
            _n("MB5", "Y", "VB", "VSS"),
            _p("MB6", "Z", "VB", "VDD"),
            _n("MB7", "Z", "Y", "VSS"),
            _p("MB8", "OUT", "Z", "VDD"),
            _n("MB9", "OUT", "Z", "VSS"),
        ),
        drawn_on=("ihp-sg13g2",),
    ),
    # DP2 joins OP and DP1 joins ON, so a rising INP raises the current into OP from both pairs
    "comparator": CellPlan(
        name="comparator",
        ports=("VDD", "VSS", "INP", "INN", "OUT"),
        instances=(
            _x("Xbias", "cmp_bias", "VBN", "VBP", "VCN", "VDD", "VSS"),
            _x("Xpair_n", "cmp_pair_n", "INP", "INN", "DN1", "DN2", "VBN", "VCN", "VSS"),
            _x("Xpair_p", "cmp_pair_p", "INP", "INN", "ON", "OP", "VBP", "VDD"),
            _x("Xmirror", "cmp_mirror", "DN1", "DN2", "OP", "ON", "VDD"),
            _x("Xlatch", "cmp_latch", "OP", "ON", "VSS"),
            _x("Xbuffer", "cmp_buffer", "OP", "ON", "OUT", "VDD", "VSS"),
        ),
        drawn_on=("ihp-sg13g2",),
    ),
}

# row cells are drawn on every kit, the others where their primitives exist
DRAWN_CELLS = tuple(name for name, plan in CELL_PLANS.items() if plan.drawn)


def cells_drawn(kit_name: str) -> tuple[str, ...]:
    """Cells with a layout on this kit, the top cell last."""
    return tuple(name for name, plan in CELL_PLANS.items() if plan.drawn or kit_name in plan.drawn_on)

ROWS_PER_GROUP = 2


def cell_plan(name: str) -> CellPlan:
    try:
        return CELL_PLANS[name]
    except KeyError:
        raise DataError(f"unknown cell {name!r}; the cells are {', '.join(CELL_PLANS)}") from None


def _cell_sizes(name: str, sizing: Sizing, kit: Kit) -> dict[str, DeviceSize]:
    plan = cell_plan(name)
    if sizing.kit != kit.name:
        raise DataError(f"{sizing.source}: kit is {sizing.kit!r}, not {kit.name!r}")
    if not plan.sized:
        if name in sizing.cells and sizing.cells[name].devices:
            raise DataError(f"{sizing.source}: cells.{name} holds devices, but {name} has none of its own")
        return {}
    if name not in sizing.cells:
        raise DataError(f"{sizing.source}: cells.{name} is missing")
    sizes = sizing.cells[name].devices
    expected = {terminals.name for terminals in plan.terminals}
    for extra in sorted(sizes.keys() - expected):
        raise DataError(f"{sizing.source}: cells.{name}.{extra} is not a device of {name}")
    for device in plan.terminals:
        if device.name not in sizes:
            raise DataError(f"{sizing.source}: cells.{name}.{device.name} is missing")
    return sizes


def cell_devices(name: str, sizing: Sizing, kit: Kit) -> list[Device]:
    """Transistors of one cell with their sizes, checked against the kit and the placement."""
    plan = cell_plan(name)
    sizes = _cell_sizes(name, sizing, kit)
    devices = []
    for terminals in plan.terminals:
        size = sizes[terminals.name]
        _check_size(size, kit, f"{sizing.source}: cells.{name}.{terminals.name}")
        devices.append(Device(terminals.name, terminals.polarity, terminals.drain,
                              terminals.gate, terminals.source, terminals.bulk, size))
    for group in plan.groups:
        for device in group:
            fingers = sizes[device].fingers
            if fingers % ROWS_PER_GROUP:
                raise DataError(f"{sizing.source}: cells.{name}.{device}.fingers must be a multiple of "
                                f"{ROWS_PER_GROUP} for common-centroid rows, found {fingers}")
        lengths = {sizes[device].length_um for device in group}
        if len(lengths) > 1:
            raise DataError(f"{sizing.source}: cells.{name}: devices {', '.join(group)} share rows "
                            f"and must have one length")
        # a finger of another width carries another current per micron, so ratios go by finger count
        widths = {sizes[device].width_um for device in group}
        if len(widths) > 1:
            raise DataError(f"{sizing.source}: cells.{name}: devices {', '.join(group)} set their ratio "
                            f"by finger count and must have one finger width")
    return devices


def cell_instances(name: str) -> list[Instance]:
    """Cell instances of a top cell, each checked against the ports of the cell it places."""
    plan = cell_plan(name)
    for instance in plan.instances:
        placed = cell_plan(instance.cell)
        if len(instance.nets) != len(placed.ports):
            raise DataError(f"{name}.{instance.name}: {len(instance.nets)} nets for the "
                            f"{len(placed.ports)} ports of {instance.cell}")
    return list(plan.instances)


def _check_size(size: DeviceSize, kit: Kit, where: str) -> None:
    if size.width_um < kit.min_width_um:
        raise DataError(f"{where}.width_um: {size.width_um} is below the kit minimum {kit.min_width_um}")
    if size.length_um < kit.min_length_um:
        raise DataError(f"{where}.length_um: {size.length_um} is below the kit minimum {kit.min_length_um}")
    for field, value in (("width_um", size.width_um), ("length_um", size.length_um)):
        if not on_grid(value, kit):
            raise DataError(f"{where}.{field}: {value} is off the {kit.grid_um} um grid")
