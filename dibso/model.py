from __future__ import annotations

import math
from dataclasses import dataclass
from functools import lru_cache
from pathlib import Path

from .pelgrom import interpolate
from .tables import MismatchRow, SweepRow, read_table
from .units import DataError

ROOT = Path(__file__).resolve().parents[1]
SHORT_NAMES = {"ihp-sg13g2": "sg13g2", "sky130": "sky130"}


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


class DeviceData:
    def __init__(self, kit: str, device: str, data: Path = ROOT / "data"):
        if kit not in SHORT_NAMES:
            raise DataError(f"unknown kit {kit!r}; the kits are {', '.join(sorted(SHORT_NAMES))}")
        from .char import corners, simulator

        folder = data / SHORT_NAMES[kit]
        self.temperatures = {corner["name"]: corner["temp"] for corner in corners(simulator(kit))}
        self.device = device
        self.curves = _sweeps(folder / f"{device}_sweep.tsv")
        self.mismatch_rows = _mismatch(folder / f"{device}_mismatch.tsv")

    def lengths(self) -> list[float]:
        return sorted({length for _, length in self.curves})

    def bias(self, corner: str, length_um: float, width_um: float, current_ua: float) -> Bias:
        """Operating point at a drain current, for a device of total width width_um."""
        key = (corner, length_um)
        if key not in self.curves:
            raise DataError(f"{self.device}: no table at {corner}, L = {length_um} um "
                            f"(tabulated lengths {', '.join(f'{value:g}' for value in self.lengths())})")
        curve = self.curves[key]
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
class Hysteresis:
    first_order_mv: float
    feed_shift_mv: float
    effective_ratio: float
    hysteresis_mv: float

    @property
    def drain_fraction(self) -> float:
        """The drain terms as a share of the first-order trip."""
        return 1 - self.hysteresis_mv / self.first_order_mv if self.first_order_mv else math.inf


def hysteresis(ratio: float, total_current_ua: float, total_gm_us: float, node_swing_v: float,
               feeds: list[Feed], decision: Bias) -> Hysteresis:
    """Hysteresis from the decision-stage ratio with the latched state's drain terms.

    The cross devices sit at the low node and the diodes at one VGS, so channel-length modulation
    lowers the ratio by (gm/ID) dV / (gm/gds). Each feed delivers less into the high node through
    its output conductance, which moves the trip inwards by its gm share times dV / (gm/gds).
    """
    if ratio <= 1:
        raise DataError(f"decision-stage ratio {ratio} must exceed 1 for hysteresis")
    if total_gm_us <= 0:
        raise DataError("no input pair conducts")
    scale = total_current_ua / total_gm_us
    first = 2 * scale * (ratio - 1) / (ratio + 1) * 1e3
    effective = ratio * (1 - decision.gm_over_id_per_v * node_swing_v / decision.intrinsic_gain)
    shift = sum(feed.gm_share * node_swing_v / feed.intrinsic_gain for feed in feeds) * 1e3
    trip = scale * (effective - 1) / (effective + 1) * 1e3 - shift
    return Hysteresis(first, shift, effective, 2 * trip)


@dataclass(frozen=True)
class OffsetShare:
    name: str
    sigma_mv: float


def decision_sigma_mv(ratio: float, total_current_ua: float, total_gm_us: float, decision_gm_id: float,
                      sigma_dvt_mv: float, sigma_dbeta_pct: float) -> float:
    """s_dec, the spread of one trip from its decision pair (M10 with M12, or M13 with M11)."""
    eps = math.hypot(decision_gm_id * sigma_dvt_mv * 1e-3, sigma_dbeta_pct * 1e-2)
    return 2 * ratio / (ratio + 1) ** 2 * (total_current_ua / total_gm_us) * eps * 1e3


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
                         input_bias: Bias, mirror_vsg_v: float, margin_v: float) -> Headroom:
    """VDS of an NMOS input device whose drain sits one mirror-diode VSG below the supply."""
    source = common_mode_v - input_bias.vgs_v
    drain = supply_v - mirror_vsg_v
    return Headroom(device, corner, f"{common_mode_v:.1f} V common mode", drain - source,
                    input_bias.saturation_v + margin_v)


def tail_headroom(device: str, corner: str, common_mode_v: float, supply_v: float, polarity: str,
                  input_bias: Bias, tail_bias: Bias, margin_v: float) -> Headroom:
    """VDS of the tail under an input pair at one common-mode point."""
    if polarity == "n":
        available = common_mode_v - input_bias.vgs_v
    else:
        available = supply_v - common_mode_v - input_bias.vgs_v
    return Headroom(device, corner, f"{common_mode_v:.1f} V common mode", available, tail_bias.saturation_v + margin_v)


def table_device(model: str) -> str:
    return model.removeprefix("sky130_fd_pr__")


@dataclass(frozen=True)
class PointPrediction:
    corner: str
    common_mode_v: float
    working_pairs: tuple[str, ...]
    hysteresis: Hysteresis
    offset_shares: tuple[OffsetShare, ...]
    offset_sigma_mv: float
    hysteresis_sigma_mv: float
    headroom: tuple[Headroom, ...]


def predict_point(kit, sizing, corner: str, common_mode_v: float, nmos_tail_ua: float, pmos_tail_ua: float,
                  margin_v: float = 0.0, data: Path = ROOT / "data") -> PointPrediction:
    """Hysteresis, offset spread and headroom of the signal path at one corner and common mode."""
    nmos = DeviceData(kit.name, table_device(kit.nmos_model), data)
    pmos = DeviceData(kit.name, table_device(kit.pmos_model), data)

    def size(cell, device):
        try:
            return sizing.cells[cell].devices[device]
        except KeyError:
            raise DataError(f"{sizing.source}: cells.{cell}.{device} is missing") from None

    def at(table, device_size, current_ua):
        return table.bias(corner, device_size.length_um, device_size.total_width_um, current_ua)

    n_in, p_in = size("cmp_pair_n", "M1N"), size("cmp_pair_p", "M1P")
    n_tail, p_tail = size("cmp_pair_n", "MTAIL"), size("cmp_pair_p", "MTAIL")
    diode, cross, mirror = size("cmp_latch", "M10"), size("cmp_latch", "M12"), size("cmp_mirror", "M3")
    n_bias, p_bias = at(nmos, n_in, nmos_tail_ua / 2), at(pmos, p_in, pmos_tail_ua / 2)
    n_tail_bias, p_tail_bias = at(nmos, n_tail, nmos_tail_ua), at(pmos, p_tail, pmos_tail_ua)
    mirror_bias = at(pmos, mirror, nmos_tail_ua / 2)
    supply = kit.supply_v

    # which pairs conduct, from their tails
    where = f"{common_mode_v:.1f} V common mode"
    checks = []
    n_tail_check = tail_headroom("cmp_pair_n.MTAIL", corner, common_mode_v, supply, "n", n_bias, n_tail_bias, margin_v)
    p_tail_check = tail_headroom("cmp_pair_p.MTAIL", corner, common_mode_v, supply, "p", p_bias, p_tail_bias, margin_v)
    working = tuple(name for name, check in (("nmos", n_tail_check), ("pmos", p_tail_check)) if check.met)
    if not working:
        checks += [n_tail_check, p_tail_check]
    gm_n = n_bias.gm_over_id_per_v * nmos_tail_ua / 2 if "nmos" in working else 0.0
    gm_p = p_bias.gm_over_id_per_v * pmos_tail_ua / 2 if "pmos" in working else 0.0
    gm_total = gm_n + gm_p
    current_total = (nmos_tail_ua if "nmos" in working else 0.0) + (pmos_tail_ua if "pmos" in working else 0.0)
    if "nmos" in working:
        checks.append(input_drain_headroom("cmp_pair_n.M1N", corner, common_mode_v, supply, n_bias,
                                           mirror_bias.vgs_v, margin_v))

    # decision stage just before a trip: the diode carries I_tot / (1 + r)
    ratio = cross.total_width_um / diode.total_width_um
    if abs(cross.length_um - diode.length_um) > 1e-9:
        raise DataError(f"{sizing.source}: cells.cmp_latch: M10 and M12 must share one length")
    diode_bias = at(nmos, diode, current_total / (1 + ratio))
    cross_bias = at(nmos, cross, current_total * ratio / (1 + ratio))
    # the low node cannot fall below ground, so the swing is at most one diode VGS
    swing = max(diode_bias.vgs_v - cross_bias.saturation_v, 0.0)
    feeds = []
    if gm_p:
        feeds.append(Feed("cmp_pair_p.M1P", gm_p / gm_total, p_bias.intrinsic_gain))
        checks.append(Headroom("cmp_pair_p.M1P", corner, f"{where}, decision node high",
                               common_mode_v + p_bias.vgs_v - diode_bias.vgs_v, p_bias.saturation_v + margin_v))
    if gm_n:
        output = at(pmos, size("cmp_mirror", "M5"), nmos_tail_ua / 2)
        feeds.append(Feed("cmp_mirror.M5", gm_n / gm_total, output.intrinsic_gain))
        checks.append(Headroom("cmp_mirror.M5", corner, f"{where}, decision node high", supply - diode_bias.vgs_v,
                               mirror_bias.saturation_v + margin_v))
    result = hysteresis(ratio, current_total, gm_total, swing, feeds, diode_bias)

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
    sigma_dvt, sigma_dbeta = nmos.pair_sigma(diode.width_um, diode.length_um, diode.fingers)
    trip_spread = decision_sigma_mv(ratio, current_total, gm_total, diode_bias.gm_over_id_per_v, sigma_dvt, sigma_dbeta)
    shares.append(OffsetShare("cmp_latch M10/M12, M13/M11", trip_spread / math.sqrt(2)))
    return PointPrediction(corner, common_mode_v, working, result, tuple(shares), offset_sigma(shares),
                           2 * trip_spread, tuple(checks))
