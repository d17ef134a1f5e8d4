from __future__ import annotations

import math
import typing
from dataclasses import dataclass, fields
from pathlib import Path

from .units import DataError

ROOT = Path(__file__).resolve().parents[1]
# data folder of each kit
SHORT_NAMES = {"ihp-sg13g2": "sg13g2", "sky130": "sky130"}


def kit_folder(data: Path, kit: str) -> Path:
    """Folder of one kit's tables under a data folder."""
    if kit not in SHORT_NAMES:
        raise DataError(f"unknown kit {kit!r}; the kits are {', '.join(sorted(SHORT_NAMES))}")
    return Path(data) / SHORT_NAMES[kit]


@dataclass(frozen=True)
class SweepRow:
    corner: str
    length_um: float
    width_um: float
    vds_v: float
    vgs_v: float
    current_density_ua_per_um: float
    gm_over_id_per_v: float
    ft_ghz: float
    intrinsic_gain: float
    vth_v: float


@dataclass(frozen=True)
class MismatchRow:
    width_um: float
    length_um: float
    pairs: int
    seed: int
    weak_gm_over_id_per_v: float
    strong_gm_over_id_per_v: float
    sigma_dvt_mv: float
    sigma_dbeta_pct: float
    avt_mv_um: float
    abeta_pct_um: float
    avt_residual_pct: float
    abeta_residual_pct: float


@dataclass(frozen=True)
class OutputRow:
    corner: str
    width_um: float
    length_um: float
    vgs_v: float
    vds_v: float
    current_ua: float


@dataclass(frozen=True)
class BodyRow:
    """One point of a sweep with the source raised above the body by source_v."""
    corner: str
    length_um: float
    width_um: float
    vds_v: float
    source_v: float
    vgs_v: float
    current_density_ua_per_um: float


@dataclass(frozen=True)
class CapacitanceRow:
    """Operating-point capacitances of one finger, overlaps included, each in fF, and its drain current.

    The gate-drain and drain-gate terms are -dQg/dVd and -dQd/dVg, which differ in saturation, and
    the drain term holds the drain junction, which is also given alone.
    """
    corner: str
    width_um: float
    length_um: float
    vgs_v: float
    vds_v: float
    gate_ff: float
    gate_drain_ff: float
    drain_gate_ff: float
    drain_ff: float
    junction_ff: float
    current_ua: float


@dataclass(frozen=True)
class PelgromFit:
    avt_mv_um: float
    abeta_pct_um: float
    sizes: int
    worst_avt_residual_pct: float


def _parse(text: str, kind, where: str):
    if kind is str:
        if not text:
            raise DataError(f"{where}: empty")
        return text
    try:
        value = int(text) if kind is int else float(text)
    except ValueError:
        raise DataError(f"{where}: expected {kind.__name__}, found {text!r}") from None
    if kind is float and not math.isfinite(value):
        raise DataError(f"{where}: not a finite number ({text})")
    return value


def write_table(path: Path, command: str, rows: typing.Sequence) -> None:
    if not rows:
        raise DataError(f"{path}: no rows to write")
    names = [field.name for field in fields(rows[0])]
    lines = [f"# {command}", "\t".join(names)]
    for row in rows:
        values = [getattr(row, name) for name in names]
        lines.append("\t".join(f"{value:.6g}" if isinstance(value, float) else str(value) for value in values))
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join(lines) + "\n")


def read_table(path: Path, row_type) -> tuple[str, list]:
    """Command line and rows of a table written by write_table."""
    try:
        lines = Path(path).read_text(encoding="utf-8").splitlines()
    except (OSError, UnicodeDecodeError) as error:
        raise DataError(f"{path}: cannot read table ({error})") from None
    if len(lines) < 3 or not lines[0].startswith("# "):
        raise DataError(f"{path}: expected a command line, a header and rows")
    hints = typing.get_type_hints(row_type)
    names = [field.name for field in fields(row_type)]
    header = lines[1].split("\t")
    if header != names:
        missing = [name for name in names if name not in header]
        raise DataError(f"{path}: header {'lacks ' + missing[0] if missing else 'has other columns'}")
    rows = []
    for number, line in enumerate(lines[2:], 3):
        values = line.split("\t")
        if len(values) != len(names):
            raise DataError(f"{path}:{number}: {len(values)} fields, expected {len(names)}")
        rows.append(row_type(**{name: _parse(value, hints[name], f"{path}:{number}: {name}")
                                for name, value in zip(names, values)}))
    return lines[0][2:], rows
