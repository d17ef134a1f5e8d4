from __future__ import annotations

import json
import math
from dataclasses import dataclass, field, fields
from pathlib import Path


class DataError(ValueError):
    """A data file is missing, garbled or holds a value out of range."""


@dataclass(frozen=True)
class DeviceSize:
    width_um: float
    length_um: float
    fingers: int

    @property
    def total_width_um(self) -> float:
        return self.width_um * self.fingers

    @property
    def gate_area_um2(self) -> float:
        return self.total_width_um * self.length_um


@dataclass(frozen=True)
class Device:
    name: str
    polarity: str
    drain: str
    gate: str
    source: str
    bulk: str
    size: DeviceSize


@dataclass(frozen=True)
class CellSizing:
    name: str
    devices: dict[str, DeviceSize]


@dataclass(frozen=True)
class Sizing:
    kit: str
    basis: str
    cells: dict[str, CellSizing]
    source: str = field(default="sizing", compare=False)


def _number(value, where: str, positive: bool = True) -> float:
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise DataError(f"{where}: expected a number, found {value!r}")
    if positive and value <= 0:
        raise DataError(f"{where}: must be above zero, found {value!r}")
    return float(value)


def _count(value, where: str) -> int:
    if isinstance(value, bool) or not isinstance(value, int) or value < 1:
        raise DataError(f"{where}: expected a whole number of at least 1, found {value!r}")
    return value


def _text(value, where: str) -> str:
    if not isinstance(value, str) or not value.strip():
        raise DataError(f"{where}: expected text, found {value!r}")
    return value


def _object(value, where: str, keys: set[str] | None = None) -> dict:
    if not isinstance(value, dict):
        raise DataError(f"{where}: expected a table, found {type(value).__name__}")
    if keys is not None:
        missing = sorted(keys - value.keys())
        unknown = sorted(value.keys() - keys)
        if missing:
            raise DataError(f"{where}.{missing[0]}: missing field")
        if unknown:
            raise DataError(f"{where}.{unknown[0]}: unknown field")
    return value


def device_size_from(value, where: str) -> DeviceSize:
    names = {field.name for field in fields(DeviceSize)}
    table = _object(value, where, names)
    return DeviceSize(
        width_um=_number(table["width_um"], f"{where}.width_um"),
        length_um=_number(table["length_um"], f"{where}.length_um"),
        fingers=_count(table["fingers"], f"{where}.fingers"),
    )


def sizing_from(value, where: str) -> Sizing:
    table = _object(value, where, {"kit", "basis", "cells"})
    cells = {}
    for cell_name, devices in _object(table["cells"], f"{where}: cells").items():
        cell_where = f"{where}: cells.{cell_name}"
        sizes = {name: device_size_from(size, f"{cell_where}.{name}")
                 for name, size in _object(devices, cell_where).items()}
        cells[cell_name] = CellSizing(cell_name, sizes)
    return Sizing(
        kit=_text(table["kit"], f"{where}: kit"),
        basis=_text(table["basis"], f"{where}: basis"),
        cells=cells,
        source=where,
    )


def read_sizing(path: str | Path) -> Sizing:
    path = Path(path)
    try:
        text = path.read_text(encoding="utf-8")
    except OSError as error:
        raise DataError(f"{path}: cannot read sizing ({error.strerror})") from error
    except UnicodeDecodeError as error:
        raise DataError(f"{path}: not UTF-8 text (byte {error.start})") from error
    try:
        value = json.loads(text)
    except json.JSONDecodeError as error:
        raise DataError(f"{path}: not JSON (line {error.lineno}: {error.msg})") from error
    return sizing_from(value, str(path))


def sizing_to_json(sizing: Sizing) -> str:
    cells = {
        cell.name: {
            name: {"width_um": size.width_um, "length_um": size.length_um, "fingers": size.fingers}
            for name, size in cell.devices.items()
        }
        for cell in sizing.cells.values()
    }
    return json.dumps({"kit": sizing.kit, "basis": sizing.basis, "cells": cells}, indent=2) + "\n"
