import argparse
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(Path(__file__).resolve().parent))

from bringup import corners  # noqa: E402
from dibso.char import SIMULATORS, run_ngspice  # noqa: E402
from dibso.curves import OutputCurves  # noqa: E402
from dibso.model import DecisionStage  # noqa: E402
from dibso.units import DeviceSize  # noqa: E402

KIT = "ihp-sg13g2"
CORNERS = corners(KIT)
FIRST_CUT = ROOT / "tests" / "cases" / "first_cut"

# name, polarity, diode (width, length, fingers), cross (width, length, fingers), folder of the curves
RESPONSES = [
    ("first cut", "n", (2.0, 2.0, 4), (2.5, 2.0, 4), FIRST_CUT),
    ("NMOS, larger ratio", "n", (1.0, 2.0, 4), (1.0, 2.0, 6), None),
    ("NMOS, larger ratio at higher density (drawn)", "n", (0.5, 4.0, 4), (0.5, 4.0, 6), ROOT / "data"),
    ("PMOS, the other polarity", "p", (0.5, 2.0, 4), (0.5, 2.0, 6), None),
]


def deck(corner, polarity, diode, cross, total_ua):
    simulator = SIMULATORS[KIT]
    model, rail = ("sg13_lv_nmos", "vss") if polarity == "n" else ("sg13_lv_pmos", "vdd")
    lines = ["* latch-alone DC sweep of one decision stage", simulator.library(CORNERS[corner]["process"]),
             f".temp {CORNERS[corner]['temp']}",
             "Vdd vdd 0 1.2", "Vss vss 0 0", "Vshare share 0 0"]
    for name, drain, gate, (width, length, fingers) in (("m10", "op", "op", diode), ("m11", "op", "on", cross),
                                                        ("m12", "on", "op", cross), ("m13", "on", "on", diode)):
        for finger in range(fingers):
            lines.append(simulator.instance(f"{name}_{finger}", drain, gate, rail, rail, model, width, length))
    # an NMOS stage sinks the two currents and a PMOS stage sources them
    ends = ("vss op", "vss on") if polarity == "n" else ("op vss", "on vss")
    lines += [f"Bop {ends[0]} i={total_ua}u*(1-v(share))/2", f"Bon {ends[1]} i={total_ua}u*(1+v(share))/2",
              ".control", "dc Vshare -0.6 0.6 0.0005", "let difference = v(op) - v(on)",
              "meas dc up when difference=0 cross=1", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def bench_ratio(corner, polarity, diode, cross, total_ua, folder):
    run_ngspice(deck(corner, polarity, diode, cross, total_ua), folder, SIMULATORS[KIT])
    share = float(re.search(r"^up\s+=\s+(\S+)", (folder / "ngspice.log").read_text(), re.M)[1])
    return (1 + share) / (1 - share)


def main(argv=None):
    parser = argparse.ArgumentParser(description="decision stages fed by two currents, bench against model")
    parser.add_argument("--current", type=float, default=4.0, help="total current in uA")
    parser.add_argument("--work", type=Path, default=ROOT / "build" / "latch_responses")
    arguments = parser.parse_args(argv)

    print("| Decision stage | " + " | ".join(CORNERS) + " |")
    print("| --- |" + " --- |" * len(CORNERS))
    for name, polarity, diode, cross, folder in RESPONSES:
        device = "sg13_lv_nmos" if polarity == "n" else "sg13_lv_pmos"
        if folder is None:
            # curves of the trial size, made by the project's own characterisation
            folder = arguments.work / "curves" / f"{device}_{diode[0]:g}_{diode[1]:g}"
            subprocess.run([sys.executable, "-m", "dibso.cli", "char", "--kit", KIT, "--device", device,
                            "--L", f"{diode[1]:g}", "--curves", f"{diode[0]:g}", "--out", str(folder),
                            "--work", str(arguments.work / "char")], cwd=ROOT, check=True, capture_output=True)
        curves = OutputCurves(KIT, device, folder)
        sizes = {"M10": DeviceSize(*diode), "M13": DeviceSize(*diode), "M11": DeviceSize(*cross),
                 "M12": DeviceSize(*cross)}
        cells = []
        for corner in CORNERS:
            run = arguments.work / "runs" / f"{polarity}_{diode[0]:g}_{diode[1]:g}_{corner}"
            bench = bench_ratio(corner, polarity, diode, cross, arguments.current, run)
            model = DecisionStage(curves, corner, sizes).fold(arguments.current, sensitivity=False).effective_ratio
            cells.append(f"{bench:.3f} / {model:.3f}")
        label = f"{name}, {diode[2]} x {diode[0]:g}/{diode[1]:g} against {cross[2]} x {cross[0]:g}/{cross[1]:g} um"
        print(f"| {label} | " + " | ".join(cells) + " |")
    return 0


if __name__ == "__main__":
    sys.exit(main())
