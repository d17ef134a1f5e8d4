from __future__ import annotations

import math
from dataclasses import dataclass
from functools import lru_cache
from pathlib import Path

from .curves import CURRENT_FLOOR_UA, _bracket
from .tables import ROOT, CapacitanceRow, kit_folder, read_table
from .units import DataError, DeviceSize

TERMS = ("gate_ff", "gate_drain_ff", "drain_gate_ff", "drain_ff", "junction_ff")


@dataclass(frozen=True)
class DeviceCapacitance:
    """Operating-point capacitances of a device of one or more fingers, overlaps included."""
    gate_ff: float
    gate_drain_ff: float
    drain_gate_ff: float
    drain_ff: float
    junction_ff: float

    @property
    def diode_ff(self) -> float:
        """Gate and drain tied, charged against source and body."""
        return self.gate_ff + self.drain_ff - self.gate_drain_ff - self.drain_gate_ff

    @property
    def gate_opposed_ff(self) -> float:
        """Gate, with the drain swinging by as much the other way."""
        return self.gate_ff + self.gate_drain_ff

    @property
    def drain_opposed_ff(self) -> float:
        """Drain, with the gate swinging by as much the other way."""
        return self.drain_ff + self.drain_gate_ff


@dataclass(frozen=True)
class _Grid:
    vgs_v: tuple[float, ...]
    vds_v: tuple[float, ...]
    values: dict[tuple[float, float], tuple[float, ...]]


@lru_cache(maxsize=None)
def _grids(path: Path) -> dict[tuple[str, float, float], _Grid]:
    _, rows = read_table(path, CapacitanceRow)
    points: dict[tuple[str, float, float], dict[tuple[float, float], tuple[float, ...]]] = {}
    for number, row in enumerate(rows, 3):
        grid = points.setdefault((row.corner, round(row.width_um, 6), round(row.length_um, 6)), {})
        if (row.vgs_v, row.vds_v) in grid:
            raise DataError(f"{path}:{number}: a second row at {row.corner}, W = {row.width_um:g} um, "
                            f"L = {row.length_um:g} um, VGS = {row.vgs_v:g} V, VDS = {row.vds_v:g} V")
        values = (*(getattr(row, name) for name in TERMS), math.log(max(row.current_ua, CURRENT_FLOOR_UA)))
        if row.gate_ff <= 0 or row.drain_ff <= 0 or row.junction_ff < 0:
            raise DataError(f"{path}:{number}: a gate or drain capacitance not above zero")
        if row.current_ua < 0:
            raise DataError(f"{path}:{number}: a drain current below zero")
        grid[(row.vgs_v, row.vds_v)] = values
    grids = {}
    for (corner, width, length), grid in points.items():
        vgs = tuple(sorted({gate for gate, _ in grid}))
        vds = tuple(sorted({drain for _, drain in grid}))
        if len(vgs) < 2 or len(vds) < 2 or len(grid) != len(vgs) * len(vds):
            raise DataError(f"{path}: the rows at {corner}, W = {width:g} um, L = {length:g} um "
                            f"do not fill a grid of VGS by VDS")
        grids[(corner, width, length)] = _Grid(vgs, vds, grid)
    return grids


class CapacitanceTable:
    """Capacitances and drain currents of single fingers on a VGS by VDS grid at every corner, from
    dibso char --capacitance."""

    def __init__(self, kit_name: str, device: str, data: Path = ROOT / "data"):
        self.device = device
        self.path = kit_folder(data, kit_name) / f"{device}_capacitance.tsv"
        self.grids = _grids(self.path)

    def _grid(self, corner: str, size: DeviceSize) -> _Grid:
        key = (corner, round(size.width_um, 6), round(size.length_um, 6))
        if key not in self.grids:
            sizes = sorted({(width, length) for _, width, length in self.grids})
            raise DataError(f"{self.path}: no capacitances at {corner}, W = {size.width_um:g} um, "
                            f"L = {size.length_um:g} um (sizes {', '.join(f'{w:g} x {l:g} um' for w, l in sizes)})")
        return self.grids[key]

    def _interpolated(self, corner: str, size: DeviceSize, vgs_v: float, vds_v: float) -> list[float]:
        grid = self._grid(corner, size)
        gate, drain = _bracket(grid.vgs_v, vgs_v), _bracket(grid.vds_v, vds_v)
        if gate is None or drain is None:
            raise DataError(f"{self.path}: VGS = {vgs_v:.3f} V, VDS = {vds_v:.3f} V lies outside the grid at "
                            f"{corner}, W = {size.width_um:g} um, L = {size.length_um:g} um "
                            f"({grid.vgs_v[0]:g} to {grid.vgs_v[-1]:g} V by {grid.vds_v[0]:g} to "
                            f"{grid.vds_v[-1]:g} V)")
        (row, across), (column, up) = gate, drain
        corners = [(grid.vgs_v[row + a], grid.vds_v[column + b], (1 - across if a == 0 else across)
                    * (1 - up if b == 0 else up)) for a in (0, 1) for b in (0, 1)]
        return [sum(weight * grid.values[(x, y)][index] for x, y, weight in corners)
                for index in range(len(TERMS) + 1)]

    def at(self, corner: str, size: DeviceSize, vgs_v: float, vds_v: float) -> DeviceCapacitance:
        """Capacitances of every finger at the gate and drain voltage magnitudes, interpolated on the grid."""
        totals = self._interpolated(corner, size, vgs_v, vds_v)[:len(TERMS)]
        return DeviceCapacitance(*(value * size.fingers for value in totals))

    def current_ua(self, corner: str, size: DeviceSize, vgs_v: float, vds_v: float) -> float:
        """Drain current of every finger, interpolated in its logarithm.

        A finger of its own width is read, because narrow sky130A fingers carry far more than their
        share of a 1 um finger (0.42 x 4 um pfet_01v8 about as much as 1 x 4 um at ss_cold).
        """
        return math.exp(self._interpolated(corner, size, vgs_v, vds_v)[-1]) * size.fingers

    def gate_voltage_v(self, corner: str, size: DeviceSize, current_ua: float, vds_v: float) -> float:
        """VGS at which every finger together carries a drain current, by bisection on the grid."""
        grid = self._grid(corner, size)
        below, above = grid.vgs_v[0], grid.vgs_v[-1]
        if not self.current_ua(corner, size, below, vds_v) < current_ua < self.current_ua(corner, size, above, vds_v):
            raise DataError(f"{self.path}: {current_ua:.3g} uA lies outside the currents at {corner}, "
                            f"W = {size.width_um:g} um, L = {size.length_um:g} um, VDS = {vds_v:.3f} V")
        for _ in range(50):
            middle = (below + above) / 2
            if self.current_ua(corner, size, middle, vds_v) < current_ua:
                below = middle
            else:
                above = middle
        return (below + above) / 2
