from __future__ import annotations

import bisect
import math
from dataclasses import dataclass
from functools import lru_cache
from pathlib import Path

from .tables import ROOT, OutputRow, kit_folder, read_table
from .units import DataError

# The drain current at VGS = 0 can be tabulated as zero, so the logarithm takes at least this
# current, and the interpolation returns it where the table holds less.
CURRENT_FLOOR_UA = 1e-12
# tolerance on a tabulated value
SNAP = 1e-9


@dataclass(frozen=True)
class Grid:
    """Log drain current of one finger on the VGS by VDS grid of one corner and size."""
    vgs_v: tuple[float, ...]
    vds_v: tuple[float, ...]
    log_current: tuple[tuple[float, ...], ...]


def _size_key(corner: str, width_um: float, length_um: float) -> tuple[str, float, float]:
    return corner, round(width_um, 6), round(length_um, 6)


@lru_cache(maxsize=None)
def _grids(path: Path) -> dict[tuple[str, float, float], Grid]:
    _, rows = read_table(path, OutputRow)
    points: dict[tuple[str, float, float], dict[tuple[float, float], float]] = {}
    for number, row in enumerate(rows, 3):
        curve = points.setdefault(_size_key(row.corner, row.width_um, row.length_um), {})
        if (row.vgs_v, row.vds_v) in curve:
            raise DataError(f"{path}:{number}: a second row at {row.corner}, W = {row.width_um:g} um, "
                            f"L = {row.length_um:g} um, VGS = {row.vgs_v:g} V, VDS = {row.vds_v:g} V")
        curve[(row.vgs_v, row.vds_v)] = row.current_ua

    grids = {}
    for (corner, width, length), curve in points.items():
        vgs = sorted({gate for gate, _ in curve})
        vds = sorted({drain for _, drain in curve})
        if len(vgs) < 2 or len(vds) < 2 or len(curve) != len(vgs) * len(vds):
            raise DataError(f"{path}: the rows at {corner}, W = {width:g} um, L = {length:g} um "
                            f"do not fill a grid of VGS by VDS")
        logs = tuple(tuple(math.log(max(curve[(gate, drain)], CURRENT_FLOOR_UA)) for drain in vds) for gate in vgs)
        grids[(corner, width, length)] = Grid(tuple(vgs), tuple(vds), logs)
    return grids


def _bracket(points: tuple[float, ...], value: float) -> tuple[int, float] | None:
    """Lower grid index and fraction towards the next point, or None outside the grid."""
    if not points[0] - SNAP <= value <= points[-1] + SNAP:
        return None
    index = min(max(bisect.bisect_right(points, value) - 1, 0), len(points) - 2)
    fraction = (value - points[index]) / (points[index + 1] - points[index])
    return index, min(max(fraction, 0.0), 1.0)


class OutputCurves:
    """Drain current of one finger against VGS and VDS, from the output curves of dibso char."""

    def __init__(self, kit: str, device: str, data: Path = ROOT / "data"):
        self.device = device
        self.path = kit_folder(data, kit) / f"{device}_output.tsv"
        self.grids = _grids(self.path)

    def sizes(self) -> list[tuple[float, float]]:
        return sorted({(width, length) for _, width, length in self.grids})

    def _grid(self, corner: str, width_um: float, length_um: float) -> Grid:
        grid = self.grids.get(_size_key(corner, width_um, length_um))
        if grid is None:
            corners = sorted({corner for corner, _, _ in self.grids})
            sizes = ", ".join(f"{width:g} x {length:g} um" for width, length in self.sizes())
            raise DataError(f"{self.device}: no output curves at {corner}, W = {width_um:g} um, L = {length_um:g} um "
                            f"(tabulated corners {', '.join(corners)}, sizes {sizes})")
        return grid

    def vgs_range(self, corner: str, width_um: float, length_um: float) -> tuple[float, float]:
        grid = self._grid(corner, width_um, length_um)
        return grid.vgs_v[0], grid.vgs_v[-1]

    def vds_range(self, corner: str, width_um: float, length_um: float) -> tuple[float, float]:
        grid = self._grid(corner, width_um, length_um)
        return grid.vds_v[0], grid.vds_v[-1]

    def current_ua(self, corner: str, width_um: float, length_um: float, vgs_v: float, vds_v: float) -> float:
        """Drain current of one finger, interpolated bilinearly in log current, never extrapolated."""
        grid = self._grid(corner, width_um, length_um)
        where = f"at {corner}, W = {width_um:g} um, L = {length_um:g} um"
        gate = _bracket(grid.vgs_v, vgs_v)
        if gate is None:
            raise DataError(f"{self.device}: VGS = {vgs_v:g} V lies outside the output curves {where} "
                            f"({grid.vgs_v[0]:g} to {grid.vgs_v[-1]:g} V)")
        drain = _bracket(grid.vds_v, vds_v)
        if drain is None:
            raise DataError(f"{self.device}: VDS = {vds_v:g} V lies outside the output curves {where} "
                            f"({grid.vds_v[0]:g} to {grid.vds_v[-1]:g} V)")

        row, across = gate
        column, up = drain
        logs = grid.log_current
        low = logs[row][column] + up * (logs[row][column + 1] - logs[row][column])
        high = logs[row + 1][column] + up * (logs[row + 1][column + 1] - logs[row + 1][column])
        return math.exp(low + across * (high - low))
