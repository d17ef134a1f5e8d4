from __future__ import annotations

import math
from dataclasses import dataclass
from functools import lru_cache
from pathlib import Path
from types import MappingProxyType
from typing import Mapping

from .curves import OutputCurves
from .pelgrom import interpolate
from .spec import Bound
from .tables import ROOT, MismatchRow, SweepRow, kit_folder, read_table
from .units import DataError, DeviceSize

BOLTZMANN_OVER_CHARGE = 1.380649e-23 / 1.602176634e-19


@dataclass(frozen=True)
class Bias:
    """Operating point of one device at a corner, read from the sweep tables."""
    vgs_v: float
    gm_over_id_per_v: float
    intrinsic_gain: float
    vth_v: float
    temperature_c: float = 27.0

    @property
    def saturation_v(self) -> float:
        # 2/(gm/ID) tends to 2 (VGS - VT) in strong inversion, but in weak inversion the drain
        # current settles only about four thermal voltages above the source
        thermal = BOLTZMANN_OVER_CHARGE * (self.temperature_c + 273.15)
        return max(2 / self.gm_over_id_per_v, 4 * thermal)


@lru_cache(maxsize=None)
def _sweeps(path: Path) -> dict[tuple[str, float], list[SweepRow]]:
    _, rows = read_table(path, SweepRow)
    curves: dict[tuple[str, float], list[SweepRow]] = {}
    for row in rows:
        curves.setdefault((row.corner, row.length_um), []).append(row)
    return {key: sorted(curve, key=lambda row: row.vgs_v) for key, curve in curves.items()}


@lru_cache(maxsize=None)
def _mismatch(path: Path) -> tuple[MismatchRow, ...]:
    return tuple(read_table(path, MismatchRow)[1])


@lru_cache(maxsize=None)
def corner_temperatures(kit: str) -> Mapping[str, float]:
    from .char import corners, simulator

    return MappingProxyType({corner["name"]: corner["temp"] for corner in corners(simulator(kit))})


class DeviceData:
    def __init__(self, kit: str, device: str, data: Path = ROOT / "data"):
        folder = kit_folder(data, kit)
        self.temperatures = corner_temperatures(kit)
        self.device = device
        self.curves = _sweeps(folder / f"{device}_sweep.tsv")
        self.mismatch_rows = _mismatch(folder / f"{device}_mismatch.tsv")

    def lengths(self) -> list[float]:
        return sorted({length for _, length in self.curves})

    def curve(self, corner: str, length_um: float) -> list[SweepRow]:
        key = (corner, length_um)
        if key not in self.curves:
            raise DataError(f"{self.device}: no table at {corner}, L = {length_um} um "
                            f"(tabulated lengths {', '.join(f'{value:g}' for value in self.lengths())})")
        return self.curves[key]

    def bias(self, corner: str, length_um: float, width_um: float, current_ua: float) -> Bias:
        """Operating point at a drain current, for a device of total width width_um."""
        curve = self.curve(corner, length_um)
        density = current_ua / width_um
        logs = [math.log(row.current_density_ua_per_um) for row in curve]
        if not logs[0] <= math.log(density) <= logs[-1]:
            raise DataError(f"{self.device}: {density:.3g} uA/um lies outside the table at {corner}, L = {length_um} um")
        target = math.log(density)
        return Bias(
            vgs_v=interpolate(logs, [row.vgs_v for row in curve], target),
            gm_over_id_per_v=interpolate(logs, [row.gm_over_id_per_v for row in curve], target),
            intrinsic_gain=interpolate(logs, [row.intrinsic_gain for row in curve], target),
            vth_v=interpolate(logs, [row.vth_v for row in curve], target),
            temperature_c=self.temperatures[corner],
        )

    def pair_sigma(self, finger_width_um: float, length_um: float, fingers: int) -> tuple[float, float]:
        """sigma(dVT) in mV and sigma(dbeta/beta) in % of a pair of devices with this many fingers each.

        The per-size A_VT and A_beta of the table are interpolated over the finger width at a
        tabulated length, never extrapolated.
        """
        rows = sorted((row for row in self.mismatch_rows if row.length_um == length_um), key=lambda row: row.width_um)
        if not rows:
            raise DataError(f"{self.device}: no mismatch table at L = {length_um} um")
        widths = [math.log(row.width_um) for row in rows]
        if not widths[0] - 1e-9 <= math.log(finger_width_um) <= widths[-1] + 1e-9:
            raise DataError(f"{self.device}: finger width {finger_width_um} um lies outside the mismatch table "
                            f"({rows[0].width_um:g} to {rows[-1].width_um:g} um)")
        point = min(max(math.log(finger_width_um), widths[0]), widths[-1])
        avt = interpolate(widths, [row.avt_mv_um for row in rows], point)
        abeta = interpolate(widths, [row.abeta_pct_um for row in rows], point)
        area = math.sqrt(finger_width_um * length_um * fingers)
        return avt / area, abeta / area


@dataclass(frozen=True)
class Feed:
    """A device pair that feeds the decision nodes: its share of gm_tot and its intrinsic gain."""
    name: str
    gm_share: float
    intrinsic_gain: float


@dataclass(frozen=True)
class Fold:
    """The decision stage where its latched state ends, with OP high and ON low."""
    effective_ratio: float
    high_v: float
    low_v: float
    currents_ua: Mapping[str, float]
    # gm/ID at the fold
    gm_over_id_per_v: Mapping[str, float]
    # d(r_eff) / d(ln I) per device
    ratio_gains: Mapping[str, float]

    @property
    def node_difference_v(self) -> float:
        return self.high_v - self.low_v


class DecisionStage:
    """Two-node equations of M10 to M13 from the output curves of their finger size.

    With OP at a and ON at b, M10 carries f(a, a), M11 f(b, a), M12 f(a, b) and M13 f(b, b), each
    times its finger count. The latched state with OP high ends where the current ratio
    i_on / i_op = (I12 + I13) / (I10 + I11) reaches its largest value at a fixed total current.
    """

    SCAN_POINTS = 120

    def __init__(self, curves: OutputCurves, corner: str, sizes: Mapping[str, DeviceSize],
                 scales: Mapping[str, float] | None = None):
        self.curves = curves
        self.corner = corner
        self.sizes = sizes
        self.scales = scales or {}
        lows, highs = [], []
        for size in sizes.values():
            for span in (curves.vgs_range(corner, size.width_um, size.length_um),
                         curves.vds_range(corner, size.width_um, size.length_um)):
                lows.append(span[0])
                highs.append(span[1])
        self.lowest_v, self.highest_v = max(lows), min(highs)

    def current(self, device: str, gate_v: float, drain_v: float) -> float:
        size = self.sizes[device]
        return (self.scales.get(device, 1.0) * size.fingers
                * self.curves.current_ua(self.corner, size.width_um, size.length_um, gate_v, drain_v))

    @staticmethod
    def biases(high_v: float, low_v: float) -> dict[str, tuple[float, float]]:
        """Gate and drain voltage of each device with OP high and ON low."""
        return {"M10": (high_v, high_v), "M11": (low_v, high_v), "M12": (high_v, low_v), "M13": (low_v, low_v)}

    def branch_currents(self, high_v: float, low_v: float) -> dict[str, float]:
        return {device: self.current(device, gate_v, drain_v)
                for device, (gate_v, drain_v) in self.biases(high_v, low_v).items()}

    def high_node(self, low_v: float, total_current_ua: float) -> float | None:
        """OP at which the four devices carry the total current, or None where the low node is too high."""
        def error(high_v):
            return math.log(sum(self.branch_currents(high_v, low_v).values()) / total_current_ua)

        below, above = low_v, self.highest_v
        low_error, high_error = error(below), error(above)
        if low_error >= 0:
            return None
        if high_error < 0:
            raise DataError(f"{self.curves.device}: {total_current_ua:.3g} uA needs a node above the "
                            f"{self.highest_v:g} V of the output curves at {self.corner}")

        # the log current is nearly linear in the node voltage, so a bracketed secant (Illinois
        # rule) converges in a few passes where bisection needed fifty
        side = 0
        for _ in range(80):
            middle = above - high_error * (above - below) / (high_error - low_error)
            value = error(middle)
            if value < 0:
                below, low_error = middle, value
                if side == -1:
                    high_error /= 2
                side = -1
            else:
                above, high_error = middle, value
                if side == 1:
                    low_error /= 2
                side = 1
            if above - below < 1e-9 or abs(value) < 1e-10:
                return middle
        return (below + above) / 2

    def ratio(self, low_v: float, total_current_ua: float) -> tuple[float, float] | None:
        high_v = self.high_node(low_v, total_current_ua)
        if high_v is None:
            return None
        currents = self.branch_currents(high_v, low_v)
        return (currents["M12"] + currents["M13"]) / (currents["M10"] + currents["M11"]), high_v

    def fold(self, total_current_ua: float, sensitivity: bool = True) -> Fold:
        if total_current_ua <= 0:
            raise DataError("the decision stage carries no current")

        # scan to the balanced point
        step = (self.highest_v - self.lowest_v) / self.SCAN_POINTS
        scan = []
        for index in range(self.SCAN_POINTS + 1):
            low_v = self.lowest_v + index * step
            result = self.ratio(low_v, total_current_ua)
            if result is None:
                break
            scan.append((result[0], low_v))
        if len(scan) < 3:
            raise DataError(f"{self.curves.device}: the decision nodes balance below the output curves at {self.corner}")
        best = max(range(len(scan)), key=lambda index: scan[index][0])
        if best == 0:
            raise DataError(f"{self.curves.device}: the fold lies below the lowest tabulated VDS "
                            f"({self.lowest_v:g} V) at {self.corner}")

        # golden-section refinement
        below = scan[best - 1][1]
        above = scan[min(best + 1, len(scan) - 1)][1]
        golden = (math.sqrt(5) - 1) / 2

        def value(low_v):
            result = self.ratio(low_v, total_current_ua)
            return -math.inf if result is None else result[0]

        first, second = above - golden * (above - below), below + golden * (above - below)
        first_value, second_value = value(first), value(second)
        for _ in range(40):
            if first_value < second_value:
                below, first, first_value = first, second, second_value
                second = below + golden * (above - below)
                second_value = value(second)
            else:
                above, second, second_value = second, first, first_value
                first = above - golden * (above - below)
                first_value = value(first)
        low_v = (below + above) / 2
        ratio, high_v = self.ratio(low_v, total_current_ua)
        currents = self.branch_currents(high_v, low_v)

        # gm/ID at the fold
        delta = 0.005
        gm_id = {}
        for device, (gate_v, drain_v) in self.biases(high_v, low_v).items():
            upper = self.current(device, gate_v + delta, drain_v)
            lower = self.current(device, gate_v - delta, drain_v)
            gm_id[device] = math.log(upper / lower) / (2 * delta)

        # ratio gain of each device
        gains = {}
        if sensitivity:
            step = 0.01
            for device in self.sizes:
                skewed = DecisionStage(self.curves, self.corner, self.sizes,
                                       {**self.scales, device: self.scales.get(device, 1.0) * (1 + step)})
                gains[device] = (skewed.fold(total_current_ua, sensitivity=False).effective_ratio - ratio) / step
        return Fold(ratio, high_v, low_v, MappingProxyType(currents), MappingProxyType(gm_id), MappingProxyType(gains))


@lru_cache(maxsize=8192)
def _reduced_fold(kit: str, device: str, curves: Path, corner: str, sizes: tuple[tuple[str, DeviceSize], ...],
                  total_current_ua: float) -> Fold:
    return DecisionStage(OutputCurves(kit, device, curves), corner, dict(sizes)).fold(total_current_ua)


def solve_fold(kit: str, device: str, curves: Path, corner: str, sizes: Mapping[str, DeviceSize],
               total_current_ua: float) -> Fold:
    """Fold of the decision stage, shared by every stage of the same finger proportions.

    Dividing every finger count and the current by their common factor leaves the node voltages,
    the ratio, gm/ID and the ratio gains as they are, so the search solves each shape once.
    """
    common = math.gcd(*(size.fingers for size in sizes.values()))
    reduced = tuple(sorted((name, DeviceSize(size.width_um, size.length_um, size.fingers // common))
                           for name, size in sizes.items()))
    fold = _reduced_fold(kit, device, Path(curves), corner, reduced, round(total_current_ua / common, 9))
    if common == 1:
        return fold
    currents = {name: current * common for name, current in fold.currents_ua.items()}
    return Fold(fold.effective_ratio, fold.high_v, fold.low_v, MappingProxyType(currents), fold.gm_over_id_per_v,
                fold.ratio_gains)


@dataclass(frozen=True)
class Hysteresis:
    first_order_mv: float
    feed_shift_mv: float
    effective_ratio: float
    hysteresis_mv: float


def hysteresis(effective_ratio: float, total_current_ua: float, total_gm_us: float, node_difference_v: float,
               feeds: list[Feed]) -> Hysteresis:
    """Hysteresis from the effective ratio of the decision stage and the feeds' output conductance.

    The effective ratio already holds the drain dependence of M10 to M13. Each feed delivers less
    into the high node through its output conductance, which moves the trip inwards by its gm share
    times the node difference at the fold over its gm/gds.
    """
    if total_gm_us <= 0:
        raise DataError("no input pair conducts")
    if effective_ratio <= 0:
        raise DataError(f"effective ratio {effective_ratio} is not a current ratio")
    scale = total_current_ua / total_gm_us
    first = 2 * scale * (effective_ratio - 1) / (effective_ratio + 1) * 1e3
    shift = sum(feed.gm_share * node_difference_v / feed.intrinsic_gain for feed in feeds) * 1e3
    # a decision stage without feedback has no hysteresis, however the feeds shift its trips
    trip = max(first / 2 - shift, 0.0)
    return Hysteresis(first, shift, effective_ratio, 2 * trip)


def window_margin_mv(hysteresis_mv: float, sigma_mv: float, window: Bound, sigma_count: float) -> float:
    """Distance of V_H plus and minus sigma_count sigma(V_H) to the nearer edge of the window, negative outside."""
    low, high = hysteresis_mv - sigma_count * sigma_mv, hysteresis_mv + sigma_count * sigma_mv
    distances = []
    if window.minimum is not None:
        distances.append(low - window.minimum)
    if window.maximum is not None:
        distances.append(window.maximum - high)
    if not distances:
        raise DataError("the hysteresis window has no bound")
    return min(distances)


def worst_in_window(points: list[PointPrediction], window: Bound, sigma_count: float) -> PointPrediction:
    """The point whose hysteresis band lies nearest to, or furthest outside, the window."""
    if not points:
        raise DataError("no point to judge")
    return min(points, key=lambda point: window_margin_mv(point.hysteresis.hysteresis_mv,
                                                          point.hysteresis_sigma_mv, window, sigma_count))


@dataclass(frozen=True)
class OffsetShare:
    name: str
    sigma_mv: float


# roles in the other trip
OTHER_TRIP = {"M10": "M13", "M13": "M10", "M11": "M12", "M12": "M11"}


def decision_spreads_mv(fold: Fold, total_current_ua: float, total_gm_us: float,
                        device_mismatch: Mapping[str, tuple[float, float]]) -> tuple[float, float]:
    """Offset sigma and sigma(V_H) from the threshold and current-factor mismatch of each decision device.

    device_mismatch holds sigma(dVT) in mV and sigma(dbeta/beta) in % of each device alone. A device
    moves the trip of this fold through its own ratio gain and gm/ID, and the other trip through those
    of the device whose part it takes there, so the two trips move together where the off side
    still conducts.
    """
    slope = 2 / (fold.effective_ratio + 1) ** 2 * (total_current_ua / total_gm_us) * 1e3
    offset = hysteresis = 0.0
    for device, (sigma_dvt_mv, sigma_dbeta_pct) in device_mismatch.items():
        other = OTHER_TRIP[device]
        gains = fold.ratio_gains[device], fold.ratio_gains[other]
        threshold = (gains[0] * fold.gm_over_id_per_v[device] * sigma_dvt_mv * 1e-3,
                     gains[1] * fold.gm_over_id_per_v[other] * sigma_dvt_mv * 1e-3)
        factor = gains[0] * sigma_dbeta_pct * 1e-2, gains[1] * sigma_dbeta_pct * 1e-2
        hysteresis += (threshold[0] + threshold[1]) ** 2 + (factor[0] + factor[1]) ** 2
        offset += ((threshold[0] - threshold[1]) ** 2 + (factor[0] - factor[1]) ** 2) / 4
    return slope * math.sqrt(offset), slope * math.sqrt(hysteresis)


def offset_sigma(shares: list[OffsetShare]) -> float:
    return math.sqrt(sum(share.sigma_mv ** 2 for share in shares))


@dataclass(frozen=True)
class Headroom:
    device: str
    corner: str
    condition: str
    available_v: float
    needed_v: float

    @property
    def met(self) -> bool:
        return self.available_v >= self.needed_v


class HeadroomError(DataError):
    """A signal-path device leaves saturation."""


def refuse_without_headroom(checks: list[Headroom]) -> None:
    """Refuse a sizing at its first device that leaves saturation, naming device, corner and condition."""
    for check in checks:
        if not check.met:
            raise HeadroomError(f"{check.device} leaves saturation at {check.corner}, {check.condition}: "
                                f"{check.available_v:.3f} V across it, {check.needed_v:.3f} V needed")


def input_drain_headroom(device: str, corner: str, common_mode_v: float, supply_v: float,
                         input_bias: Bias, mirror_vsg_v: float, margin_v: float, sweep_v: float = 0.0) -> Headroom:
    """VDS of an NMOS input device whose drain sits one mirror-diode VSG below the supply.

    With sweep_v the input stands that far above the common mode, where the device takes the
    whole tail, so input_bias and mirror_vsg_v are then taken at the full tail current.
    """
    source = common_mode_v + sweep_v - input_bias.vgs_v
    drain = supply_v - mirror_vsg_v
    condition = f"{common_mode_v:.1f} V common mode"
    if sweep_v:
        condition += f", input {sweep_v * 1e3:.0f} mV above it"
    return Headroom(device, corner, condition, drain - source, input_bias.saturation_v + margin_v)


def tail_headroom(device: str, corner: str, common_mode_v: float, supply_v: float, polarity: str,
                  input_bias: Bias, tail_bias: Bias, margin_v: float) -> Headroom:
    """VDS of the tail under an input pair at one common-mode point."""
    if polarity == "n":
        available = common_mode_v - input_bias.vgs_v
    else:
        available = supply_v - common_mode_v - input_bias.vgs_v
    return Headroom(device, corner, f"{common_mode_v:.1f} V common mode", available, tail_bias.saturation_v + margin_v)


@lru_cache(maxsize=None)
def device_data(kit: str, device: str, data: Path = ROOT / "data") -> DeviceData:
    return DeviceData(kit, device, Path(data))


def device_size(sizing, cell: str, device: str) -> DeviceSize:
    try:
        return sizing.cells[cell].devices[device]
    except KeyError:
        raise DataError(f"{sizing.source}: cells.{cell}.{device} is missing") from None


def table_device(model: str) -> str:
    return model.removeprefix("sky130_fd_pr__")


@dataclass(frozen=True)
class PointPrediction:
    corner: str
    common_mode_v: float
    working_pairs: tuple[str, ...]
    hysteresis: Hysteresis
    fold: Fold
    offset_shares: tuple[OffsetShare, ...]
    offset_sigma_mv: float
    hysteresis_sigma_mv: float
    headroom: tuple[Headroom, ...]
    total_gm_us: float = 0.0


def predict_point(kit, sizing, corner: str, common_mode_v: float, nmos_tail_ua: float, pmos_tail_ua: float,
                  margin_v: float = 0.0, data: Path = ROOT / "data", curves: Path | None = None,
                  sweep_mv: float = 0.0, fold_solver=None) -> PointPrediction:
    """Hysteresis, offset spread and headroom of the signal path at one corner and common mode.

    sweep_mv adds the headroom at the ends of the trip sweep, where one device of each pair carries
    its whole tail. Those ends are held to saturation without margin_v, because the trips lie
    within a few millivolts of the balanced point. fold_solver(corner, latch sizes, total
    current) stands in for the exact fold.
    """
    nmos = device_data(kit.name, table_device(kit.nmos_model), data)
    pmos = device_data(kit.name, table_device(kit.pmos_model), data)

    def size(cell, device):
        return device_size(sizing, cell, device)

    def at(table, device_size, current_ua):
        return table.bias(corner, device_size.length_um, device_size.total_width_um, current_ua)

    n_in, p_in = size("cmp_pair_n", "M1N"), size("cmp_pair_p", "M1P")
    n_tail, p_tail = size("cmp_pair_n", "MTAIL"), size("cmp_pair_p", "MTAIL")
    mirror = size("cmp_mirror", "M3")
    curves = curves or data
    n_bias, p_bias = at(nmos, n_in, nmos_tail_ua / 2), at(pmos, p_in, pmos_tail_ua / 2)
    n_tail_bias, p_tail_bias = at(nmos, n_tail, nmos_tail_ua), at(pmos, p_tail, pmos_tail_ua)
    mirror_bias = at(pmos, mirror, nmos_tail_ua / 2)
    supply = kit.supply_v

    # which pairs conduct, from their tails
    where = f"{common_mode_v:.1f} V common mode"
    checks = []
    # a pair works where its tail is in saturation; the margin applies to the devices above it
    n_tail_check = tail_headroom("cmp_pair_n.MTAIL", corner, common_mode_v, supply, "n", n_bias, n_tail_bias, 0.0)
    p_tail_check = tail_headroom("cmp_pair_p.MTAIL", corner, common_mode_v, supply, "p", p_bias, p_tail_bias, 0.0)
    working = tuple(name for name, check in (("nmos", n_tail_check), ("pmos", p_tail_check)) if check.met)
    if not working:
        refuse_without_headroom([n_tail_check, p_tail_check])
    gm_n = n_bias.gm_over_id_per_v * nmos_tail_ua / 2 if "nmos" in working else 0.0
    gm_p = p_bias.gm_over_id_per_v * pmos_tail_ua / 2 if "pmos" in working else 0.0
    gm_total = gm_n + gm_p
    current_total = (nmos_tail_ua if "nmos" in working else 0.0) + (pmos_tail_ua if "pmos" in working else 0.0)
    if "nmos" in working:
        checks.append(input_drain_headroom("cmp_pair_n.M1N", corner, common_mode_v, supply, n_bias,
                                           mirror_bias.vgs_v, margin_v))
        if sweep_mv:
            checks.append(input_drain_headroom("cmp_pair_n.M1N", corner, common_mode_v, supply,
                                               at(nmos, n_in, nmos_tail_ua), at(pmos, mirror, nmos_tail_ua).vgs_v,
                                               0.0, sweep_mv * 1e-3))

    # decision stage at its fold
    latch = {name: size("cmp_latch", name) for name in ("M10", "M11", "M12", "M13")}
    if fold_solver is None:
        fold = solve_fold(kit.name, table_device(kit.nmos_model), curves, corner, latch, current_total)
    else:
        fold = fold_solver(corner, latch, current_total)
    feeds = []
    if gm_p:
        feeds.append(Feed("cmp_pair_p.M1P", gm_p / gm_total, p_bias.intrinsic_gain))
        checks.append(Headroom("cmp_pair_p.M1P", corner, f"{where}, decision node high",
                               common_mode_v + p_bias.vgs_v - fold.high_v, p_bias.saturation_v + margin_v))
        if sweep_mv:
            full = at(pmos, p_in, pmos_tail_ua)
            checks.append(Headroom("cmp_pair_p.M1P", corner,
                                   f"{where}, decision node high, input {sweep_mv:.0f} mV below it",
                                   common_mode_v - sweep_mv * 1e-3 + full.vgs_v - fold.high_v,
                                   full.saturation_v))
    if gm_n:
        output = at(pmos, size("cmp_mirror", "M5"), nmos_tail_ua / 2)
        feeds.append(Feed("cmp_mirror.M5", gm_n / gm_total, output.intrinsic_gain))
        checks.append(Headroom("cmp_mirror.M5", corner, f"{where}, decision node high", supply - fold.high_v,
                               mirror_bias.saturation_v + margin_v))
        if sweep_mv:
            checks.append(Headroom("cmp_mirror.M5", corner, f"{where}, decision node high, whole tail",
                                   supply - fold.high_v, at(pmos, mirror, nmos_tail_ua).saturation_v))
    result = hysteresis(fold.effective_ratio, current_total, gm_total, fold.node_difference_v, feeds)

    # offset shares at this point
    shares = []
    if gm_n:
        sigma_n, _ = nmos.pair_sigma(n_in.width_um, n_in.length_um, n_in.fingers)
        sigma_m, _ = pmos.pair_sigma(mirror.width_um, mirror.length_um, mirror.fingers)
        shares.append(OffsetShare("cmp_pair_n M1N/M2N", gm_n / gm_total * sigma_n))
        gm_mirror = mirror_bias.gm_over_id_per_v * nmos_tail_ua / 2
        shares.append(OffsetShare("cmp_mirror M3/M5, M4/M6", gm_mirror / gm_total * sigma_m))
    if gm_p:
        sigma_p, _ = pmos.pair_sigma(p_in.width_um, p_in.length_um, p_in.fingers)
        shares.append(OffsetShare("cmp_pair_p M1P/M2P", gm_p / gm_total * sigma_p))
    # a pair's sigma over sqrt(2) is that of each of its devices
    mismatch = {}
    for name, device in latch.items():
        sigma_dvt, sigma_dbeta = nmos.pair_sigma(device.width_um, device.length_um, device.fingers)
        mismatch[name] = (sigma_dvt / math.sqrt(2), sigma_dbeta / math.sqrt(2))
    decision_offset, hysteresis_spread = decision_spreads_mv(fold, current_total, gm_total, mismatch)
    shares.append(OffsetShare("cmp_latch M10 to M13", decision_offset))
    return PointPrediction(corner, common_mode_v, working, result, fold, tuple(shares), offset_sigma(shares),
                           hysteresis_spread, tuple(checks), gm_total)
