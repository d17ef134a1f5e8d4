import importlib.util
import json
import os
import shutil
import subprocess
import tomllib
from pathlib import Path

import pytest

from dibso.checks.structure import LAYERS, Extraction, read_layout
from dibso.kits import kit_named

CASES_SCRIPT = Path(__file__).parent / "cases" / "sky130_rows.py"
CONFIG = Path("tests") / "cases" / "primitives_sky130.toml"
PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
KIT = kit_named("sky130")


def load_cases():
    spec = importlib.util.spec_from_file_location("sky130_rows", CASES_SCRIPT)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module.rows()


ROWS = load_cases()


def tools_missing():
    missing = [tool for tool in ("klayout", "signoff", "magic", "netgen") if shutil.which(tool) is None]
    if not (PDK_ROOT / "sky130A").is_dir():
        missing.append(str(PDK_ROOT / "sky130A"))
    return missing


@pytest.fixture(scope="module")
def drawn(tmp_path_factory):
    assert not tools_missing(), f"rows cannot be drawn and checked without {', '.join(tools_missing())}"
    folder = tmp_path_factory.mktemp("sky130_rows")
    result = subprocess.run(["klayout", "-zz", "-rd", f"output={folder}", "-r", str(CASES_SCRIPT)],
                            capture_output=True, text=True, timeout=300)
    assert result.returncode == 0, result.stdout + result.stderr
    assert json.loads(result.stdout.strip().splitlines()[-1]) == [list(row) for row in ROWS]
    return folder


@pytest.fixture(scope="module")
def signed(root, drawn):
    result = subprocess.run(["signoff", "run", str(CONFIG), "--only", "drc,lvs", "-D", f"rows={drawn}"],
                            cwd=root, capture_output=True, text=True, timeout=900)
    report = root / "build" / "signoff" / "primitives_sky130" / "report.json"
    assert report.is_file(), result.stdout + result.stderr
    return result, json.loads(report.read_text())


def test_tools_present():
    assert not tools_missing()


def test_configuration_lists_every_row(root):
    configuration = tomllib.loads((root / CONFIG).read_text())
    assert configuration["kit"] == KIT.name
    assert configuration["library"]["cells"] == [row[0] for row in ROWS]


def test_cases_cover_minimum_wide_and_long():
    sizes = {(width, length) for _, _, width, length, _ in ROWS}
    assert (KIT.min_width_um, KIT.min_length_um) in sizes
    assert max(width for width, _ in sizes) >= 20 * KIT.min_width_um
    assert max(length for _, length in sizes) >= 20 * KIT.min_length_um
    assert {fingers for *_, fingers in ROWS} == {1, 4}
    assert {polarity for _, polarity, *_ in ROWS} == {"n", "p"}


def test_signoff_run_is_partial_without_failure(signed):
    result, report = signed
    assert result.returncode == 0, result.stdout + result.stderr
    assert result.stdout.strip().splitlines()[-1].startswith("SIGNOFF PARTIAL")
    assert {name: report["checks"][name]["status"] for name in ("drc", "lvs")} == {"drc": "pass", "lvs": "pass"}


@pytest.mark.parametrize("check", ["drc", "lvs"])
@pytest.mark.parametrize("row", ROWS, ids=[row[0] for row in ROWS])
def test_row_passes(signed, check, row):
    _, report = signed
    items = {item["name"]: item for item in report["checks"][check]["items"]}
    assert items[row[0]]["status"] == "pass", items[row[0]]


@pytest.mark.parametrize("row", ROWS, ids=[row[0] for row in ROWS])
def test_extracted_size_matches(drawn, row):
    name, polarity, width_um, length_um, fingers = row
    layout, top = read_layout(drawn / f"{name}.gds")
    extraction = Extraction(layout, top, LAYERS[KIT.name])
    devices = list(extraction.circuit.each_device())
    assert len(devices) == fingers
    for device in devices:
        assert device.device_class().name == f"{polarity.upper()}MOS"
        assert device.parameter("W") == pytest.approx(width_um, abs=KIT.grid_um / 2)
        assert device.parameter("L") == pytest.approx(length_um, abs=KIT.grid_um / 2)
