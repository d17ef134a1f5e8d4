from __future__ import annotations

import math
import os
import re
import shutil
import subprocess
import sys
import time
import tomllib
import zlib
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

from .pelgrom import fit_area_law, interpolate, sigma, solve_pair
from .tables import BodyRow, CapacitanceRow, MismatchRow, OutputRow, PelgromFit, SweepRow, read_table, write_table
from .units import DataError

ROOT = Path(__file__).resolve().parents[1]
PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
NGSPICE_MINUTES = 10


class SimulationError(RuntimeError):
    """ngspice failed or wrote no usable result."""


@dataclass(frozen=True)
class Simulator:
    kit: str
    short: str
    supply_v: float
    devices: dict[str, tuple[str, str]]
    size_suffix: str
    finger_parameter: str
    probe: str
    overlaps: tuple[str, str]
    spiceinit: tuple[str, ...]
    # drain current and drain junction of the operating point, and the sign that makes -dQx/dVy of
    # an off-diagonal term
    current: str
    junction: str
    transcapacitance_sign: float
    # intrinsic gate, gate-drain, drain-gate and drain capacitances
    capacitances: tuple[str, str, str, str] = ("cgg", "cgd", "cdg", "cdd")

    def library(self, process: str, mismatch: bool = False) -> str:
        if self.kit == "ihp-sg13g2":
            return f".lib cornerMOSlv.lib mos_{process}{'_mismatch' if mismatch else ''}"
        return f'.lib "{PDK_ROOT}/sky130A/libs.tech/combined/sky130.lib.spice" {process}{"_mm" if mismatch else ""}'

    def instance(self, name: str, drain: str, gate: str, source: str, bulk: str, device: str,
                 width_um: float, length_um: float) -> str:
        model = self.devices[device][1]
        suffix = self.size_suffix
        return (f"X{name} {drain} {gate} {source} {bulk} {model} w={width_um:g}{suffix} l={length_um:g}{suffix} "
                f"{self.finger_parameter}=1")

    def variable(self, instance: str, device: str, quantity: str) -> str:
        return "@" + self.probe.format(instance=instance.lower(), model=self.devices[device][1]) + f"[{quantity}]"


SIMULATORS = {
    "ihp-sg13g2": Simulator(
        kit="ihp-sg13g2",
        short="sg13g2",
        supply_v=1.2,
        devices={"sg13_lv_nmos": ("n", "sg13_lv_nmos"), "sg13_lv_pmos": ("p", "sg13_lv_pmos")},
        size_suffix="u",
        finger_parameter="ng",
        probe="n.x{instance}.n{model}",
        overlaps=("cgsol", "cgdol"),
        spiceinit=(
            f"setcs sourcepath = ( $sourcepath {PDK_ROOT}/ihp-sg13g2/libs.tech/ngspice/models )",
            f"osdi '{PDK_ROOT}/ihp-sg13g2/libs.tech/ngspice/osdi/psp103.osdi'",
            f"osdi '{PDK_ROOT}/ihp-sg13g2/libs.tech/ngspice/osdi/r3_cmc.osdi'",
        ),
        # PSP gives -dQx/dVy
        current="ids",
        junction="cjd",
        transcapacitance_sign=1.0,
    ),
    "sky130": Simulator(
        kit="sky130",
        short="sky130",
        supply_v=1.8,
        devices={"nfet_01v8": ("n", "sky130_fd_pr__nfet_01v8"), "pfet_01v8": ("p", "sky130_fd_pr__pfet_01v8")},
        size_suffix="",
        finger_parameter="nf",
        probe="m.x{instance}.m{model}",
        overlaps=("cgso", "cgdo"),
        spiceinit=(),
        # BSIM4 gives dQx/dVy
        current="id",
        junction="capbd",
        transcapacitance_sign=-1.0,
    ),
}

SWEEP_STEP_V = 0.01
# the body sweep starts below the source, where a raised source reaches the currents of the sweep
BODY_BELOW_V = 0.3
BODY_SOURCES_V = (0.0, 0.1)
MISMATCH_WIDTHS_UM = (1.0, 2.0, 4.0)
MISMATCH_PAIRS = 100
# strong-inversion bias point of the mismatch solve, where gm/ID falls to this value
STRONG_GM_ID = 5.0
# grid of the output curves
OUTPUT_VGS_STEP_V = 0.025
OUTPUT_VGS_SPAN = 0.65
OUTPUT_FINE_VDS_V = (0.02, 0.3, 0.02)
OUTPUT_COARSE_VDS_V = (0.35, 0.05)
OUTPUT_GMIN_S = 1e-15
OUTPUT_ABSTOL_A = 1e-15
# grid of the capacitance tables, VDS fine near zero and coarse up to the supply
CAPACITANCE_VGS_STEP_V = 0.1
CAPACITANCE_FINE_VDS_V = (0.02, 0.1, 0.04)
CAPACITANCE_COARSE_VDS_V = (0.2, 0.2)


def simulator(kit_name: str) -> Simulator:
    if kit_name not in SIMULATORS:
        raise DataError(f"unknown kit {kit_name!r}; the kits are {', '.join(sorted(SIMULATORS))}")
    return SIMULATORS[kit_name]


def corners(sim: Simulator) -> list[dict]:
    path = ROOT / "signoff" / f"comparator_{sim.short}.limits.toml"
    try:
        limits = tomllib.loads(path.read_text())
        return [{"name": corner["name"], "process": corner["process"], "temp": float(corner["temp"])}
                for corner in limits["corner"]]
    except (OSError, KeyError, TypeError, tomllib.TOMLDecodeError) as error:
        raise DataError(f"{path}: cannot read the corners ({error})") from None


def run_ngspice(deck: str, folder: Path, sim: Simulator, seed: int = 1) -> Path:
    if shutil.which("ngspice") is None:
        raise SimulationError("ngspice is not installed")
    folder.mkdir(parents=True, exist_ok=True)
    init = [*sim.spiceinit, "set num_threads=1", f"set rndseed={seed}"]
    (folder / ".spiceinit").write_text("\n".join(init) + "\n")
    (folder / "deck.sp").write_text(deck)
    environment = dict(os.environ, OMP_NUM_THREADS="1", HOME=str(folder))
    try:
        result = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, env=environment,
                                capture_output=True, text=True, timeout=NGSPICE_MINUTES * 60)
    except subprocess.TimeoutExpired:
        raise SimulationError(f"{folder}: ngspice ran past {NGSPICE_MINUTES} minutes") from None
    (folder / "ngspice.log").write_text(result.stdout + result.stderr)
    errors = [line for line in (result.stdout + result.stderr).splitlines()
              if re.match(r"\s*(error|fatal)", line, re.I) or "fatal" in line.lower() or "aborted" in line]
    if result.returncode != 0 or errors:
        raise SimulationError(f"{folder}: ngspice failed ({errors[0] if errors else f'exit {result.returncode}'})")
    return folder


def read_wrdata(path: Path, columns: int) -> list[list[float]]:
    """Columns of an ngspice wrdata file, the sweep variable first."""
    try:
        lines = path.read_text().split("\n")
    except OSError as error:
        raise SimulationError(f"{path}: no result ({error.strerror})") from None
    data: list[list[float]] = [[] for _ in range(columns + 1)]
    for number, line in enumerate(lines, 1):
        words = line.split()
        if not words:
            continue
        if len(words) != 2 * columns:
            raise SimulationError(f"{path}:{number}: {len(words)} values, expected {2 * columns}")
        values = [float(word) for word in words]
        data[0].append(values[0])
        for column in range(columns):
            data[column + 1].append(values[2 * column + 1])
    if not data[0]:
        raise SimulationError(f"{path}: empty result")
    return data


def _bias(sim: Simulator, device: str) -> tuple[str, float]:
    """Source node line and sign: PMOS devices hang from the supply and sweep downwards."""
    polarity = sim.devices[device][0]
    return ("Vs s 0 0", 1.0) if polarity == "n" else (f"Vs s 0 {sim.supply_v:g}", -1.0)


def sweep_deck(sim: Simulator, device: str, process: str, temp: float, width_um: float, length_um: float) -> str:
    source, sign = _bias(sim, device)
    vds = sign * sim.supply_v / 2
    # the models leave the overlap capacitances out of cgg
    quantities = ["gm", "gds", "cgg", *sim.overlaps, "vth"]
    variables = [sim.variable("1", device, quantity) for quantity in quantities]
    return "\n".join([
        f"* dibso char sweep {device} w={width_um:g} l={length_um:g} {process} {temp:g}",
        sim.library(process),
        f".temp {temp:g}",
        source,
        "Vg g s 0",
        f"Vd d s {vds:g}",
        sim.instance("1", "d", "g", "s", "s", device, width_um, length_um),
        ".control",
        "save i(Vd) " + " ".join(variables),
        f"dc Vg 0 {sign * sim.supply_v:g} {sign * SWEEP_STEP_V:g}",
        "wrdata sweep.txt i(Vd) " + " ".join(variables),
        ".endc",
        ".end",
    ]) + "\n"


def sweep(sim: Simulator, device: str, corner: dict, width_um: float, length_um: float, folder: Path) -> list[SweepRow]:
    deck = sweep_deck(sim, device, corner["process"], corner["temp"], width_um, length_um)
    run_ngspice(deck, folder, sim)
    vgs, current, gm, gds, intrinsic, overlap_source, overlap_drain, vth = read_wrdata(folder / "sweep.txt", 7)
    gm = [abs(value) for value in gm]
    cgg = [abs(a) + abs(b) + abs(c) for a, b, c in zip(intrinsic, overlap_source, overlap_drain)]
    rows = []
    for index in range(1, len(vgs)):
        drain = abs(current[index])
        if drain <= 0 or gm[index] <= 0 or gds[index] <= 0 or cgg[index] == 0:
            continue
        rows.append(SweepRow(
            corner=corner["name"], length_um=length_um, width_um=width_um, vds_v=sim.supply_v / 2,
            vgs_v=round(abs(vgs[index]), 6), current_density_ua_per_um=drain * 1e6 / width_um,
            gm_over_id_per_v=gm[index] / drain, ft_ghz=gm[index] / (2 * math.pi * cgg[index]) / 1e9,
            intrinsic_gain=gm[index] / gds[index], vth_v=abs(vth[index])))
    if len(rows) < len(vgs) // 2:
        raise SimulationError(f"{folder}: fewer than half of the sweep points are usable")
    return rows


def body_deck(sim: Simulator, device: str, process: str, temp: float, width_um: float, length_um: float,
              source_v: float) -> str:
    """The sweep of sweep_deck from below the source, with the source source_v from the body towards the supply."""
    _, sign = _bias(sim, device)
    body = 0.0 if sign > 0 else sim.supply_v
    vds = sign * sim.supply_v / 2
    return "\n".join([
        f"* dibso char body {device} w={width_um:g} l={length_um:g} {process} {temp:g} source {source_v:g}",
        sim.library(process),
        f".temp {temp:g}",
        f"Vb b 0 {body:g}",
        f"Vs s b {sign * source_v:g}",
        "Vg g s 0",
        f"Vd d s {vds:g}",
        sim.instance("1", "d", "g", "s", "b", device, width_um, length_um),
        ".control",
        f"dc Vg {-sign * BODY_BELOW_V:g} {sign * sim.supply_v:g} {sign * SWEEP_STEP_V:g}",
        "wrdata body.txt i(Vd)",
        ".endc",
        ".end",
    ]) + "\n"


def body_sweep(sim: Simulator, device: str, corner: dict, width_um: float, length_um: float, source_v: float,
               folder: Path) -> list[BodyRow]:
    run_ngspice(body_deck(sim, device, corner["process"], corner["temp"], width_um, length_um, source_v), folder, sim)
    _, sign = _bias(sim, device)
    vgs, current = read_wrdata(folder / "body.txt", 1)
    rows = [BodyRow(corner["name"], length_um, width_um, sim.supply_v / 2, source_v, round(sign * gate, 6),
                    abs(drain) * 1e6 / width_um)
            for gate, drain in zip(vgs, current) if abs(drain) > 0]
    if len(rows) < len(vgs) // 2:
        raise SimulationError(f"{folder}: fewer than half of the body sweep points are usable")
    return rows


def _bias_grid(vgs_stop_v: float, vgs_step_v: float, fine_vds_v: tuple[float, float, float],
               coarse_vds_v: tuple[float, float], supply_v: float) -> tuple[list[float], list[float], list[float]]:
    vgs = [round(index * vgs_step_v, 6) for index in range(math.floor(vgs_stop_v / vgs_step_v + 1e-9) + 1)]
    start, stop, step = fine_vds_v
    fine = [round(start + index * step, 6) for index in range(round((stop - start) / step) + 1)]
    start, step = coarse_vds_v
    coarse = [round(start + index * step, 6) for index in range(math.floor((supply_v - start) / step + 1e-9) + 1)]
    return vgs, fine, coarse


def output_grid(supply_v: float) -> tuple[list[float], list[float], list[float]]:
    """VGS points and the fine and coarse VDS points of the output curves, in volts."""
    return _bias_grid(OUTPUT_VGS_SPAN * supply_v, OUTPUT_VGS_STEP_V, OUTPUT_FINE_VDS_V, OUTPUT_COARSE_VDS_V,
                      supply_v)


def output_deck(sim: Simulator, device: str, process: str, temp: float, width_um: float, length_um: float) -> str:
    source, sign = _bias(sim, device)
    vgs, fine, coarse = output_grid(sim.supply_v)
    lines = [
        f"* dibso char output {device} w={width_um:g} l={length_um:g} {process} {temp:g}",
        sim.library(process),
        f".temp {temp:g}",
        # ngspice's default gmin of 1 pS and abstol of 1 pA leave currents of a few pA up to a quarter off
        f".options gmin={OUTPUT_GMIN_S:g} abstol={OUTPUT_ABSTOL_A:g}",
        source,
        "Vg g s 0",
        "Vd d s 0",
        sim.instance("1", "d", "g", "s", "s", device, width_um, length_um),
        ".control",
    ]
    # VDS inner, VGS outer
    for name, points, vds_step in (("fine", fine, OUTPUT_FINE_VDS_V[2]), ("coarse", coarse, OUTPUT_COARSE_VDS_V[1])):
        lines += [
            f"dc Vd {sign * points[0]:g} {sign * points[-1]:g} {sign * vds_step:g} "
            f"Vg 0 {sign * vgs[-1]:g} {sign * OUTPUT_VGS_STEP_V:g}",
            "let vgs = v(g) - v(s)",
            "let vds = v(d) - v(s)",
            f"wrdata {name}.txt vgs vds i(Vd)",
        ]
    return "\n".join([*lines, ".endc", ".end"]) + "\n"


def output_curves(sim: Simulator, device: str, corner: dict, width_um: float, length_um: float,
                  folder: Path) -> list[OutputRow]:
    run_ngspice(output_deck(sim, device, corner["process"], corner["temp"], width_um, length_um), folder, sim)
    vgs_grid, fine, coarse = output_grid(sim.supply_v)
    rows = []
    for name, vds_grid in (("fine", fine), ("coarse", coarse)):
        _, vgs, vds, current = read_wrdata(folder / f"{name}.txt", 3)
        points = [(round(abs(gate), 6), round(abs(drain), 6)) for gate, drain in zip(vgs, vds)]
        if points != [(gate, drain) for gate in vgs_grid for drain in vds_grid]:
            raise SimulationError(f"{folder}: {name}.txt does not hold the grid of {len(vgs_grid)} VGS "
                                  f"by {len(vds_grid)} VDS points")
        rows += [OutputRow(corner["name"], width_um, length_um, gate, drain, abs(value) * 1e6)
                 for (gate, drain), value in zip(points, current)]
    return sorted(rows, key=lambda row: (row.vgs_v, row.vds_v))


def capacitance_grid(supply_v: float) -> tuple[list[float], list[float], list[float]]:
    """VGS points and the fine and coarse VDS points of the capacitance tables, in volts."""
    return _bias_grid(supply_v, CAPACITANCE_VGS_STEP_V, CAPACITANCE_FINE_VDS_V, CAPACITANCE_COARSE_VDS_V, supply_v)


def _capacitance_quantities(sim: Simulator) -> list[str]:
    return [*sim.capacitances, *sim.overlaps, sim.junction, sim.current]


def capacitance_deck(sim: Simulator, device: str, process: str, temp: float, widths_um: tuple[float, ...],
                     length_um: float) -> str:
    """One finger of every width on the same terminals, so that one run gives them all."""
    source, sign = _bias(sim, device)
    vgs, fine, coarse = capacitance_grid(sim.supply_v)
    lines = [
        f"* dibso char capacitance {device} w={','.join(f'{width:g}' for width in widths_um)} "
        f"l={length_um:g} {process} {temp:g}",
        sim.library(process),
        f".temp {temp:g}",
        source,
        "Vg g s 0",
        "Vd d s 0",
        *(sim.instance(str(index), "d", "g", "s", "s", device, width, length_um)
          for index, width in enumerate(widths_um, 1)),
        ".control",
    ]
    variables = [sim.variable(str(index), device, quantity)
                 for index in range(1, len(widths_um) + 1) for quantity in _capacitance_quantities(sim)]
    lines.append("save " + " ".join(variables) + " v(g) v(s) v(d)")
    # VGS inner, VDS outer
    for name, points, vds_step in (("fine", fine, CAPACITANCE_FINE_VDS_V[2]),
                                   ("coarse", coarse, CAPACITANCE_COARSE_VDS_V[1])):
        lines += [
            f"dc Vg 0 {sign * vgs[-1]:g} {sign * CAPACITANCE_VGS_STEP_V:g} "
            f"Vd {sign * points[0]:g} {sign * points[-1]:g} {sign * vds_step:g}",
            "let vgs = v(g) - v(s)",
            "let vds = v(d) - v(s)",
            f"wrdata {name}.txt vgs vds " + " ".join(variables),
        ]
    return "\n".join([*lines, ".endc", ".end"]) + "\n"


def capacitances(sim: Simulator, device: str, corner: dict, widths_um: tuple[float, ...], length_um: float,
                 folder: Path) -> list[CapacitanceRow]:
    run_ngspice(capacitance_deck(sim, device, corner["process"], corner["temp"], widths_um, length_um), folder, sim)
    vgs_grid, fine, coarse = capacitance_grid(sim.supply_v)
    quantities = _capacitance_quantities(sim)
    rows = []
    for name, vds_grid in (("fine", fine), ("coarse", coarse)):
        data = read_wrdata(folder / f"{name}.txt", 2 + len(widths_um) * len(quantities))
        points = [(round(abs(gate), 6), round(abs(drain), 6)) for gate, drain in zip(data[1], data[2])]
        if points != [(gate, drain) for drain in vds_grid for gate in vgs_grid]:
            raise SimulationError(f"{folder}: {name}.txt does not hold the grid of {len(vgs_grid)} VGS "
                                  f"by {len(vds_grid)} VDS points")
        for index, width in enumerate(widths_um):
            columns = data[3 + index * len(quantities):3 + (index + 1) * len(quantities)]
            for point, (gate, gate_drain, drain_gate, drain, overlap_source, overlap_drain, junction, current) in zip(
                    points, zip(*columns)):
                values = [abs(gate) + abs(overlap_source) + abs(overlap_drain),
                          sim.transcapacitance_sign * gate_drain + abs(overlap_drain),
                          sim.transcapacitance_sign * drain_gate + abs(overlap_drain),
                          drain + abs(overlap_drain) + abs(junction), abs(junction)]
                if not all(math.isfinite(value) for value in values) or values[0] <= 0 or values[3] <= 0:
                    raise SimulationError(f"{folder}: no usable capacitance at W = {width:g} um, "
                                          f"VGS = {point[0]:g} V, VDS = {point[1]:g} V")
                rows.append(CapacitanceRow(corner["name"], width, length_um, *point,
                                           *(value * 1e15 for value in values), abs(current) * 1e6))
    return sorted(rows, key=lambda row: (row.width_um, row.vgs_v, row.vds_v))


def mismatch_deck(sim: Simulator, device: str, width_um: float, length_um: float, pairs: int, seed: int) -> str:
    source, sign = _bias(sim, device)
    vds = sign * sim.supply_v / 2
    # ngspice draws agauss while it reads the netlist, before the rndseed of .spiceinit takes hold
    lines = [f"* dibso char mismatch {device} w={width_um:g} l={length_um:g} pairs={pairs}",
             f".options seed={seed}", sim.library("tt", mismatch=True), ".temp 27", source, "Vg g s 0",
             f"Vd d s {vds:g}"]
    ammeters = []
    for pair in range(pairs):
        for side in "ab":
            name = f"{side}{pair}"
            lines.append(f"V{name} d d{name} 0")
            lines.append(sim.instance(name, f"d{name}", "g", "s", "s", device, width_um, length_um))
            ammeters.append(f"i(V{name})")
    lines += [".control", f"dc Vg 0 {sign * sim.supply_v:g} {sign * SWEEP_STEP_V:g}",
              "wrdata mismatch.txt " + " ".join(ammeters), ".endc", ".end"]
    return "\n".join(lines) + "\n"


def _gm_over_id(vgs: list[float], current: list[float]) -> list[float]:
    logs = [math.log(max(value, 1e-30)) for value in current]
    result = []
    for index in range(len(vgs)):
        low, high = max(index - 1, 0), min(index + 1, len(vgs) - 1)
        result.append((logs[high] - logs[low]) / (vgs[high] - vgs[low]))
    return result


def draws(vgs: list[float], currents: list[list[float]]) -> tuple[list, float, float]:
    """Per-pair dVT and dbeta/beta from the swept currents of the devices a0, b0, a1, b1 ..."""
    vgs = [abs(value) for value in vgs]
    currents = [[abs(value) for value in column] for column in currents]
    mean = [math.exp(sum(math.log(max(column[index], 1e-30)) for column in currents) / len(currents))
            for index in range(len(vgs))]
    gm_id = _gm_over_id(vgs, mean)

    # weak point: where gm/ID has fallen to 85% of its peak on the way up
    peak = max(range(len(vgs)), key=lambda index: gm_id[index])
    weak = next((index for index in range(peak, len(vgs)) if gm_id[index] < 0.85 * gm_id[peak]), None)
    strong = next((index for index in range(peak, len(vgs)) if gm_id[index] < STRONG_GM_ID), None)
    if weak is None or strong is None or strong <= weak:
        raise SimulationError("the sweep reaches no separate weak- and strong-inversion points")
    weak_current = math.log(mean[weak])

    result = []
    for pair in range(len(currents) // 2):
        first, second = currents[2 * pair], currents[2 * pair + 1]
        vgs_first = interpolate([math.log(max(value, 1e-30)) for value in first], vgs, weak_current)
        vgs_second = interpolate([math.log(max(value, 1e-30)) for value in second], vgs, weak_current)
        ratio = (first[strong] - second[strong]) / ((first[strong] + second[strong]) / 2)
        result.append(solve_pair(vgs_first - vgs_second, ratio, gm_id[weak], gm_id[strong]))
    return result, gm_id[weak], gm_id[strong]


def mismatch(sim: Simulator, device: str, width_um: float, length_um: float, pairs: int, seed: int,
             folder: Path) -> MismatchRow:
    run_ngspice(mismatch_deck(sim, device, width_um, length_um, pairs, seed), folder, sim, seed)
    data = read_wrdata(folder / "mismatch.txt", 2 * pairs)
    samples, weak, strong = draws(data[0], data[1:])
    sigma_dvt = sigma([draw.dvt_v for draw in samples]) * 1e3
    sigma_dbeta = sigma([draw.dbeta for draw in samples]) * 100
    area = math.sqrt(width_um * length_um)
    return MismatchRow(width_um, length_um, pairs, seed, weak, strong, sigma_dvt, sigma_dbeta,
                       sigma_dvt * area, sigma_dbeta * area, 0.0, 0.0)


def mismatch_seed(device: str, width_um: float, length_um: float) -> int:
    """Seed fixed by device and size alone, so a rerun of one size draws the same samples."""
    return 1 + zlib.crc32(f"{device} {width_um:g} {length_um:g}".encode()) % 1_000_000


def fit(rows: list[MismatchRow]) -> tuple[PelgromFit, list[MismatchRow]]:
    avt, avt_residuals = fit_area_law([(row.width_um, row.length_um, row.sigma_dvt_mv) for row in rows])
    abeta, abeta_residuals = fit_area_law([(row.width_um, row.length_um, row.sigma_dbeta_pct) for row in rows])
    fitted = [MismatchRow(**{**row.__dict__, "avt_residual_pct": avt_residual, "abeta_residual_pct": abeta_residual})
              for row, avt_residual, abeta_residual in zip(rows, avt_residuals, abeta_residuals)]
    worst = max(avt_residuals, key=abs)
    return PelgromFit(avt, abeta, len(rows), worst), fitted


def characterise(kit_name: str, device: str, lengths: list[float], output: Path, work: Path,
                 jobs: int, pairs: int = MISMATCH_PAIRS, widths: tuple[float, ...] = MISMATCH_WIDTHS_UM,
                 sweep_width_um: float = 1.0, command: str = "", mismatch_run: bool = True,
                 curve_widths: tuple[float, ...] = (), body_widths: tuple[float, ...] = (),
                 capacitance_widths: tuple[float, ...] = ()) -> dict[str, Path]:
    """Write the sweep, mismatch and Pelgrom tables, with curve_widths the output curves alone, with
    body_widths the sweeps of single fingers of those widths with the source on the body and raised
    above it alone, or with capacitance_widths the operating-point capacitances of single fingers alone."""
    sim = simulator(kit_name)
    if device not in sim.devices:
        raise DataError(f"unknown device {device!r} on {kit_name}; the devices are {', '.join(sim.devices)}")
    if not lengths:
        raise DataError("no length to characterise")
    corner_list = corners(sim)
    if curve_widths:
        tasks = [("output", corner, length, width, 0.0)
                 for corner in corner_list for width in curve_widths for length in lengths]
    elif body_widths:
        tasks = [("body", corner, length, width, source) for corner in corner_list for width in body_widths
                 for length in lengths for source in BODY_SOURCES_V]
    elif capacitance_widths:
        tasks = [("capacitance", corner, length, capacitance_widths, 0.0)
                 for corner in corner_list for length in lengths]
    else:
        tasks = [("sweep", corner, length, sweep_width_um, 0.0) for corner in corner_list for length in lengths]
        if mismatch_run:
            tasks += [("mismatch", None, length, width, 0.0) for length in lengths for width in widths]

    started = time.monotonic()
    done = 0

    def run(task):
        kind, corner, length, width, source = task
        widths = ",".join(f"{value:g}" for value in width) if kind == "capacitance" else f"{width:g}"
        tag = f"{kind}_{corner['name'] if corner else 'tt'}_w{widths}_l{length:g}"
        if kind == "body":
            tag += f"_s{source:g}"
        folder = work / kit_name / device / tag
        if folder.exists():
            shutil.rmtree(folder)
        begin = time.monotonic()
        if kind == "sweep":
            result = sweep(sim, device, corner, width, length, folder)
        elif kind == "output":
            result = output_curves(sim, device, corner, width, length, folder)
        elif kind == "body":
            result = body_sweep(sim, device, corner, width, length, source, folder)
        elif kind == "capacitance":
            result = capacitances(sim, device, corner, width, length, folder)
        else:
            result = mismatch(sim, device, width, length, pairs, seed=mismatch_seed(device, width, length), folder=folder)
        return task, tag, result, time.monotonic() - begin

    sweeps, mismatches, curves, bodies, charges = [], [], [], [], []
    spent = {"sweep": 0.0, "mismatch": 0.0, "output": 0.0, "body": 0.0, "capacitance": 0.0}
    with ThreadPoolExecutor(max_workers=max(1, jobs)) as pool:
        for task, tag, result, seconds in pool.map(run, tasks):
            done += 1
            spent[task[0]] += seconds
            print(f"[{done}/{len(tasks)}] {tag} in {seconds:.1f} s", file=sys.stderr)
            if task[0] == "sweep":
                sweeps.extend(result)
            elif task[0] == "output":
                curves.extend(result)
            elif task[0] == "body":
                bodies.extend(result)
            elif task[0] == "capacitance":
                charges.extend(result)
            else:
                mismatches.append(result)

    written = {}
    folder = output / sim.short
    if curve_widths:
        written["output"] = folder / f"{device}_output.tsv"
        write_table(written["output"], command, curves)
    elif body_widths:
        written["body"] = folder / f"{device}_body.tsv"
        write_table(written["body"], command, bodies)
    elif capacitance_widths:
        written["capacitance"] = folder / f"{device}_capacitance.tsv"
        write_table(written["capacitance"], command, charges)
    else:
        written["sweep"] = folder / f"{device}_sweep.tsv"
        write_table(written["sweep"], command, sweeps)
    if mismatch_run and not curve_widths and not body_widths and not capacitance_widths:
        pelgrom, fitted = fit(mismatches)
        written["mismatch"] = folder / f"{device}_mismatch.tsv"
        written["pelgrom"] = folder / f"{device}_pelgrom.tsv"
        write_table(written["mismatch"], command, fitted)
        write_table(written["pelgrom"], command, [pelgrom])
    for name, path in written.items():
        print(f"wrote {path}")
    if body_widths:
        print(f"body sweeps {spent['body']:.1f} s of ngspice, {time.monotonic() - started:.1f} s in all on {jobs} jobs")
    elif curve_widths:
        print(f"output curves {spent['output']:.1f} s of ngspice, {time.monotonic() - started:.1f} s in all on {jobs} jobs")
    elif capacitance_widths:
        print(f"capacitances {spent['capacitance']:.1f} s of ngspice, {time.monotonic() - started:.1f} s in all "
              f"on {jobs} jobs")
    else:
        print(f"sweeps {spent['sweep']:.1f} s, mismatch {spent['mismatch']:.1f} s of ngspice, "
              f"{time.monotonic() - started:.1f} s in all on {jobs} jobs")
    return written


# the tables print six significant digits
HOLD_TOLERANCE = 1e-4
# row type, keys and ignored columns
HELD_TABLES = {
    "sweep": (SweepRow, ("corner", "length_um", "vgs_v"), ()),
    "mismatch": (MismatchRow, ("width_um", "length_um"), ("avt_residual_pct", "abeta_residual_pct")),
    "output": (OutputRow, ("corner", "width_um", "length_um", "vgs_v", "vds_v"), ()),
    "body": (BodyRow, ("corner", "width_um", "length_um", "source_v", "vgs_v"), ()),
    "capacitance": (CapacitanceRow, ("corner", "width_um", "length_um", "vgs_v", "vds_v"), ()),
}


def compare_rows(committed: list, fresh: list, keys: tuple[str, ...], ignored: tuple[str, ...] = ()) -> list[str]:
    """Differences of the fresh rows from the committed rows with the same keys."""
    index = {tuple(getattr(row, key) for key in keys): row for row in committed}
    differences = []
    for row in fresh:
        key = tuple(getattr(row, name) for name in keys)
        if key not in index:
            differences.append(f"{dict(zip(keys, key))}: no committed row")
            continue
        old = index[key]
        for name, value in row.__dict__.items():
            if name in keys or name in ignored:
                continue
            before = getattr(old, name)
            if isinstance(value, float):
                scale = max(abs(value), abs(before), 1e-30)
                if abs(value - before) > HOLD_TOLERANCE * scale:
                    differences.append(f"{dict(zip(keys, key))}: {name} {value:.6g}, committed {before:.6g}")
            elif value != before:
                differences.append(f"{dict(zip(keys, key))}: {name} {value}, committed {before}")
    return differences


def hold_to_committed(written: dict[str, Path], committed: Path) -> list[str]:
    """Compare freshly written tables with the committed ones of the same names."""
    differences = []
    for kind, path in written.items():
        if kind == "pelgrom":
            continue
        row_type, keys, ignored = HELD_TABLES[kind]
        _, old = read_table(committed / path.parent.name / path.name, row_type)
        _, new = read_table(path, row_type)
        found = compare_rows(old, new, keys, ignored)
        print(f"{path.name}: {len(new)} rows held to the committed table, {len(found)} differ")
        differences += [f"{path.name}: {line}" for line in found]
    return differences
