from __future__ import annotations

import math
import tomllib
from dataclasses import dataclass
from pathlib import Path

from .units import DataError


@dataclass(frozen=True)
class Bound:
    minimum: float | None
    maximum: float | None

    def margin(self, value: float) -> float:
        """Distance to the nearer bound, negative outside, as a fraction of the window or bound."""
        scale = (self.maximum - self.minimum if self.minimum is not None and self.maximum is not None
                 else abs(self.maximum if self.maximum is not None else self.minimum) or 1.0)
        distances = []
        if self.minimum is not None:
            distances.append(value - self.minimum)
        if self.maximum is not None:
            distances.append(self.maximum - value)
        return min(distances) / scale

    def holds(self, value: float, margin: float = 0.0) -> bool:
        return self.margin(value) >= margin


@dataclass(frozen=True)
class Conditions:
    common_mode_v: tuple[float, ...]
    monte_carlo_common_mode_v: tuple[float, ...]
    load_ff: float
    overdrive_mv: float
    samples: int
    # trip sweep half width
    sweep_mv: float


@dataclass(frozen=True)
class Targets:
    margin: float
    hysteresis_sigma_count: float
    hysteresis_extreme_corners: tuple[str, ...]
    reference_current_ua: Bound
    saturation_margin_v: float
    evaluations: int


@dataclass(frozen=True)
class Specification:
    limits: dict[str, Bound]
    conditions: Conditions
    targets: Targets


def _table(value, where: str, keys: set[str] | None = None) -> dict:
    if not isinstance(value, dict):
        raise DataError(f"{where}: expected a table")
    if keys is not None:
        for key in sorted(keys - value.keys()):
            raise DataError(f"{where}.{key}: missing field")
        for key in sorted(value.keys() - keys):
            raise DataError(f"{where}.{key}: unknown field")
    return value


def _number(value, where: str) -> float:
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise DataError(f"{where}: expected a number, found {value!r}")
    return float(value)


def _numbers(value, where: str) -> tuple[float, ...]:
    if not isinstance(value, list) or not value:
        raise DataError(f"{where}: expected a list of numbers")
    return tuple(_number(item, f"{where}[{index}]") for index, item in enumerate(value))


def _bound(value, where: str) -> Bound:
    table = _table(value, where)
    for key in sorted(table.keys() - {"min", "max"}):
        raise DataError(f"{where}.{key}: unknown field")
    if not table:
        raise DataError(f"{where}: needs min or max")
    minimum = _number(table["min"], f"{where}.min") if "min" in table else None
    maximum = _number(table["max"], f"{where}.max") if "max" in table else None
    if minimum is not None and maximum is not None and minimum >= maximum:
        raise DataError(f"{where}: min {minimum} is not below max {maximum}")
    return Bound(minimum, maximum)


def read_specification(path: str | Path) -> Specification:
    path = Path(path)
    try:
        document = tomllib.loads(path.read_text(encoding="utf-8"))
    except (OSError, UnicodeDecodeError) as error:
        raise DataError(f"{path}: cannot read the specification ({error})") from None
    except tomllib.TOMLDecodeError as error:
        raise DataError(f"{path}: not TOML ({error})") from None
    where = str(path)
    document = _table(document, where, {"limits", "conditions", "targets"})
    limits = {name: _bound(value, f"{where}: limits.{name}") for name, value in _table(document["limits"], f"{where}: limits").items()}
    conditions = _table(document["conditions"], f"{where}: conditions",
                        {"common_mode_v", "monte_carlo_common_mode_v", "load_ff", "overdrive_mv", "samples", "sweep_mv"})
    targets = _table(document["targets"], f"{where}: targets",
                     {"margin", "hysteresis_sigma_count", "hysteresis_extreme_corners", "reference_current_ua",
                      "saturation_margin_v", "evaluations"})
    samples, evaluations = conditions["samples"], targets["evaluations"]
    for name, value in (("conditions.samples", samples), ("targets.evaluations", evaluations)):
        if isinstance(value, bool) or not isinstance(value, int) or value < 1:
            raise DataError(f"{where}: {name}: expected a whole number of at least 1, found {value!r}")
    corners = targets["hysteresis_extreme_corners"]
    if not isinstance(corners, list) or not all(isinstance(corner, str) for corner in corners):
        raise DataError(f"{where}: targets.hysteresis_extreme_corners: expected a list of corner names")
    return Specification(
        limits=limits,
        conditions=Conditions(
            common_mode_v=_numbers(conditions["common_mode_v"], f"{where}: conditions.common_mode_v"),
            monte_carlo_common_mode_v=_numbers(conditions["monte_carlo_common_mode_v"],
                                               f"{where}: conditions.monte_carlo_common_mode_v"),
            load_ff=_number(conditions["load_ff"], f"{where}: conditions.load_ff"),
            overdrive_mv=_number(conditions["overdrive_mv"], f"{where}: conditions.overdrive_mv"),
            samples=samples,
            sweep_mv=_number(conditions["sweep_mv"], f"{where}: conditions.sweep_mv"),
        ),
        targets=Targets(
            margin=_number(targets["margin"], f"{where}: targets.margin"),
            hysteresis_sigma_count=_number(targets["hysteresis_sigma_count"], f"{where}: targets.hysteresis_sigma_count"),
            hysteresis_extreme_corners=tuple(corners),
            reference_current_ua=_bound(targets["reference_current_ua"], f"{where}: targets.reference_current_ua"),
            saturation_margin_v=_number(targets["saturation_margin_v"], f"{where}: targets.saturation_margin_v"),
            evaluations=evaluations,
        ),
    )
