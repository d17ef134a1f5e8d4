from __future__ import annotations

from dataclasses import dataclass
from functools import lru_cache
from pathlib import Path

from .curves import _bracket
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
        values = tuple(getattr(row, name) for name in TERMS)
        if row.gate_ff <= 0 or row.drain_ff <= 0 or row.junction_ff < 0:
            raise DataError(f"{path}:{number}: a gate or drain capacitance not above zero")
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
    """Capacitances of single fingers on a VGS by VDS grid at every corner, from dibso char --capacitance."""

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

    def at(self, corner: str, size: DeviceSize, vgs_v: float, vds_v: float) -> DeviceCapacitance:
        """Capacitances of every finger at the gate and drain voltage magnitudes, interpolated on the grid."""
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
        totals = [sum(weight * grid.values[(x, y)][index] for x, y, weight in corners)
                  for index in range(len(TERMS))]
        return DeviceCapacitance(*(value * size.fingers for value in totals))

