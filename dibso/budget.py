from __future__ import annotations

import math
from collections.abc import Mapping
from dataclasses import dataclass, field
from functools import lru_cache
from pathlib import Path
from types import MappingProxyType

from .capacitances import CapacitanceTable
from .curves import OutputCurves
from .kits import Kit
from .model import DecisionStage, PointPrediction, device_data, device_size, predict_point, table_device
from .pelgrom import interpolate
from .tables import ROOT, BodyRow, kit_folder, read_table
from .units import DataError, DeviceSize, Sizing

# bracket of the reference search
REFERENCE_FLOOR_UA = 0.02
REFERENCE_CEILING_UA = 1.5
OUTPUT_STATES = ("high", "low")
# the decision transient: largest node step, most steps, and the grid of the node capacitances
DECISION_STEP_V = 0.002
DECISION_STEPS = 20000
NODE_GRID_V = 0.005


@dataclass(frozen=True)
class TailCurrents:
    nmos_ua: float
    pmos_ua: float


@dataclass(frozen=True)
class BufferCurrents:
    # MB1 with the buffer's inputs balanced, and MB6 with its gate on the same node
    amplifier_ua: float
    gain_stage_ua: float
    bias_v: float


@dataclass(frozen=True)
class DelayBudget:
    """Slew to the crossing of OP and ON, regeneration and the buffer of the slower edge of OUT."""
    slew_ns: float
    regeneration_ns: float
    buffer_ns: float
    node_capacitance_ff: float
    edge: str = ""
    buffer_rise_ns: float = 0.0
    buffer_fall_ns: float = 0.0
    node_terms_ff: Mapping[str, float] = field(default_factory=dict)

    @property
    def total_ns(self) -> float:
        return self.slew_ns + self.regeneration_ns + self.buffer_ns

    @property
    def after_crossing_ns(self) -> float:
        return self.regeneration_ns + self.buffer_ns


def _falling_root(function, below: float, above: float) -> float:
    """Root of a function that is positive at below and not at above, by bisection."""
    for _ in range(60):
        middle = (below + above) / 2
        if function(middle) > 0:
            below = middle
        else:
            above = middle
    return (below + above) / 2


def current_at_ua(table, corner: str, size: DeviceSize, vgs_v: float) -> float:
    """Drain current of a device at a gate-source voltage (magnitude), from the sweep table."""
    curve = table.curve(corner, size.length_um)
    voltages = [row.vgs_v for row in curve]
    if not voltages[0] <= vgs_v <= voltages[-1]:
        raise DataError(f"{table.device}: VGS {vgs_v:.3f} V lies outside the table at {corner}, "
                        f"L = {size.length_um} um ({voltages[0]:g} to {voltages[-1]:g} V)")
    density = math.exp(interpolate(voltages, [math.log(row.current_density_ua_per_um) for row in curve], vgs_v))
    return density * size.total_width_um


def gate_voltage_v(table, corner: str, size: DeviceSize, current_ua: float, drain_v: float | None = None) -> float:
    """VGS at a drain current, extended below the table along its weak-inversion slope.

    With drain_v the VGS moves by the drain's distance from the table's VDS over the intrinsic
    gain, which is the drain-induced shift of a device in saturation.
    """
    curve = table.curve(corner, size.length_um)
    logs = [math.log(row.current_density_ua_per_um) for row in curve]
    target = math.log(current_ua / size.total_width_um)
    if target > logs[-1]:
        raise DataError(f"{table.device}: {current_ua / size.total_width_um:.3g} uA/um lies above the table "
                        f"at {corner}, L = {size.length_um} um")
    if target < logs[0]:
        lowest = curve[0]
        slope = max(row.gm_over_id_per_v for row in curve)
        vgs, gain = lowest.vgs_v + (target - logs[0]) / slope, lowest.intrinsic_gain
    else:
        vgs = interpolate(logs, [row.vgs_v for row in curve], target)
        gain = interpolate(logs, [row.intrinsic_gain for row in curve], target)
    if drain_v is not None:
        vgs += (curve[0].vds_v - drain_v) / gain
    return vgs


def _output_conductance_per_v(table, corner: str, size: DeviceSize, current_ua: float) -> float:
    """gds / ID of a device in saturation, as (gm / ID) over the intrinsic gain."""
    bias = table.bias(corner, size.length_um, size.total_width_um, current_ua)
    return bias.gm_over_id_per_v / bias.intrinsic_gain


@dataclass(frozen=True)
class ReferencePoint:
    """Operating point of the self-cascode reference: the current of MP1 and the nodes of the cell."""
    current_ua: float
    gate_v: float
    source_v: float
    cascode_gate_v: float
    degenerated_drain_v: float
    bias_gate_v: float
    body_factor: float


@lru_cache(maxsize=None)
def _body_curves(path: Path) -> dict[tuple[str, float, float, float], list[BodyRow]]:
    curves: dict[tuple[str, float, float, float], list[BodyRow]] = {}
    for row in read_table(path, BodyRow)[1]:
        curves.setdefault((row.corner, row.width_um, row.length_um, row.source_v), []).append(row)
    return {key: sorted(rows, key=lambda row: row.vgs_v) for key, rows in curves.items()}


class BodySweeps:
    """Gate voltages of single fingers at their own width, with the source on the body or raised above it."""

    def __init__(self, kit_name: str, table, data: Path = ROOT / "data"):
        self.table = table
        self.path = kit_folder(data, kit_name) / f"{table.device}_body.tsv"
        self.curves = _body_curves(self.path)
        self.raised_v = max(source for *_, source in self.curves)

    def _rows(self, corner: str, size: DeviceSize, source_v: float) -> list[BodyRow]:
        key = (corner, size.width_um, size.length_um, source_v)
        if key not in self.curves:
            sizes = sorted({(width, length) for _, width, length, _ in self.curves})
            raise DataError(f"{self.path}: no body sweep at {corner}, W = {size.width_um:g} um, "
                            f"L = {size.length_um:g} um (sizes {', '.join(f'{w:g} x {l:g} um' for w, l in sizes)})")
        return self.curves[key]

    def gate_v(self, corner: str, size: DeviceSize, current_ua: float, source_v: float = 0.0,
               drain_v: float | None = None) -> float:
        """VGS at a drain current of all fingers, moved by the drain-induced shift as gate_voltage_v does."""
        rows = self._rows(corner, size, source_v)
        logs = [math.log(row.current_density_ua_per_um) for row in rows]
        target = math.log(current_ua / size.total_width_um)
        if not logs[0] <= target <= logs[-1]:
            raise DataError(f"{self.path}: {current_ua / size.total_width_um:.3g} uA/um lies outside the body "
                            f"sweep at {corner}, W = {size.width_um:g} um, L = {size.length_um:g} um")
        vgs = interpolate(logs, [row.vgs_v for row in rows], target)
        if drain_v is not None:
            # intrinsic gain of the sweep at the same density, held at its ends beyond them
            curve = self.table.curve(corner, size.length_um)
            densities = [math.log(row.current_density_ua_per_um) for row in curve]
            point = min(max(target, densities[0]), densities[-1])
            gain = interpolate(densities, [row.intrinsic_gain for row in curve], point)
            vgs += (rows[0].vds_v - drain_v) / gain
        return vgs

    def body_factor(self, corner: str, size: DeviceSize, current_ua: float) -> float:
        """Gate shift per volt of source above the body, plus one, at a drain current.

        It is the factor n of the charge-sheet relation VG = VT0 + n (VS + U_T F(i)), read at
        the same current with the source on the body and raised above it.
        """
        raised = self.gate_v(corner, size, current_ua, self.raised_v)
        return 1 + (raised - self.gate_v(corner, size, current_ua)) / self.raised_v


def _supply_drain_factor(pmos, corner: str, load: DeviceSize, current_ua: float, supply_v: float):
    """VSG of the diode MP1 and a function giving the extra current of a copy at another drain voltage."""
    bias = pmos.bias(corner, load.length_um, load.total_width_um, current_ua)
    conductance = bias.gm_over_id_per_v / bias.intrinsic_gain

    def copy_ua(ratio: float, drain_v: float) -> float:
        return current_ua * ratio * (1 + (supply_v - drain_v - bias.vgs_v) * conductance)

    return bias.vgs_v, copy_ua


def _long_equivalent(table, corner: str, size: DeviceSize) -> DeviceSize:
    """A device longer than every table, taken as the longest tabulated length at the same W/L."""
    longest = max(table.lengths())
    if size.length_um <= longest:
        return size
    table.curve(corner, longest)
    return DeviceSize(size.width_um * longest / size.length_um, longest, size.fingers)


def reference_point(kit: Kit, sizing: Sizing, corner: str, data: Path = ROOT / "data") -> ReferencePoint:
    sizes = tuple((name, device_size(sizing, "cmp_bias", name))
                  for name in ("MP1", "MP2", "MP4", "MP5", "MN1", "MN2", "MC2", "MSC", "MR", "MCB"))
    return _reference_point(kit.name, kit.nmos_model, kit.pmos_model, kit.supply_v, sizes, corner, Path(data))


@lru_cache(maxsize=256)
def _reference_point(kit_name: str, nmos_model: str, pmos_model: str, supply_v: float,
                     devices: tuple[tuple[str, DeviceSize], ...], corner: str, data: Path) -> ReferencePoint:
    """Current of MP1 where MR carries the currents of MN2 and MSC.

    MN1 and MN2 share their gate NG, so the source NR of MN2 rises until MN2 carries the
    reference at its width. With the body on VSS a source raised by V moves the gate by n V,
    so n V(NR) is the difference of the two gate voltages of the table, with n read from the
    body sweep. The subthreshold slope factor of the sweep is larger (1.15 to 1.29 against
    1.13 to 1.18 on ihp-sg13g2) and would put NR up to 13% low. MSC stands on NR with the same body shift, so its gate NSC lies at
    its own table VGS plus n V(NR), and n drops out of V(NSC). MR, with its gate at NSC and
    its drain at NR, is read from the output curves at its own size, because it works in the
    triode region, which the sweep tables do not hold. The drain of MN2 sits one cascode VGS
    below VCN, the diode voltage of MCB, which is longer than the tables and is read at the
    longest length with the same W/L. MP2 and MP4 stand at larger source-drain voltages than
    the diode MP1 and deliver more than the reference, by their output conductance.
    """
    nmos = device_data(kit_name, table_device(nmos_model), data)
    pmos = device_data(kit_name, table_device(pmos_model), data)
    curves = OutputCurves(kit_name, table_device(nmos_model), data)
    own = BodySweeps(kit_name, nmos, data)
    sizes = dict(devices)
    load = sizes["MP1"]
    triode = sizes["MR"]
    curves.vgs_range(corner, triode.width_um, triode.length_um)
    diode_bias = _long_equivalent(nmos, corner, sizes["MCB"])

    def operating(current):
        diode_v, copy_ua = _supply_drain_factor(pmos, corner, load, current, supply_v)

        # NG, with MN1 at the current of MP2
        first, gate_v = current, 0.0
        for _ in range(3):
            gate_v = own.gate_v(corner, sizes["MN1"], first)
            gate_v = own.gate_v(corner, sizes["MN1"], first, drain_v=gate_v)
            first = copy_ua(_ratio(sizes["MP2"], load), gate_v)

        # VCN and the drain D2 under the cascode MC2
        cascode_v = gate_voltage_v(nmos, corner, diode_bias, current)
        for _ in range(3):
            cascode_v = gate_voltage_v(nmos, corner, diode_bias, copy_ua(_ratio(sizes["MP5"], load), cascode_v),
                                       drain_v=cascode_v)
        drain_v = 0.0
        cascode_body = own.body_factor(corner, sizes["MC2"], current)
        for _ in range(3):
            step_v = own.gate_v(corner, sizes["MC2"], current, drain_v=supply_v - diode_v - drain_v)
            drain_v = (cascode_v - step_v) / cascode_body

        # NR from the gate difference of MN1 and MN2
        source_v, body = 0.0, own.body_factor(corner, sizes["MN2"], current)
        for _ in range(3):
            shift_v = gate_v - own.gate_v(corner, sizes["MN2"], current, drain_v=drain_v - source_v)
            source_v = shift_v / body

        # NSC, with MSC at the current of MP4
        bias_v = own.gate_v(corner, sizes["MSC"], current) + shift_v
        for _ in range(3):
            second = copy_ua(_ratio(sizes["MP4"], load), bias_v)
            bias_v = own.gate_v(corner, sizes["MSC"], second, drain_v=bias_v - source_v) + shift_v
        carried = curves.current_ua(corner, triode.width_um, triode.length_um, bias_v, source_v) * triode.fingers
        point = ReferencePoint(current, gate_v, source_v, cascode_v, drain_v, bias_v, body)
        return carried - current - second, point

    below, above = math.log(REFERENCE_FLOOR_UA), math.log(REFERENCE_CEILING_UA)
    try:
        low, high = operating(math.exp(below))[0], operating(math.exp(above))[0]
    except DataError as error:
        raise DataError(f"{kit_name} {corner}: the reference between {REFERENCE_FLOOR_UA} uA and "
                        f"{REFERENCE_CEILING_UA} uA leaves the tables ({error})") from None
    if not low > 0 > high:
        raise DataError(f"{kit_name} {corner}: the reference has no operating point between "
                        f"{REFERENCE_FLOOR_UA} uA and {REFERENCE_CEILING_UA} uA")
    return operating(math.exp(_falling_root(lambda value: operating(math.exp(value))[0], below, above)))[1]


def reference_current_ua(kit: Kit, sizing: Sizing, corner: str, data: Path = ROOT / "data") -> float:
    return reference_point(kit, sizing, corner, data).current_ua


def _ratio(numerator: DeviceSize, denominator: DeviceSize) -> float:
    return (numerator.total_width_um / numerator.length_um) / (denominator.total_width_um / denominator.length_um)


def tail_currents_ua(sizing: Sizing, reference_ua: float) -> TailCurrents:
    """Tails mirrored from the reference by W/L, the NMOS tail through MP3 and MN3.

    MN3 and MTAIL sit under the cascodes MC3 and MTC on the same gate VCN, so the NMOS tail
    copies MN3 at an equal drain voltage.
    """
    reference = device_size(sizing, "cmp_bias", "MP1")
    pmos = reference_ua * _ratio(device_size(sizing, "cmp_pair_p", "MTAIL"), reference)
    second = reference_ua * _ratio(device_size(sizing, "cmp_bias", "MP3"), reference)
    nmos = second * _ratio(device_size(sizing, "cmp_pair_n", "MTAIL"), device_size(sizing, "cmp_bias", "MN3"))
    device_size(sizing, "cmp_pair_n", "MTC")
    return TailCurrents(nmos, pmos)


def startup_current_ua(kit: Kit, sizing: Sizing, corner: str, reference_ua: float,
                       data: Path = ROOT / "data") -> float:
    """Current of MS1 once the reference runs, with its gate on VCN and MS2 holding SX near VSS.

    MS1 and MCB are longer than the tables and are read at the longest length with the same W/L.
    """
    nmos = device_data(kit.name, table_device(kit.nmos_model), Path(data))
    pmos = device_data(kit.name, table_device(kit.pmos_model), Path(data))
    mirrored = reference_ua * _ratio(device_size(sizing, "cmp_bias", "MP5"), device_size(sizing, "cmp_bias", "MP1"))
    diode = _long_equivalent(nmos, corner, device_size(sizing, "cmp_bias", "MCB"))
    bias_v = gate_voltage_v(nmos, corner, diode, mirrored)
    bias_v = gate_voltage_v(nmos, corner, diode, mirrored, drain_v=bias_v)
    return current_at_ua(pmos, corner, _long_equivalent(pmos, corner, device_size(sizing, "cmp_bias", "MS1")),
                         kit.supply_v - bias_v)


def buffer_currents_ua(kit: Kit, sizing: Sizing, corner: str, data: Path = ROOT / "data") -> BufferCurrents:
    """Self-biased amplifier with its inputs balanced: MB1 at VDD - VB carries twice the current of MB4 at VB.

    MB6 shares VB and is read at half the supply across it.
    """
    nmos = device_data(kit.name, table_device(kit.nmos_model), Path(data))
    pmos = device_data(kit.name, table_device(kit.pmos_model), Path(data))
    tail, diode, gain = (device_size(sizing, "cmp_buffer", name) for name in ("MB1", "MB4", "MB6"))
    supply = kit.supply_v

    def excess(bias_v):
        return current_at_ua(pmos, corner, tail, supply - bias_v) - 2 * current_at_ua(nmos, corner, diode, bias_v)

    low_limit = max(nmos.curve(corner, diode.length_um)[0].vgs_v, supply - pmos.curve(corner, tail.length_um)[-1].vgs_v)
    high_limit = min(nmos.curve(corner, diode.length_um)[-1].vgs_v, supply - pmos.curve(corner, tail.length_um)[0].vgs_v)
    below, above = low_limit, high_limit
    if not (excess(below) > 0 > excess(above)):
        raise DataError(f"{kit.name} {corner}: the buffer bias has no solution inside the tables")
    bias = _falling_root(excess, below, above)
    # MB6 from its own finger, which the width scaling of the sweep reads 2.4 times low on sky130A
    gain_ua = _capacitances(kit, data)[1].current_ua(corner, gain, supply - bias, supply / 2)
    return BufferCurrents(current_at_ua(pmos, corner, tail, supply - bias), gain_ua, bias)


def gain_stage_ua(kit: Kit, sizing: Sizing, corner: str, output: str, buffer: BufferCurrents,
                  data: Path = ROOT / "data") -> float:
    """Current of MB6 in one output state at the buffer's bias VB.

    With OUT high MB7 holds Z near VSS, so MB6 stands at the whole supply. With OUT low MB7 is off
    and MB6 carries nothing.
    """
    if output not in OUTPUT_STATES:
        raise DataError(f"unknown output state {output!r}; the states are {', '.join(OUTPUT_STATES)}")
    if output == "low":
        return 0.0
    gain = device_size(sizing, "cmp_buffer", "MB6")
    return _capacitances(kit, data)[1].current_ua(corner, gain, kit.supply_v - buffer.bias_v, kit.supply_v)


def supply_branches_ua(kit: Kit, sizing: Sizing, corner: str, data: Path = ROOT / "data",
                       reference_ua: float | None = None, output: str = "high") -> dict[str, float]:
    """Static current of every branch from VDD in one output state, the start-up branch included once
    the reference runs.

    The buffer amplifier MB1 is taken at its balanced bias in both states, because MB4 and MB5
    together still carry its current when one side of the pair takes it all.
    """
    reference = reference_current_ua(kit, sizing, corner, data) if reference_ua is None else reference_ua
    tails = tail_currents_ua(sizing, reference)
    buffer = buffer_currents_ua(kit, sizing, corner, data)
    load = device_size(sizing, "cmp_bias", "MP1")
    copies = {name: reference * _ratio(device_size(sizing, "cmp_bias", name), load)
              for name in ("MP2", "MP3", "MP4", "MP5")}
    return {
        "reference (MP1)": reference,
        "NMOS diode MN1 (MP2)": copies["MP2"],
        "NMOS tail mirror (MP3)": copies["MP3"],
        "self-cascode diode MSC (MP4)": copies["MP4"],
        "cascode bias MCB (MP5)": copies["MP5"],
        "start-up (MS1)": startup_current_ua(kit, sizing, corner, reference, data),
        "PMOS pair": tails.pmos_ua,
        # the NMOS pair's current flows again in M5 and M6
        "NMOS pair through M3, M4": tails.nmos_ua,
        "M5, M6": tails.nmos_ua,
        "buffer amplifier (MB1)": buffer.amplifier_ua,
        "buffer gain stage (MB6)": gain_stage_ua(kit, sizing, corner, output, buffer, data),
    }


def supply_current_ua(kit: Kit, sizing: Sizing, corner: str, data: Path = ROOT / "data",
                      reference_ua: float | None = None, output: str | None = None) -> float:
    """Supply current in one output state, or without output that of the state that draws more."""
    states = OUTPUT_STATES if output is None else (output,)
    return max(sum(supply_branches_ua(kit, sizing, corner, data, reference_ua, state).values()) for state in states)


def _capacitances(kit: Kit, data: Path) -> tuple[CapacitanceTable, CapacitanceTable]:
    return (CapacitanceTable(kit.name, table_device(kit.nmos_model), Path(data)),
            CapacitanceTable(kit.name, table_device(kit.pmos_model), Path(data)))


class DecisionNodes:
    """Capacitances on one decision node from the tables, with the devices beside it at their bias.

    The other node moves against this one, so the cross-coupled M11 and M12 are counted with their
    gate-drain and drain-gate terms twice (the Miller case), the diode M10 with its gate and drain
    tied, and the input device M2P, the mirror output M5 and the buffer input MB2 with their own
    drain or gate alone. OP and ON are mirror images, MB3 standing for MB2.
    """

    def __init__(self, kit: Kit, sizing: Sizing, corner: str, common_mode_v: float, nmos_tail_ua: float,
                 pmos_tail_ua: float, buffer: BufferCurrents, data: Path = ROOT / "data"):
        pmos = device_data(kit.name, table_device(kit.pmos_model), Path(data))
        self.nmos, self.pmos = _capacitances(kit, data)
        self.corner = corner
        self.supply_v = kit.supply_v
        self.common_mode_v = common_mode_v
        self.bias_v = buffer.bias_v
        self.sizes = {name: device_size(sizing, "cmp_latch", name) for name in ("M10", "M11", "M12")}
        self.sizes.update(M2P=device_size(sizing, "cmp_pair_p", "M2P"), M5=device_size(sizing, "cmp_mirror", "M5"),
                          MB2=device_size(sizing, "cmp_buffer", "MB2"))

        def gate_v(size, current_ua):
            return pmos.bias(corner, size.length_um, size.total_width_um, current_ua).vgs_v

        # the source TP of the input device held at most at the supply
        self.source_v = min(common_mode_v + gate_v(self.sizes["M2P"], pmos_tail_ua / 2), kit.supply_v)
        self.mirror_v = gate_v(device_size(sizing, "cmp_mirror", "M3"), max(nmos_tail_ua, 1e-6) / 2)
        self.amplifier_v = gate_v(self.sizes["MB2"], buffer.amplifier_ua / 2)
        self._cache: dict[tuple[float, float], float] = {}

    def terms_ff(self, node_v: float, other_v: float) -> dict[str, float]:
        corner, sizes = self.corner, self.sizes
        return {
            "M10 gate and drain": self.nmos.at(corner, sizes["M10"], node_v, node_v).diode_ff,
            "M11 drain": self.nmos.at(corner, sizes["M11"], other_v, node_v).drain_opposed_ff,
            "M12 gate": self.nmos.at(corner, sizes["M12"], node_v, other_v).gate_opposed_ff,
            "M2P drain": self.pmos.at(corner, sizes["M2P"], self.source_v - self.common_mode_v,
                                      self.source_v - node_v).drain_ff,
            "M5 drain": self.pmos.at(corner, sizes["M5"], self.mirror_v, self.supply_v - node_v).drain_ff,
            "MB2 gate": self.pmos.at(corner, sizes["MB2"], self.amplifier_v,
                                     node_v + self.amplifier_v - self.bias_v).gate_ff,
        }

    def total_ff(self, node_v: float, other_v: float) -> float:
        """Sum of terms_ff, read on a 5 mV grid of both nodes and kept, since the transient asks for it often."""
        key = (round(node_v / NODE_GRID_V) * NODE_GRID_V, round(other_v / NODE_GRID_V) * NODE_GRID_V)
        if key not in self._cache:
            self._cache[key] = sum(self.terms_ff(*key).values())
        return self._cache[key]


@dataclass(frozen=True)
class Decision:
    """The two-node transient of the decision stage after the input step."""
    crossing_ns: float
    regeneration_ns: float
    start_difference_v: float
    steps: int


def decision_transient(stage: DecisionStage, nodes: DecisionNodes, point: PointPrediction,
                       overdrive_mv: float, steps: int = DECISION_STEPS) -> Decision:
    """Time from an input step past the trip until OP and ON cross, then until they part by half the fold difference.

    The stage starts latched with OP high at an input overdrive_mv beyond the opposite trip, and
    the input steps to overdrive_mv past its own trip. The pairs feed OP and ON with half the total
    current each, split by gm_tot times the input, and the two nodes are integrated against the
    output curves of M10 to M13 with the capacitances of the tables at each step. Each step moves
    the faster node by at most DECISION_STEP_V.
    """
    fold = point.fold
    total_ua = sum(fold.currents_ua.values())
    trip_v = point.hysteresis.first_order_mv / 2e3
    drive_v = trip_v + overdrive_mv * 1e-3

    # latched start, where the branch with OP high meets the starting split of the current
    start_ratio = (total_ua - point.total_gm_us * drive_v) / (total_ua + point.total_gm_us * drive_v)
    if start_ratio <= 0:
        raise DataError("the input step takes the whole current to one decision node")

    def ratio_error(low_v):
        result = stage.ratio(low_v, total_ua)
        return (result[0] if result else math.inf) - start_ratio

    if ratio_error(stage.lowest_v) >= 0:
        raise DataError(f"the latched start lies below the output curves ({stage.lowest_v:g} V on the low node)")
    low_v = _falling_root(lambda value: -ratio_error(value), stage.lowest_v, fold.low_v)
    high_v = stage.high_node(low_v, total_ua)
    difference = min(max(point.total_gm_us * -drive_v, -total_ua), total_ua)
    feed = (total_ua / 2 + difference / 2, total_ua / 2 - difference / 2)

    def slope(op_v, on_v):
        currents = stage.branch_currents(op_v, on_v)
        # uA over fF is V per ns
        return ((feed[0] - currents["M10"] - currents["M11"]) / nodes.total_ff(op_v, on_v),
                (feed[1] - currents["M12"] - currents["M13"]) / nodes.total_ff(on_v, op_v))

    op_v, on_v, time_ns, crossing = high_v, low_v, 0.0, None
    end_v = fold.node_difference_v / 2
    for step in range(1, steps + 1):
        first = slope(op_v, on_v)
        dt = DECISION_STEP_V / max(abs(first[0]), abs(first[1]), 1e-12)
        second = slope(op_v + first[0] * dt / 2, on_v + first[1] * dt / 2)
        third = slope(op_v + second[0] * dt / 2, on_v + second[1] * dt / 2)
        fourth = slope(op_v + third[0] * dt, on_v + third[1] * dt)
        op_v += dt * (first[0] + 2 * second[0] + 2 * third[0] + fourth[0]) / 6
        on_v += dt * (first[1] + 2 * second[1] + 2 * third[1] + fourth[1]) / 6
        time_ns += dt
        if crossing is None and on_v >= op_v:
            crossing = time_ns
        if crossing is not None and on_v - op_v >= end_v:
            return Decision(crossing, time_ns - crossing, high_v - low_v, step)
    raise DataError(f"the decision nodes do not {'cross' if crossing is None else 'part'} within {steps} steps")


@dataclass(frozen=True)
class BufferEdge:
    y_ns: float
    z_ns: float
    output_ns: float

    @property
    def total_ns(self) -> float:
        return self.y_ns + self.z_ns + self.output_ns


def buffer_edges_ns(kit: Kit, sizing: Sizing, corner: str, node_v: float, load_ff: float, buffer: BufferCurrents,
                    data: Path = ROOT / "data") -> dict[str, BufferEdge]:
    """Delay of the buffer from the decision to OUT at half the supply, for OUT rising and falling.

    With OUT falling ON rises and MB3 turns off, so MB5 pulls Y down at its own current to where
    MB7 sinks no more than MB6 gives, and MB6 then lifts Z to half the supply at the buffer's
    self-biased current. With OUT rising MB3 charges Y at the tail current less that of MB5, and
    MB7 pulls Z down against MB6. Each node is charged with its capacitances at the switching
    level of Y, half the supply on Z and OUT, and the gates of MB7, MB8 and MB9 in the Miller case.
    """
    pmos = device_data(kit.name, table_device(kit.pmos_model), Path(data))
    nmos_caps, pmos_caps = _capacitances(kit, data)
    devices = {name: device_size(sizing, "cmp_buffer", name) for name in ("MB2", "MB3", "MB5", "MB6", "MB7", "MB8", "MB9")}
    supply = kit.supply_v
    half = supply / 2
    if min(buffer.amplifier_ua, buffer.gain_stage_ua) <= 0:
        raise DataError(f"{kit.name} {corner}: a buffer node has no current to switch with")
    # each device read at its own finger size
    switch_v = nmos_caps.gate_voltage_v(corner, devices["MB7"], buffer.gain_stage_ua, half)
    pull_down_ua = nmos_caps.current_ua(corner, devices["MB5"], buffer.bias_v, switch_v)
    amplifier_v = pmos.bias(corner, devices["MB3"].length_um, devices["MB3"].total_width_um,
                            buffer.amplifier_ua / 2).vgs_v
    top_v = node_v + amplifier_v

    y_ff = (pmos_caps.at(corner, devices["MB3"], amplifier_v, top_v - switch_v).drain_ff
            + nmos_caps.at(corner, devices["MB5"], buffer.bias_v, switch_v).drain_ff
            + nmos_caps.at(corner, devices["MB7"], switch_v, half).gate_opposed_ff)
    z_ff = (pmos_caps.at(corner, devices["MB6"], supply - buffer.bias_v, half).drain_ff
            + nmos_caps.at(corner, devices["MB7"], switch_v, half).drain_opposed_ff
            + pmos_caps.at(corner, devices["MB8"], half, half).gate_opposed_ff
            + nmos_caps.at(corner, devices["MB9"], half, half).gate_opposed_ff)
    out_ff = (load_ff + pmos_caps.at(corner, devices["MB8"], half, half).drain_opposed_ff
              + nmos_caps.at(corner, devices["MB9"], half, half).drain_opposed_ff)

    charge_ua = buffer.amplifier_ua - pull_down_ua
    discharge_ua = nmos_caps.current_ua(corner, devices["MB7"], top_v, half) - buffer.gain_stage_ua
    if min(pull_down_ua, charge_ua, discharge_ua, buffer.gain_stage_ua) <= 0:
        raise DataError(f"{kit.name} {corner}: a buffer node has no current to switch with")
    falling = BufferEdge(y_ff * (top_v - switch_v) / pull_down_ua, z_ff * half / buffer.gain_stage_ua,
                         out_ff * half / nmos_caps.current_ua(corner, devices["MB9"], supply, half))
    rising = BufferEdge(y_ff * switch_v / charge_ua, z_ff * half / discharge_ua,
                        out_ff * half / pmos_caps.current_ua(corner, devices["MB8"], supply, half))
    return {"rise": rising, "fall": falling}


def slower_edge(edges: dict[str, BufferEdge]) -> str:
    return max(edges, key=lambda name: edges[name].total_ns)


def comparator_delay_ns(kit: Kit, sizing: Sizing, corner: str, common_mode_v: float, overdrive_mv: float,
                        load_ff: float, data: Path = ROOT / "data", fold_solver=None,
                        point: PointPrediction | None = None) -> DelayBudget:
    """Delay from an input step overdrive_mv past the trip to OUT at half the supply, on the slower edge.

    The slew lasts until OP and ON cross and the regeneration until they part by half the fold
    difference (decision_transient), and the buffer follows on each edge (buffer_edges_ns). The
    latch is symmetric, so both edges share the decision. A point already predicted at this
    corner and common mode may be passed in.
    """
    tails = tail_currents_ua(sizing, reference_current_ua(kit, sizing, corner, data))
    if point is None:
        point = predict_point(kit, sizing, corner, common_mode_v, tails.nmos_ua, tails.pmos_ua, data=data,
                              fold_solver=fold_solver)
    buffer = buffer_currents_ua(kit, sizing, corner, data)
    nodes = DecisionNodes(kit, sizing, corner, common_mode_v, tails.nmos_ua, tails.pmos_ua, buffer, data)
    latch = {name: device_size(sizing, "cmp_latch", name) for name in ("M10", "M11", "M12", "M13")}
    stage = DecisionStage(OutputCurves(kit.name, table_device(kit.nmos_model), Path(data)), corner, latch)
    decision = decision_transient(stage, nodes, point, overdrive_mv)

    # capacitances where the nodes cross
    balanced_v = (point.fold.high_v + point.fold.low_v) / 2
    terms = nodes.terms_ff(balanced_v, balanced_v)
    edges = buffer_edges_ns(kit, sizing, corner, balanced_v, load_ff, buffer, data)
    edge = slower_edge(edges)
    return DelayBudget(decision.crossing_ns, decision.regeneration_ns, edges[edge].total_ns, sum(terms.values()),
                       edge, edges["rise"].total_ns, edges["fall"].total_ns, MappingProxyType(terms))
