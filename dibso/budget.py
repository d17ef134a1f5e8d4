from __future__ import annotations

import math
from dataclasses import dataclass
from functools import lru_cache
from pathlib import Path

from .curves import OutputCurves
from .kits import Kit
from .model import PointPrediction, device_data, device_size, predict_point, table_device
from .pelgrom import interpolate
from .tables import ROOT, BodyRow, kit_folder, read_table
from .units import DataError, DeviceSize, Sizing

# bracket of the reference search
REFERENCE_FLOOR_UA = 0.02
REFERENCE_CEILING_UA = 1.5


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
    slew_ns: float
    regeneration_ns: float
    buffer_ns: float
    node_capacitance_ff: float

    @property
    def total_ns(self) -> float:
        return self.slew_ns + self.regeneration_ns + self.buffer_ns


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


def gate_capacitance_ff(table, corner: str, size: DeviceSize, current_ua: float) -> float:
    """Gate capacitance at a drain current, as gm / (2 pi ft) of the sweep table."""
    curve = table.curve(corner, size.length_um)
    logs = [math.log(row.current_density_ua_per_um) for row in curve]
    target = min(max(math.log(current_ua / size.total_width_um), logs[0]), logs[-1])
    gm_per_um = math.exp(target) * interpolate(logs, [row.gm_over_id_per_v for row in curve], target)
    ft_ghz = interpolate(logs, [row.ft_ghz for row in curve], target)
    return gm_per_um / (2 * math.pi * ft_ghz) * size.total_width_um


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
    """Self-biased amplifier with its inputs balanced: MB1 at VDD - VB carries twice the current of MB4 at VB."""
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
    return BufferCurrents(current_at_ua(pmos, corner, tail, supply - bias),
                          current_at_ua(pmos, corner, gain, supply - bias), bias)


def supply_branches_ua(kit: Kit, sizing: Sizing, corner: str, data: Path = ROOT / "data",
                       reference_ua: float | None = None) -> dict[str, float]:
    """Static current of every branch from VDD, the start-up branch included once the reference runs."""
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
        "buffer gain stage (MB6)": buffer.gain_stage_ua,
    }


def supply_current_ua(kit: Kit, sizing: Sizing, corner: str, data: Path = ROOT / "data",
                      reference_ua: float | None = None) -> float:
    return sum(supply_branches_ua(kit, sizing, corner, data, reference_ua).values())


def decision_node_capacitance_ff(kit: Kit, sizing: Sizing, corner: str, node_current_ua: float,
                                 data: Path = ROOT / "data", buffer: BufferCurrents | None = None) -> float:
    """Gates on one decision node (M10 and M12 on OP) and the buffer input on it, at half the node current.

    Drain junctions are not tabulated and are left out.
    """
    nmos = device_data(kit.name, table_device(kit.nmos_model), Path(data))
    pmos = device_data(kit.name, table_device(kit.pmos_model), Path(data))
    diode, cross = device_size(sizing, "cmp_latch", "M10"), device_size(sizing, "cmp_latch", "M12")
    share = node_current_ua / (diode.total_width_um / diode.length_um + cross.total_width_um / cross.length_um)
    latch = (gate_capacitance_ff(nmos, corner, diode, share * diode.total_width_um / diode.length_um)
             + gate_capacitance_ff(nmos, corner, cross, share * cross.total_width_um / cross.length_um))
    buffer = buffer or buffer_currents_ua(kit, sizing, corner, data)
    return latch + gate_capacitance_ff(pmos, corner, device_size(sizing, "cmp_buffer", "MB2"), buffer.amplifier_ua / 2)


def comparator_delay_ns(kit: Kit, sizing: Sizing, corner: str, common_mode_v: float, overdrive_mv: float,
                        load_ff: float, data: Path = ROOT / "data", fold_solver=None,
                        point: PointPrediction | None = None) -> DelayBudget:
    """Delay from an input step overdrive_mv past the trip to OUT at half the supply.

    The decision nodes leave the fold at the imbalance gm_tot times the overdrive until they meet,
    then regenerate at the net transconductance of the balanced latch up to half the fold
    difference. The buffer is counted as three slews at its own currents. A point already
    predicted at this corner and common mode may be passed in.
    """
    nmos = device_data(kit.name, table_device(kit.nmos_model), Path(data))
    pmos = device_data(kit.name, table_device(kit.pmos_model), Path(data))
    if point is None:
        tails = tail_currents_ua(sizing, reference_current_ua(kit, sizing, corner, data))
        point = predict_point(kit, sizing, corner, common_mode_v, tails.nmos_ua, tails.pmos_ua, data=data,
                              fold_solver=fold_solver)
    total_ua = sum(point.fold.currents_ua.values())
    buffer = buffer_currents_ua(kit, sizing, corner, data)
    node = decision_node_capacitance_ff(kit, sizing, corner, total_ua / 2, data, buffer)
    gm_total_us = point.total_gm_us
    imbalance_ua = gm_total_us * overdrive_mv * 1e-3
    swing_v = point.fold.node_difference_v / 2

    # slew to the balanced point
    slew_ns = node * swing_v / imbalance_ua

    # regeneration from the balanced point
    diode, cross = device_size(sizing, "cmp_latch", "M10"), device_size(sizing, "cmp_latch", "M12")
    diode_weight, cross_weight = (size.total_width_um / size.length_um for size in (diode, cross))
    half = total_ua / 2
    net_us = 0.0
    for size, weight, sign in ((cross, cross_weight, 1.0), (diode, diode_weight, -1.0)):
        current = half * weight / (diode_weight + cross_weight)
        net_us += sign * current * nmos.bias(corner, size.length_um, size.total_width_um, current).gm_over_id_per_v
    if net_us <= 0:
        raise DataError(f"{kit.name} {corner}: the cross-coupled pair does not outweigh the diodes")
    regeneration_ns = node / net_us * math.log(1 + net_us * swing_v / imbalance_ua)

    # buffer nodes Y, Z and OUT
    stage = {name: device_size(sizing, "cmp_buffer", name) for name in ("MB7", "MB8", "MB9")}
    half_supply = kit.supply_v / 2
    y_ff = gate_capacitance_ff(nmos, corner, stage["MB7"], buffer.gain_stage_ua)
    z_ff = (gate_capacitance_ff(pmos, corner, stage["MB8"], buffer.gain_stage_ua)
            + gate_capacitance_ff(nmos, corner, stage["MB9"], buffer.gain_stage_ua))
    output_ua = min(current_at_ua(pmos, corner, stage["MB8"], half_supply * 2),
                    current_at_ua(nmos, corner, stage["MB9"], half_supply * 2))
    buffer_ns = (y_ff * half_supply / buffer.amplifier_ua + z_ff * half_supply / buffer.gain_stage_ua
                 + load_ff * half_supply / output_ua)
    return DelayBudget(slew_ns, regeneration_ns, buffer_ns, node)
