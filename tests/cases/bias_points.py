import argparse
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(Path(__file__).resolve().parent))

from bringup import SHORT, BringupError, _cells, _probe, corners, model_lines, run_ngspice  # noqa: E402
from dibso.cli import DEFAULT_SIZING  # noqa: E402
from dibso.kits import kit_named  # noqa: E402
from dibso.units import read_sizing  # noqa: E402

COMMON_MODES_V = (0.4, 0.6, 0.8)
# the line is read at the middle common mode
LINE_COMMON_MODE_V = 0.6
LINE_SUPPLIES = {"low": 0.9, "high": 1.1}
# INP above INN, so OUT is high
DIFFERENCE_V = 0.05

# drain currents summed over fingers, read at every common mode
TAILS = {"reference": ("xbias", "MP1"), "tail_n": ("xpair_n", "MTAIL"), "tail_p": ("xpair_p", "MTAIL")}
# drain currents of the bias cell and its nodes, read at the middle common mode
BRANCHES = ("MP2", "MP3", "MP4", "MP5", "MN1", "MN2", "MSC", "MR", "MN3", "MS1", "MS3")
NODES = {"ng": "xdut.xbias.NG", "nr": "xdut.xbias.NR", "nsc": "xdut.xbias.NSC", "d2": "xdut.xbias.D2",
         "x3": "xdut.xbias.X3", "sx": "xdut.xbias.SX", "vbp": "xdut.VBP",
         "vbn": "xdut.VBN", "vcn": "xdut.VCN", "tn": "xdut.xpair_n.TN", "tp": "xdut.xpair_p.TP"}


def label(common_mode_v):
    return f"{common_mode_v:.1f}".replace(".", "v")


def _sum(kit_name, sizing, instance, device):
    cell = {"xbias": "cmp_bias", "xpair_n": "cmp_pair_n", "xpair_p": "cmp_pair_p"}[instance]
    fingers = sizing.cells[cell].devices[device].fingers
    return f"abs({' + '.join(_probe(kit_name, instance, device, finger) for finger in range(1, fingers + 1))})"


def deck(kit_name, corner, sizing):
    """One operating point at each common mode, then the reference at the low and high supply."""
    supply = kit_named(kit_name).supply_v
    lines = []
    for common_mode in COMMON_MODES_V:
        tag = label(common_mode)
        lines += [f"alter Vinn dc={common_mode}", f"alter Vinp dc={common_mode + DIFFERENCE_V}", "op",
                  f"let supply = -i(Vdd)", f"echo supply_{tag}_a = $&supply",
                  f"echo tail_n_node_{tag}_v = $&v(xdut.xpair_n.TN)",
                  f"echo tail_p_node_{tag}_v = $&v(xdut.xpair_p.TP)"]
        for name, (instance, device) in TAILS.items():
            lines += [f"let {name} = {_sum(kit_name, sizing, instance, device)}", f"echo {name}_{tag}_a = $&{name}"]
        if common_mode == LINE_COMMON_MODE_V:
            for device in BRANCHES:
                name = device.lower()
                lines += [f"let {name} = {_sum(kit_name, sizing, 'xbias', device)}", f"echo {name}_a = $&{name}"]
            lines += [f"echo {name}_v = $&v({node})" for name, node in NODES.items()]
    middle = label(LINE_COMMON_MODE_V)
    lines += [f"alter Vinn dc={LINE_COMMON_MODE_V}", f"alter Vinp dc={LINE_COMMON_MODE_V + DIFFERENCE_V}"]
    for name, scale in LINE_SUPPLIES.items():
        lines += [f"alter Vdd dc={scale * supply:.4f}", "op",
                  f"let reference = {_sum(kit_name, sizing, *TAILS['reference'])}",
                  f"echo reference_{middle}_supply_{name}_a = $&reference"]
    return "\n".join(["* bias operating points", *model_lines(kit_name, corner), f".temp {corner['temp']}",
                      _cells(kit_name), f"Vdd VDD 0 {supply}", "Vss VSS 0 0", "Vinn INN 0 0.6",
                      "Vinp INP 0 0.65", "Xdut VDD VSS INP INN OUT comparator", "Cout OUT 0 50f",
                      ".control", *lines, ".endc", ".end"])


def expected_figures():
    names = []
    for common_mode in COMMON_MODES_V:
        tag = label(common_mode)
        names += [f"supply_{tag}_a", f"tail_n_node_{tag}_v", f"tail_p_node_{tag}_v",
                  *(f"{name}_{tag}_a" for name in TAILS)]
    names += [f"{device.lower()}_a" for device in BRANCHES] + [f"{name}_v" for name in NODES]
    return names + [f"reference_{label(LINE_COMMON_MODE_V)}_supply_{name}_a" for name in LINE_SUPPLIES]


def printed(name, value):
    if name.endswith("_a"):
        return f"{name[:-2]}_ua = {value * 1e6:.5g}"
    return f"{name[:-2]}_mv = {value * 1e3:.5g}"


def main(argv=None):
    parser = argparse.ArgumentParser(description="bias currents and nodes of the comparator schematic at one corner")
    parser.add_argument("--kit", required=True, choices=sorted(SHORT))
    parser.add_argument("--corner", required=True, help="corner name of the limits file")
    parser.add_argument("--work", type=Path, default=ROOT / "build" / "bias_points")
    arguments = parser.parse_args(argv)
    kit = kit_named(arguments.kit)
    sizing = read_sizing(ROOT / DEFAULT_SIZING[kit.name])
    known = corners(kit.name)
    if arguments.corner not in known:
        parser.error(f"{kit.name} has no corner {arguments.corner!r}; the corners are {', '.join(known)}")
    folder = arguments.work / SHORT[kit.name] / arguments.corner
    try:
        figures = run_ngspice(deck(kit.name, known[arguments.corner], sizing), folder, kit.name)
        missing = [name for name in expected_figures() if name not in figures]
        if missing:
            raise BringupError(f"{folder}: ngspice printed no {', '.join(missing)}")
    except BringupError as error:
        print(f"bias_points: {kit.name} {arguments.corner}: {error}", file=sys.stderr)
        return 1
    print(f"# {kit.name} {arguments.corner}")
    for name in expected_figures():
        print(printed(name, figures[name]))
    return 0


if __name__ == "__main__":
    sys.exit(main())
