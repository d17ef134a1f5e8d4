import argparse
import math
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(Path(__file__).resolve().parent))

from bringup import SHORT, BringupError, _cells, _probe, corners, model_lines, run_ngspice  # noqa: E402
from dibso.budget import BOLTZMANN_OVER_CHARGE, gate_voltage_v, resistor_ohm  # noqa: E402
from dibso.cli import DEFAULT_SIZING  # noqa: E402
from dibso.kits import kit_named  # noqa: E402
from dibso.model import corner_temperatures, device_data, table_device  # noqa: E402
from dibso.units import read_sizing  # noqa: E402

# devices of the bias and the NMOS tail whose drain current is printed
CURRENTS = {"mp1": ("xbias", "MP1"), "mp2": ("xbias", "MP2"), "mn1": ("xbias", "MN1"), "mn2": ("xbias", "MN2"),
            "mp3": ("xbias", "MP3"), "mn3": ("xbias", "MN3"), "tail_n": ("xpair_n", "MTAIL")}
NODES = {"ng": "xdut.xbias.NG", "nr": "xdut.xbias.NR", "vbp": "xdut.VBP", "vbn": "xdut.VBN", "tn": "xdut.xpair_n.TN"}
# gate sweep from below the source to the supply above it
SWEEP_BELOW_V = 0.2
SWEEP_STEP_V = 0.0005


def operating_point(kit_name, corner, sizing, folder):
    """Bias currents and nodes with INP 50 mV above INN at 0.6 V, as the bring-up reads its currents."""
    kit = kit_named(kit_name)
    lines = []
    for name, (instance, device) in CURRENTS.items():
        cell = "cmp_bias" if instance == "xbias" else "cmp_pair_n"
        fingers = sizing.cells[cell].devices[device].fingers
        total = " + ".join(_probe(kit_name, instance, device, finger) for finger in range(1, fingers + 1))
        lines += [f"let {name} = abs({total})", f"echo {name}_a = $&{name}"]
    lines += [f"echo {name}_v = $&v({node})" for name, node in NODES.items()]
    deck = "\n".join(["* bias operating point", *model_lines(kit_name, corner), f".temp {corner['temp']}",
                      _cells(kit_name), f"Vdd VDD 0 {kit.supply_v}", "Vss VSS 0 0", "Vinn INN 0 0.6",
                      "Vinp INP 0 0.65", "Xdut VDD VSS INP INN OUT comparator", "Cout OUT 0 50f",
                      ".control", "op", *lines, ".endc", ".end"])
    figures = run_ngspice(deck, folder, kit_name)
    missing = [f"{name}_a" for name in CURRENTS if f"{name}_a" not in figures]
    missing += [f"{name}_v" for name in NODES if f"{name}_v" not in figures]
    if missing:
        raise BringupError(f"{folder}: ngspice printed no {', '.join(missing)}")
    return figures


def gate_at(rows, current_a):
    """Gate voltage where a rising sweep of (gate, drain current) reaches current_a, interpolated in log current."""
    for (gate0, current0), (gate1, current1) in zip(rows, rows[1:]):
        if 0 < current0 < current_a <= current1:
            share = (math.log(current_a) - math.log(current0)) / (math.log(current1) - math.log(current0))
            return gate0 + share * (gate1 - gate0)
    raise BringupError(f"the sweep does not reach {current_a:.4g} A")


def degenerated_gate_v(kit_name, corner, folder, current_a, drain_v, source_v):
    """VGS of MN2 alone at its bench current and VDS, with its source at source_v and its body on ground."""
    netlist = (ROOT / "designs" / "comparator" / SHORT[kit_name] / "cmp_bias.spice").read_text().splitlines()
    fingers = [line.split() for line in netlist if line.startswith("XMN2_")]
    if not fingers:
        raise BringupError(f"{kit_name}: no MN2 in cmp_bias.spice")
    devices = [" ".join([words[0], "d", "g", "s", "0", *words[5:]]) for words in fingers]
    low, high = source_v - SWEEP_BELOW_V, source_v + kit_named(kit_name).supply_v
    deck = "\n".join(["* MN2 alone", *model_lines(kit_name, corner), f".temp {corner['temp']}", *devices,
                      f"Vd d 0 {source_v + drain_v:.5f}", "Vg g 0 0", f"Vs s 0 {source_v:.5f}", ".control",
                      f"dc Vg {low:.5f} {high:.5f} {SWEEP_STEP_V}", "wrdata sweep.txt -i(Vd)", ".endc", ".end"])
    run_ngspice(deck, folder, kit_name)
    rows = [[float(word) for word in line.split()] for line in (folder / "sweep.txt").read_text().splitlines()
            if line.strip()]
    return gate_at(rows, current_a) - source_v


def main(argv=None):
    parser = argparse.ArgumentParser(description="bias point of the schematic against the reference budget")
    parser.add_argument("--kit", required=True, choices=sorted(SHORT))
    parser.add_argument("--corner", required=True, help="corner name of the limits file")
    parser.add_argument("--work", type=Path, default=ROOT / "build" / "bias_points")
    arguments = parser.parse_args(argv)
    kit = kit_named(arguments.kit)
    sizing = read_sizing(ROOT / DEFAULT_SIZING[kit.name])
    known = corners(kit.name)
    if arguments.corner not in known:
        parser.error(f"{kit.name} has no corner {arguments.corner!r}; the corners are {', '.join(known)}")
    corner = known[arguments.corner]
    folder = arguments.work / SHORT[kit.name] / arguments.corner
    bias = sizing.cells["cmp_bias"].devices

    # bench
    try:
        point = operating_point(kit.name, corner, sizing, folder / "op")
        source_v, drain_v = point["nr_v"], point["vbp_v"] - point["nr_v"]
        alone = {label: degenerated_gate_v(kit.name, corner, folder / f"mn2_{label}", point["mn2_a"], drain_v, source)
                 for label, source in (("source_on_r1", source_v), ("source_grounded", 0.0))}
    except BringupError as error:
        print(f"bias_points: {kit.name} {arguments.corner}: {error}", file=sys.stderr)
        return 1
    figures = {f"{name}_ua": point[f"{name}_a"] * 1e6 for name in CURRENTS}
    figures |= {f"{name}_mv": point[f"{name}_v"] * 1e3 for name in NODES}
    figures["r1_bench_kohm"] = source_v / point["mn2_a"] * 1e-3
    figures["mn2_vgs_bench_mv"] = (point["ng_v"] - source_v) * 1e3
    figures["mn2_body_shift_bench_mv"] = (alone["source_on_r1"] - alone["source_grounded"]) * 1e3

    # hand, at the bench currents and nodes
    nmos = device_data(kit.name, table_device(kit.nmos_model))
    figures["r1_hand_kohm"] = resistor_ohm(kit, bias["R1"], arguments.corner) * 1e-3
    figures["mn1_vgs_hand_mv"] = gate_voltage_v(nmos, arguments.corner, bias["MN1"], point["mn1_a"] * 1e6,
                                                drain_v=point["ng_v"]) * 1e3
    figures["mn1_vgs_bench_mv"] = point["ng_v"] * 1e3
    figures["mn2_vgs_hand_grounded_mv"] = gate_voltage_v(nmos, arguments.corner, bias["MN2"], point["mn2_a"] * 1e6,
                                                         drain_v=drain_v) * 1e3
    figures["mn2_vgs_bench_grounded_mv"] = alone["source_grounded"] * 1e3
    thermal = BOLTZMANN_OVER_CHARGE * (corner_temperatures(kit.name)[arguments.corner] + 273.15)
    curve = nmos.curve(arguments.corner, bias["MN2"].length_um)
    body = 1 / (thermal * max(row.gm_over_id_per_v for row in curve)) - 1
    figures["mn2_body_shift_hand_mv"] = body * source_v * 1e3
    figures["table_lowest_vgs_mv"] = curve[0].vgs_v * 1e3

    print(f"# {kit.name} {arguments.corner}")
    for name, value in figures.items():
        print(f"{name} = {value:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
