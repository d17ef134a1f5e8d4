from __future__ import annotations

import math
from dataclasses import dataclass, replace
from pathlib import Path
from types import MappingProxyType
from typing import Callable, Mapping

from .area import comparator_area_um2
from .budget import comparator_delay_ns, reference_current_ua, supply_current_ua, tail_currents_ua
from .kits import Kit
from .model import (Fold, HeadroomError, PointPrediction, corner_temperatures, device_data, predict_point,
                    refuse_without_headroom, solve_fold, table_device, window_margin_mv)
from .spec import Bound, Specification
from .tables import ROOT
from .units import CellSizing, DataError, DeviceSize, Sizing

DELAY_CORNER = "ss_cold"
TYPICAL_CORNER = "tt"
# fold grid step
FOLD_STEP = 2 ** 0.25
# finger counts of matched devices are even, for the two rows of each common-centroid group
FINGER_STEP = 2
MOST_FINGERS = 48
ROUNDS = 3

# devices of each matched group, and the search knob that holds their finger count
KNOBS = {
    "input_n": (("cmp_pair_n", "M1N"), ("cmp_pair_n", "M2N")),
    "input_p": (("cmp_pair_p", "M1P"), ("cmp_pair_p", "M2P")),
    "mirror": tuple(("cmp_mirror", name) for name in ("M3", "M4", "M5", "M6")),
    "diode": (("cmp_latch", "M10"), ("cmp_latch", "M13")),
    "cross": (("cmp_latch", "M11"), ("cmp_latch", "M12")),
    # the cascode MTC is drawn at the size of MTAIL
    "tail_n": (("cmp_pair_n", "MTAIL"), ("cmp_pair_n", "MTC")),
    "tail_p": (("cmp_pair_p", "MTAIL"),),
    "second": (("cmp_bias", "MP3"),),
}
GROUPS = (("tail_n", "tail_p", "second"), ("diode", "cross"), ("input_n", "input_p", "mirror"))
MATCHED_CELLS = ("cmp_pair_n", "cmp_pair_p", "cmp_latch", "cmp_mirror")
# rows judged elsewhere: the nominal offset is zero in the hand model, the stretch rows are a
# goal only and the area follows from the other rows
UNSEARCHED = ("area", "offset_nominal", "offset_sigma_stretch_0v4", "offset_sigma_stretch_0v6",
              "offset_sigma_stretch_0v8")


@dataclass(frozen=True)
class RowCheck:
    row: str
    where: str
    value: float
    # distance to the limit as a fraction of its window, and the distance asked for
    margin: float
    required: float

    @property
    def met(self) -> bool:
        return self.margin >= self.required

    @property
    def shortfall(self) -> float:
        return max(self.required - self.margin, 0.0)


@dataclass(frozen=True)
class Evaluation:
    choice: Mapping[str, int]
    sizing: Sizing
    checks: tuple[RowCheck, ...]
    points: Mapping[tuple[str, float], PointPrediction]
    references_ua: Mapping[str, float]
    supplies_ua: Mapping[str, float]
    delays_ns: Mapping[float, object]
    areas_um2: Mapping[str, float]
    gate_area_um2: float

    def row_shortfalls(self) -> dict[str, float]:
        """Worst shortfall of every searched row over its corners and common-mode points."""
        worst: dict[str, float] = {}
        for check in self.checks:
            if check.row not in UNSEARCHED:
                worst[check.row] = max(worst.get(check.row, 0.0), check.shortfall)
        return worst

    @property
    def shortfall(self) -> float:
        return max(self.row_shortfalls().values(), default=0.0)

    @property
    def key(self) -> tuple[int, float, float]:
        # rows missed first, so that a row out of reach does not pull the others out with it
        shortfalls = self.row_shortfalls().values()
        return (sum(1 for value in shortfalls if value > 0), round(sum(shortfalls), 6),
                round(self.gate_area_um2, 6))


@dataclass(frozen=True)
class SizingResult:
    best: Evaluation
    evaluations: int
    refused: int
    first_refusal: str
    outside_tables: int = 0


def choice_of(sizing: Sizing) -> dict[str, int]:
    """Finger counts of the search knobs, refused where a matched group is unequal."""
    choice = {}
    for knob, devices in KNOBS.items():
        counts = set()
        for cell, name in devices:
            try:
                counts.add(sizing.cells[cell].devices[name].fingers)
            except KeyError:
                raise DataError(f"{sizing.source}: cells.{cell}.{name} is missing") from None
        if len(counts) != 1:
            raise DataError(f"{sizing.source}: {', '.join(f'{cell}.{name}' for cell, name in devices)} "
                            f"have unequal finger counts {sorted(counts)}")
        choice[knob] = counts.pop()
    return choice


def apply_choice(sizing: Sizing, choice: Mapping[str, int], basis: str) -> Sizing:
    """The sizing with every knob's devices at its finger count, in the same cells and order."""
    fingers = {device: choice[knob] for knob, devices in KNOBS.items() for device in devices}
    cells = {}
    for cell_name, cell in sizing.cells.items():
        devices = {name: replace(size, fingers=fingers.get((cell_name, name), size.fingers))
                   for name, size in cell.devices.items()}
        cells[cell_name] = CellSizing(cell_name, devices)
    return Sizing(sizing.kit, basis, cells, source=sizing.source)


def scale_area(sizing: Sizing, kit: Kit, scale: float, basis: str) -> Sizing:
    """W and L of every matched device scaled by sqrt(scale) on the kit grid, instances and order kept."""
    if not 0 < scale <= 1:
        raise DataError(f"--area-scale takes a factor above 0 and at most 1, not {scale!r}")
    factor = math.sqrt(scale)

    def snapped(value_um: float, least_um: float) -> float:
        steps = round(value_um * factor / kit.grid_um)
        return round(max(steps * kit.grid_um, least_um), 6)

    cells = {}
    for cell_name, cell in sizing.cells.items():
        devices = {}
        for name, size in cell.devices.items():
            if cell_name in MATCHED_CELLS and name not in ("MTAIL", "MTC"):
                size = DeviceSize(snapped(size.width_um, kit.min_width_um),
                                  snapped(size.length_um, kit.min_length_um), size.fingers)
            devices[name] = size
        cells[cell_name] = CellSizing(cell_name, devices)
    return Sizing(sizing.kit, basis, cells, source=sizing.source)


class FoldTable:
    """Folds solved on a grid of total currents per corner and stage shape, interpolated in log current.

    The exact fold costs tens of milliseconds, and the search asks for it at every corner and
    common mode of every candidate, so each shape is solved at a few currents only.
    """

    def __init__(self, kit: Kit, data: Path):
        self.kit, self.data = kit, data
        self.device = table_device(kit.nmos_model)

    def exact(self, corner: str, sizes: Mapping[str, DeviceSize], current_ua: float) -> Fold:
        return solve_fold(self.kit.name, self.device, self.data, corner, sizes, current_ua)

    def __call__(self, corner: str, sizes: Mapping[str, DeviceSize], current_ua: float) -> Fold:
        position = math.log(current_ua) / math.log(FOLD_STEP)
        lower = math.floor(position)
        fraction = position - lower
        first = self.exact(corner, sizes, FOLD_STEP ** lower)
        second = self.exact(corner, sizes, FOLD_STEP ** (lower + 1))

        def mix(low, high):
            return low + fraction * (high - low)

        # device shares of the total
        low_total, high_total = FOLD_STEP ** lower, FOLD_STEP ** (lower + 1)
        currents = {name: current_ua * math.exp(mix(math.log(first.currents_ua[name] / low_total),
                                                    math.log(second.currents_ua[name] / high_total)))
                    for name in first.currents_ua}
        return Fold(mix(first.effective_ratio, second.effective_ratio), mix(first.high_v, second.high_v),
                    mix(first.low_v, second.low_v), MappingProxyType(currents),
                    MappingProxyType({name: mix(first.gm_over_id_per_v[name], second.gm_over_id_per_v[name])
                                      for name in first.gm_over_id_per_v}),
                    MappingProxyType({name: mix(first.ratio_gains[name], second.ratio_gains[name])
                                      for name in first.ratio_gains}))


def _millivolt_label(common_mode_v: float) -> str:
    return f"0v{round(common_mode_v * 10):d}"


def _limit(specification: Specification, row: str) -> Bound:
    try:
        return specification.limits[row]
    except KeyError:
        raise DataError(f"the specification has no limit {row!r}") from None


def _band_margin(point: PointPrediction, window: Bound, count: float) -> float:
    width = window.maximum - window.minimum
    return window_margin_mv(point.hysteresis.hysteresis_mv, point.hysteresis_sigma_mv, window, count) / width


def gate_area_um2(sizing: Sizing) -> float:
    return sum(size.gate_area_um2 for cell in sizing.cells.values() for size in cell.devices.values())


def evaluate(kit: Kit, sizing: Sizing, specification: Specification, data: Path = ROOT / "data",
             fold_solver: Callable | None = None, refuse: bool = True) -> Evaluation:
    """Every searched row of one sizing.

    A device out of saturation raises HeadroomError, or with refuse false becomes a headroom row
    whose margin is the missing voltage over the supply, so that the search can move out of it.
    """
    conditions, targets = specification.conditions, specification.targets
    corners = list(corner_temperatures(kit.name))
    # named corners present
    for corner in (TYPICAL_CORNER, DELAY_CORNER, *targets.hysteresis_extreme_corners):
        if corner not in corners:
            raise DataError(f"{kit.name}: no corner {corner!r}; the corners are {', '.join(corners)}")
    margin = targets.margin
    window = _limit(specification, "hysteresis")
    checks, points, references, supplies = [], {}, {}, {}

    # bias, supply and every common mode
    for corner in corners:
        reference = reference_current_ua(kit, sizing, corner, data)
        tails = tail_currents_ua(sizing, reference)
        references[corner] = reference
        supplies[corner] = supply_current_ua(kit, sizing, corner, data, reference)
        checks.append(RowCheck("supply_current", corner, supplies[corner],
                               _limit(specification, "supply_current").margin(supplies[corner]), margin))
        for common_mode in conditions.common_mode_v:
            point = predict_point(kit, sizing, corner, common_mode, tails.nmos_ua, tails.pmos_ua,
                                  margin_v=targets.saturation_margin_v, data=data, sweep_mv=conditions.sweep_mv,
                                  fold_solver=fold_solver)
            if refuse:
                refuse_without_headroom(list(point.headroom))
            for headroom in point.headroom:
                checks.append(RowCheck("headroom", f"{headroom.device} at {headroom.corner}, {headroom.condition}",
                                       headroom.available_v,
                                       (headroom.available_v - headroom.needed_v) / kit.supply_v, 0.0))
            points[(corner, common_mode)] = point
            where = f"{corner}, {common_mode:.1f} V"
            hysteresis = point.hysteresis.hysteresis_mv
            checks.append(RowCheck("hysteresis", where, hysteresis, window.margin(hysteresis), margin))

        # Monte Carlo point rows
        suffix = "" if corner == TYPICAL_CORNER else "_extremes"
        if corner != TYPICAL_CORNER and corner not in targets.hysteresis_extreme_corners:
            continue
        for common_mode in conditions.monte_carlo_common_mode_v:
            point = points[(corner, common_mode)]
            where = f"{corner}, {common_mode:.1f} V"
            label = _millivolt_label(common_mode)
            sigma_row, spread_row = f"offset_sigma{suffix}_{label}", f"offset_spread{suffix}_{label}"
            checks.append(RowCheck(sigma_row, where, point.offset_sigma_mv,
                                   _limit(specification, sigma_row).margin(point.offset_sigma_mv), margin))
            if corner == TYPICAL_CORNER:
                stretch_row = f"offset_sigma_stretch_{label}"
                checks.append(RowCheck(stretch_row, where, point.offset_sigma_mv,
                                       _limit(specification, stretch_row).margin(point.offset_sigma_mv), 0.0))
            spread = 3 * point.offset_sigma_mv
            checks.append(RowCheck(spread_row, where, spread, _limit(specification, spread_row).margin(spread), margin))
            band_row = f"hysteresis_samples{suffix}"
            checks.append(RowCheck(band_row, where, point.hysteresis_sigma_mv,
                                   _band_margin(point, _limit(specification, band_row), targets.hysteresis_sigma_count),
                                   0.0))

    # delay at the slow corner
    delays = {}
    for common_mode in conditions.monte_carlo_common_mode_v:
        delay = comparator_delay_ns(kit, sizing, DELAY_CORNER, common_mode, conditions.overdrive_mv,
                                    conditions.load_ff, data, point=points[(DELAY_CORNER, common_mode)])
        delays[common_mode] = delay
        checks.append(RowCheck("delay", f"{DELAY_CORNER}, {common_mode:.1f} V", delay.total_ns,
                               _limit(specification, "delay").margin(delay.total_ns), margin))

    # area
    areas = comparator_area_um2(kit, sizing)
    checks.append(RowCheck("area", "comparator", areas["comparator"],
                           _limit(specification, "area").margin(areas["comparator"]), margin))
    return Evaluation(MappingProxyType(choice_of(sizing)), sizing, tuple(checks), MappingProxyType(points),
                      MappingProxyType(references), MappingProxyType(supplies), MappingProxyType(delays),
                      MappingProxyType(areas), gate_area_um2(sizing))


def worst_checks(checks) -> dict[str, RowCheck]:
    """The check of every row nearest to, or furthest past, its limit; the first of equals."""
    worst: dict[str, RowCheck] = {}
    for check in checks:
        held = worst.get(check.row)
        if held is None or check.margin - check.required < held.margin - held.required:
            worst[check.row] = check
    return worst


def hysteresis_centring(evaluation: Evaluation, window: Bound) -> float:
    """Log distance of the geometric mean of the least and greatest V_H from that of the window."""
    values = [point.hysteresis.hysteresis_mv for point in evaluation.points.values()]
    if min(values) <= 0:
        return math.inf
    return abs(math.log(min(values) * max(values)) - math.log(window.minimum * window.maximum)) / 2


def _neighbours(choice: Mapping[str, int], group: tuple[str, ...]) -> list[dict[str, int]]:
    steps = (-2 * FINGER_STEP, -FINGER_STEP, FINGER_STEP, 2 * FINGER_STEP)

    def allowed(knob, value):
        smallest = FINGER_STEP if knob in ("input_n", "input_p", "mirror", "diode", "cross") else 1
        return smallest <= value <= MOST_FINGERS

    if group == ("diode", "cross"):
        # both counts move together, and the cross-coupled pair must outweigh the diodes by at most two
        candidates = []
        for diode_step in (0, *steps):
            for cross_step in (0, *steps):
                diode, cross = choice["diode"] + diode_step, choice["cross"] + cross_step
                if (diode_step or cross_step) and allowed("diode", diode) and diode < cross <= 2 * diode:
                    candidates.append({**choice, "diode": diode, "cross": cross})
        return candidates
    return [{**choice, knob: choice[knob] + step} for knob in group for step in steps
            if allowed(knob, choice[knob] + step)]


def size_comparator(kit: Kit, base: Sizing, specification: Specification, data: Path = ROOT / "data",
                    evaluations: int | None = None, basis: str = "dibso size",
                    progress: Callable[[str], None] | None = None) -> SizingResult:
    """Smallest gate area that meets every searched row with margin, from the base sizing's finger sizes.

    Each group of knobs (tails, decision stage, inputs and mirror) moves one knob at a time,
    for at most ROUNDS passes and the given count of evaluations. A candidate is better when it
    misses fewer rows, then when its shortfalls sum to less, then (for the decision stage only)
    when its hysteresis is better centred, then when its gate area is smaller. A candidate that breaks
    headroom counts as refused but stays in the search with its shortfall, so the search can
    leave it; refuse_chosen refuses the result if it still breaks headroom.
    """
    limit = specification.targets.evaluations if evaluations is None else evaluations
    if limit < 1:
        raise DataError(f"the search needs at least one evaluation, not {limit}")
    folds = FoldTable(kit, Path(data))
    choice = choice_of(base)

    count, refused, first_refusal = 0, 0, ""
    best = None
    outside: list[str] = []
    seen = set()

    window = _limit(specification, "hysteresis")

    def key(result, group):
        # the decision stage is chosen for a centred hysteresis before its gate area
        missed, shortfall, area = result.key
        if group == ("diode", "cross"):
            return missed, shortfall, round(hysteresis_centring(result, window), 2), area
        return missed, shortfall, area

    def attempt(candidate, group=()):
        nonlocal count, refused, first_refusal, best
        frozen = tuple(sorted(candidate.items()))
        if frozen in seen or count >= limit:
            return False
        seen.add(frozen)
        count += 1
        try:
            result = evaluate(kit, apply_choice(base, candidate, basis), specification, data, folds, refuse=False)
        except HeadroomError as error:
            refused += 1
            first_refusal = first_refusal or str(error)
            return False
        except DataError as error:
            # currents outside the tables
            outside.append(str(error))
            return False
        broken = [check for check in result.checks if check.row == "headroom" and not check.met]
        if broken:
            refused += 1
            first_refusal = first_refusal or broken[0].where
        if best is None or key(result, group) < key(best, group):
            best = result
            if progress:
                progress(f"{count:5d}  rows missed {result.key[0]}  shortfall {result.key[1]:.3f}  gate area {result.gate_area_um2:.1f} um2  "
                         + " ".join(f"{knob}={value}" for knob, value in sorted(candidate.items())))
            return True
        return False

    # coordinate passes
    attempt(dict(choice))
    for _ in range(ROUNDS):
        improved = False
        for group in GROUPS:
            centre = dict(best.choice) if best is not None else dict(choice)
            for candidate in _neighbours(centre, group):
                improved |= attempt(candidate, group)
        if not improved or count >= limit:
            break
    if best is None and first_refusal:
        raise HeadroomError(f"every candidate was refused; the first: {first_refusal}")
    if best is None:
        raise DataError(f"no candidate has a prediction inside the tables; the first: {outside[0]}")

    # exact fold for the result
    exact = evaluate(kit, best.sizing, specification, data, refuse=False)
    return SizingResult(exact, count, refused, first_refusal, len(outside))


def refuse_chosen(kit: Kit, result: SizingResult) -> None:
    """Refuse the chosen sizing at its worst device out of saturation, naming device, corner and condition."""
    broken = [check for check in result.best.checks if check.row == "headroom" and not check.met]
    if broken:
        worst = min(broken, key=lambda check: check.margin)
        raise HeadroomError(f"{worst.where} leaves saturation: {worst.value:.3f} V across it, "
                            f"{-worst.margin * kit.supply_v:.3f} V short")


def planted_offsets_mv(kit: Kit, evaluation: Evaluation, specification: Specification, widening: float = 1.3,
                       data: Path = ROOT / "data") -> list[tuple[str, float, float, float]]:
    """Offset that one input device widening times as wide plants where its pair works alone at tt.

    Returns the pair, common mode, planted offset and its margin against the spread row (planted
    plus three sigma beyond the bound; positive means the row fails).
    """
    planted = []
    for common_mode in specification.conditions.monte_carlo_common_mode_v:
        point = evaluation.points[(TYPICAL_CORNER, common_mode)]
        if len(point.working_pairs) != 1:
            continue
        pair = point.working_pairs[0]
        cell, device, model = (("cmp_pair_n", "M1N", kit.nmos_model) if pair == "nmos"
                               else ("cmp_pair_p", "M1P", kit.pmos_model))
        table = device_data(kit.name, table_device(model), Path(data))
        size = evaluation.sizing.cells[cell].devices[device]
        tails = tail_currents_ua(evaluation.sizing, evaluation.references_ua[TYPICAL_CORNER])
        current = (tails.nmos_ua if pair == "nmos" else tails.pmos_ua) / 2
        plain = table.bias(TYPICAL_CORNER, size.length_um, size.total_width_um, current).vgs_v
        wide = table.bias(TYPICAL_CORNER, size.length_um, size.total_width_um * widening, current).vgs_v
        offset = (plain - wide) * 1e3
        bound = specification.limits[f"offset_spread_{_millivolt_label(common_mode)}"]
        edge = bound.maximum if bound.maximum is not None else -bound.minimum
        planted.append((f"{cell}.{device}", common_mode, offset, abs(offset) + 3 * point.offset_sigma_mv - edge))
    return planted


def report(kit: Kit, result: SizingResult, specification: Specification, data: Path = ROOT / "data") -> str:
    """Markdown tables of the predicted figures of the chosen sizing."""
    best = result.best
    lines = [f"# dibso size comparator, {kit.name}", "",
             f"{result.evaluations} evaluations, {result.refused} of them out of saturation somewhere and "
             f"{result.outside_tables} outside the tables.", ""]
    lines += ["| Knob | Fingers |", "| --- | --- |"]
    lines += [f"| {knob} ({', '.join(f'{cell}.{name}' for cell, name in KNOBS[knob])}) | {value} |"
              for knob, value in best.choice.items()]

    # offset shares at tt
    lines += ["", f"## Offset at {TYPICAL_CORNER}", ""]
    names = sorted({share.name for point in best.points.values() for share in point.offset_shares})
    lines += ["| Common mode | " + " | ".join(names) + " | sigma | 3 sigma |",
              "| --- | " + " | ".join("---" for _ in names) + " | --- | --- |"]
    for common_mode in specification.conditions.monte_carlo_common_mode_v:
        point = best.points[(TYPICAL_CORNER, common_mode)]
        shares = {share.name: share.sigma_mv for share in point.offset_shares}
        lines.append(f"| {common_mode:.1f} V | " + " | ".join(f"{shares[name]:.2f} mV" if name in shares else "off"
                                                          for name in names)
                     + f" | {point.offset_sigma_mv:.2f} mV | {3 * point.offset_sigma_mv:.2f} mV |")

    # hysteresis per corner
    lines += ["", "## Hysteresis", "", "| Corner | V_H over the common mode | sigma(V_H) at the Monte Carlo points |",
              "| --- | --- | --- |"]
    for corner in best.references_ua:
        values = [best.points[(corner, cm)].hysteresis.hysteresis_mv for cm in specification.conditions.common_mode_v]
        sigmas = [best.points[(corner, cm)].hysteresis_sigma_mv
                  for cm in specification.conditions.monte_carlo_common_mode_v]
        lines.append(f"| {corner} | {min(values):.1f} to {max(values):.1f} mV | "
                     f"{min(sigmas):.2f} to {max(sigmas):.2f} mV |")
    window = specification.limits["hysteresis"]
    lines += ["", f"Hysteresis centring (log distance from the window's geometric centre): "
                  f"{hysteresis_centring(best, window):.3f}."]

    # bias and supply
    lines += ["", "## Bias and supply", "", "| Corner | Reference | NMOS tail | PMOS tail | Supply |",
              "| --- | --- | --- | --- | --- |"]
    for corner, reference in best.references_ua.items():
        tails = tail_currents_ua(best.sizing, reference)
        lines.append(f"| {corner} | {reference:.3f} uA | {tails.nmos_ua:.2f} uA | {tails.pmos_ua:.2f} uA | "
                     f"{best.supplies_ua[corner]:.2f} uA |")

    # delay
    lines += ["", f"## Delay at {DELAY_CORNER}", "", "| Common mode | Slew | Regeneration | Buffer | Total |",
              "| --- | --- | --- | --- | --- |"]
    for common_mode, delay in best.delays_ns.items():
        lines.append(f"| {common_mode:.1f} V | {delay.slew_ns:.1f} ns | {delay.regeneration_ns:.1f} ns | "
                     f"{delay.buffer_ns:.1f} ns | {delay.total_ns:.1f} ns |")

    # area
    lines += ["", "## Area", "", "| Cell | Area |", "| --- | --- |"]
    lines += [f"| {cell} | {area:.0f} um2 |" for cell, area in best.areas_um2.items()]

    # wide_input planted offset
    lines += ["", "## wide_input", "", "| Device | Common mode | Planted offset | Beyond the spread bound |",
              "| --- | --- | --- | --- |"]
    for device, common_mode, offset, beyond in planted_offsets_mv(kit, best, specification, data=data):
        lines.append(f"| {device} | {common_mode:.1f} V | {offset:.2f} mV | {beyond:+.2f} mV |")

    # rows
    lines += ["", "## Rows", "", "| Row | Worst at | Value | Margin | Asked | Met |", "| --- | --- | --- | --- | --- | --- |"]
    for check in worst_checks(best.checks).values():
        lines.append(f"| {check.row} | {check.where} | {check.value:.3g} | {check.margin:.3f} | {check.required:.3f} | "
                     f"{'yes' if check.met else 'NO'} |")
    return "\n".join(lines) + "\n"
