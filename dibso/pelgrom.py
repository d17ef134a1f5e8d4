from __future__ import annotations

import math
from dataclasses import dataclass


@dataclass(frozen=True)
class PairDraw:
    dvt_v: float
    dbeta: float


def solve_pair(dvgs_weak_v: float, current_ratio_strong: float,
               gm_id_weak: float, gm_id_strong: float) -> PairDraw:
    """dVT and dbeta/beta of one pair from its two bias points.

    Weak inversion at a fixed current gives dVGS = dVT - dbeta / (gm/ID)_weak.
    Strong inversion at a fixed VGS gives dI/I = dbeta - (gm/ID)_strong dVT.
    """
    if not gm_id_weak > gm_id_strong > 0:
        raise ValueError(f"the weak-inversion gm/ID ({gm_id_weak:.3g} /V) must exceed "
                         f"the strong-inversion gm/ID ({gm_id_strong:.3g} /V)")
    dbeta = (current_ratio_strong + gm_id_strong * dvgs_weak_v) / (1 - gm_id_strong / gm_id_weak)
    return PairDraw(dvgs_weak_v + dbeta / gm_id_weak, dbeta)


def sigma(values: list[float]) -> float:
    """Sample standard deviation about the sample mean."""
    if len(values) < 2:
        raise ValueError("a standard deviation needs at least two samples")
    mean = sum(values) / len(values)
    return math.sqrt(sum((value - mean) ** 2 for value in values) / (len(values) - 1))


def fit_area_law(points: list[tuple[float, float, float]]) -> tuple[float, list[float]]:
    """A of sigma = A / sqrt(W L), with the residual at each size in percent.

    Each point is (width_um, length_um, sigma). The relative residuals are minimised,
    so the small devices with their large sigma do not outweigh the rest.
    """
    if not points:
        raise ValueError("no sizes to fit")
    if any(value <= 0 for _, _, value in points):
        raise ValueError("every sigma must be above zero")
    xs = [1 / math.sqrt(width * length) for width, length, _ in points]
    ys = [value for _, _, value in points]
    coefficient = sum(x / y for x, y in zip(xs, ys)) / sum((x / y) ** 2 for x, y in zip(xs, ys))
    residuals = [100 * (y - coefficient * x) / (coefficient * x) if coefficient else math.inf
                 for x, y in zip(xs, ys)]
    return coefficient, residuals


def interpolate(xs: list[float], ys: list[float], x: float) -> float:
    """Linear interpolation in a table whose xs rise monotonically."""
    if not xs[0] <= x <= xs[-1]:
        raise ValueError(f"{x:.6g} lies outside {xs[0]:.6g} to {xs[-1]:.6g}")
    for index in range(1, len(xs)):
        if x <= xs[index]:
            span = xs[index] - xs[index - 1]
            fraction = (x - xs[index - 1]) / span if span else 0.0
            return ys[index - 1] + fraction * (ys[index] - ys[index - 1])
    return ys[-1]
