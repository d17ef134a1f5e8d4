import argparse
import os
import re
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

from dibso.cells import CELL_PLANS  # noqa: E402
from dibso.char import SIMULATORS, SimulationError  # noqa: E402
from dibso.char import run_ngspice as run_deck  # noqa: E402
from dibso.cli import DEFAULT_SIZING  # noqa: E402
from dibso.kits import kit_named  # noqa: E402
from dibso.units import read_sizing  # noqa: E402

CASES = Path(__file__).resolve().parent
PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
SHORT = {"ihp-sg13g2": "sg13g2", "sky130": "sky130"}
COMMON_MODES_V = (0.4, 0.6, 0.8)
SWEEP_SPAN_V = 0.06
SWEEP_STEP_V = 0.0002
OVERDRIVE_V = 0.01

# devices whose drain current is reported, summed over their fingers
PROBES = {
    "reference": ("xbias", "MP1"),
    "tail_n": ("xpair_n", "MTAIL"),
    "tail_p": ("xpair_p", "MTAIL"),
    "buffer_tail": ("xbuffer", "MB1"),
    "gain_stage": ("xbuffer", "MB6"),
    "startup_sense": ("xbias", "MS2"),
    "startup_injection": ("xbias", "MS3"),
}
CELL_OF_INSTANCE = {instance.name.lower(): instance.cell for instance in CELL_PLANS["comparator"].instances}


class BringupError(RuntimeError):
    """ngspice failed or printed no usable figure."""


def corners(kit_name):
    limits = tomllib.loads((ROOT / "signoff" / f"comparator_{SHORT[kit_name]}.limits.toml").read_text())
    return {corner["name"]: corner for corner in limits["corner"]}


def _section(path, name):
    text = path.read_text()
    body = re.search(rf"^\.lib {name}[ \t]*$(.*?)^\.endl", text, re.S | re.M)[1]
    for line in body.split("\n"):
        words = [word.strip("\"'") for word in line.split()]
        if line.startswith(".lib "):
            yield from _section(path.parent / words[1], words[2])
        elif line.startswith(".include "):
            yield f".include {path.parent / words[1]}"
        elif line.startswith("."):
            yield line


def model_lines(kit_name, corner):
    if kit_name == "ihp-sg13g2":
        return [f".lib cornerMOSlv.lib mos_{corner['process']}", f".lib cornerRES.lib res_{corner.get('res', 'typ')}"]
    # sky130A ties its passive corners to tt alone, so the ss and ff sections get theirs here
    lines = "\n".join(_section(PDK_ROOT / "sky130A" / "libs.tech" / "combined" / "sky130.lib.spice",
                               corner["process"]))
    passive = corner.get("res", "typ")
    if passive != "typ":
        lines = lines.replace("res_nom", f"res_{passive}").replace("cap_nom", f"cap_{passive}")
        lines = lines.replace("res_typical__cap_typical", f"res_{passive}__cap_{passive}")
    return lines.split("\n")


def run_ngspice(deck, folder, kit_name):
    try:
        run_deck(deck, folder, SIMULATORS[kit_name])
    except SimulationError as error:
        raise BringupError(str(error)) from None
    figures = {}
    for line in (folder / "ngspice.log").read_text().splitlines():
        match = re.match(r"^(\w+) = (\S+)$", line.strip())
        if match:
            figures[match[1]] = float(match[2])
    return figures


def _cells(kit_name, folder=None):
    folder = folder or ROOT / "designs" / "comparator" / SHORT[kit_name]
    return "\n".join((Path(folder) / f"{cell}.spice").read_text() for cell in CELL_PLANS)


def _probe(kit_name, instance, device, finger):
    kit = kit_named(kit_name)
    polarity = next(terminals.polarity for terminals in CELL_PLANS[CELL_OF_INSTANCE[instance]].terminals
                    if terminals.name == device)
    model = kit.nmos_model if polarity == "n" else kit.pmos_model
    path = f"xdut.{instance}.x{device.lower()}_{finger}"
    if kit_name == "ihp-sg13g2":
        return f"@n.{path}.n{model}[ids]"
    return f"@m.{path}.m{model}[id]"


def _currents(kit_name, state, sizing_path=None):
    sizing = read_sizing(sizing_path or ROOT / DEFAULT_SIZING[kit_name])
    lines = ["let i_supply = -i(Vdd)"]
    for name, (instance, device) in PROBES.items():
        fingers = sizing.cells[CELL_OF_INSTANCE[instance]].devices[device].fingers
        total = " + ".join(_probe(kit_name, instance, device, finger) for finger in range(1, fingers + 1))
        lines += [f"let {name} = abs({total})", f"echo {name}_{state}_a = $&{name}"]
    return "\n".join(lines)


def _label(common_mode):
    return f"{common_mode:.1f}".replace(".", "v")


def dc_deck(kit_name, corner, sweeps=True, cells=None, sizing=None):
    headroom = []
    for common_mode in COMMON_MODES_V:
        label = _label(common_mode)
        headroom += [f"alter Vinn dc={common_mode}", f"alter Vinp dc={common_mode}", "op",
                     f"echo tail_n_node_{label}_v = $&v(xdut.xpair_n.TN)",
                     f"echo tail_p_node_{label}_v = $&v(xdut.xpair_p.TP)",
                     f"echo drain_n_{label}_v = $&v(xdut.DN1)",
                     f"echo decision_{label}_v = $&v(xdut.OP)"]
    sweep_lines = []
    for common_mode in COMMON_MODES_V if sweeps else ():
        low, high = common_mode - SWEEP_SPAN_V, common_mode + SWEEP_SPAN_V
        label = _label(common_mode)
        sweep_lines += [f"alter Vinn dc={common_mode}",
                   f"dc Vinp {low:.4f} {high:.4f} {SWEEP_STEP_V}", f"wrdata up_{label}.txt v(OUT)",
                   f"dc Vinp {high:.4f} {low:.4f} {-SWEEP_STEP_V}", f"wrdata down_{label}.txt v(OUT)"]
    kit = kit_named(kit_name)
    return (CASES / "bringup_dc.sp").read_text().format(
        models="\n".join(model_lines(kit_name, corner)), temp=corner["temp"], cells=_cells(kit_name, cells),
        vdd=kit.supply_v, currents_high=_currents(kit_name, "high", sizing),
        currents_low=_currents(kit_name, "low", sizing),
        headroom="\n".join(headroom), sweeps="\n".join(sweep_lines))


def crossing(path, level):
    """Input voltage where OUT first crosses level, interpolated between sweep points."""
    points = [[float(word) for word in line.split()] for line in path.read_text().splitlines() if line.strip()]
    for (x0, y0), (x1, y1) in zip(points, points[1:]):
        if (y0 - level) * (y1 - level) <= 0 and y0 != y1:
            return x0 + (level - y0) * (x1 - x0) / (y1 - y0)
    return None


def dc_figures(kit_name, corner_name, folder, sweeps=True, cells=None, sizing=None):
    corner = corners(kit_name)[corner_name]
    figures = run_ngspice(dc_deck(kit_name, corner, sweeps, cells, sizing), folder, kit_name)
    half = kit_named(kit_name).supply_v / 2
    for common_mode in COMMON_MODES_V if sweeps else ():
        label = _label(common_mode)
        up = crossing(folder / f"up_{label}.txt", half)
        down = crossing(folder / f"down_{label}.txt", half)
        # a trip outside the sweep gets no value
        if up is None or down is None:
            continue
        figures[f"trip_up_{label}_v"] = up - common_mode
        figures[f"trip_down_{label}_v"] = down - common_mode
        figures[f"offset_{label}_v"] = (up + down) / 2 - common_mode
        figures[f"hysteresis_{label}_v"] = up - down
    return figures


def delay_figures(kit_name, corner_name, folder, dc, cells=None):
    corner = corners(kit_name)[corner_name]
    kit = kit_named(kit_name)
    figures = {}
    for common_mode in COMMON_MODES_V:
        label = _label(common_mode)
        if f"trip_up_{label}_v" not in dc:
            continue
        low = common_mode + dc[f"trip_down_{label}_v"] - OVERDRIVE_V
        high = common_mode + dc[f"trip_up_{label}_v"] + OVERDRIVE_V
        deck = (CASES / "bringup_delay.sp").read_text().format(
            models="\n".join(model_lines(kit_name, corner)), temp=corner["temp"], cells=_cells(kit_name, cells),
            vdd=kit.supply_v, common_mode=common_mode, low=f"{low:.5f}", high=f"{high:.5f}",
            middle=f"{(low + high) / 2:.5f}", half=kit.supply_v / 2)
        result = run_ngspice(deck, folder / f"delay_{label}", kit_name)
        for edge in ("rise", "fall"):
            for name in (f"delay_{edge}", f"crossing_{edge}"):
                if f"{name}_s" not in result:
                    raise BringupError(f"{folder / f'delay_{label}'}: ngspice printed no {name}_s")
                figures[f"{name}_{label}_s"] = result[f"{name}_s"]
    return figures


def printed(name, value):
    for unit, scale, shown in (("_a", 1e6, "_ua"), ("_v", 1e3, "_mv"), ("_s", 1e9, "_ns")):
        if name.endswith(unit):
            return f"{name[:-len(unit)]}{shown} = {value * scale:.4g}"
    return f"{name} = {value:g}"


def main(argv=None):
    parser = argparse.ArgumentParser(description="bring the comparator schematic up in ngspice")
    parser.add_argument("--kit", required=True, choices=sorted(SHORT))
    parser.add_argument("--corner", action="append", help="corner names of the limits file, tt by default")
    parser.add_argument("--work", type=Path, default=ROOT / "build" / "bringup")
    parser.add_argument("--no-delay", action="store_true")
    parser.add_argument("--cells", type=Path, help="folder of the cell netlists, the committed ones by default")
    parser.add_argument("--sizing", type=Path, help="sizing of those netlists, for the finger counts of the probes")
    arguments = parser.parse_args(argv)
    for corner_name in arguments.corner or ["tt"]:
        folder = arguments.work / SHORT[arguments.kit] / corner_name
        figures = dc_figures(arguments.kit, corner_name, folder, cells=arguments.cells, sizing=arguments.sizing)
        if not arguments.no_delay:
            figures.update(delay_figures(arguments.kit, corner_name, folder, figures, arguments.cells))
        print(f"# {arguments.kit} {corner_name}")
        for name, value in figures.items():
            print(printed(name, value))
    return 0


if __name__ == "__main__":
    sys.exit(main())
