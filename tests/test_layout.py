import importlib.util
import json
import os
import shutil
import subprocess
from pathlib import Path

import pytest

from dibso.cells import CELL_PLANS

FACTS_SCRIPT = Path(__file__).parent / "cases" / "gds_facts.py"
PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
KLAYOUT_TECH = PDK_ROOT / "ihp-sg13g2" / "libs.tech" / "klayout"


def tools_missing():
    missing = [tool for tool in ("make", "klayout") if shutil.which(tool) is None]
    if not KLAYOUT_TECH.is_dir():
        missing.append(str(KLAYOUT_TECH))
    return missing


def make_gds(root, sizing_path, targets):
    command = ["make", "-f", str(root / "Makefile"), "KIT=ihp-sg13g2", f"SIZING={sizing_path}",
               *(str(target) for target in targets)]
    return subprocess.run(command, cwd=root, capture_output=True, text=True, timeout=300)


def gds_facts(path):
    # the klayout binary serves where the python module is absent
    try:
        import klayout.db  # noqa: F401
    except ImportError:
        result = subprocess.run(["klayout", "-zz", "-rd", f"gds={path}", "-r", str(FACTS_SCRIPT)],
                                capture_output=True, text=True, timeout=120, check=True)
        return json.loads(result.stdout.strip().splitlines()[-1])
    spec = importlib.util.spec_from_file_location("gds_facts", FACTS_SCRIPT)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module.gds_facts(str(path))


@pytest.fixture(scope="module")
def drawn(root, sizing_path, tmp_path_factory):
    assert not tools_missing(), f"layout cannot be drawn without {', '.join(tools_missing())}"
    folder = tmp_path_factory.mktemp("layout")
    targets = {cell: folder / f"{cell}.gds" for cell in CELL_PLANS}
    result = make_gds(root, sizing_path, targets.values())
    assert result.returncode == 0, result.stderr
    return {cell: gds_facts(path) for cell, path in targets.items()}


def test_drawing_tools_present():
    assert not tools_missing()


@pytest.mark.parametrize("cell", CELL_PLANS)
def test_one_top_cell(drawn, cell):
    assert drawn[cell]["top_cells"] == [cell]


@pytest.mark.parametrize("cell", CELL_PLANS)
def test_every_port_has_one_label_on_metal3(drawn, cell):
    labels = drawn[cell]["labels"]
    assert sorted(name for name, _ in labels) == sorted(CELL_PLANS[cell].ports)
    assert all(on_metal3 for _, on_metal3 in labels)


# each group has two rows and each row a dummy finger at both ends
@pytest.mark.parametrize("cell", CELL_PLANS)
def test_gate_count_includes_dummies(drawn, sizing, cell):
    fingers = sum(size.fingers for size in sizing.cells[cell].devices.values())
    assert drawn[cell]["gates"] == fingers + 4 * len(CELL_PLANS[cell].groups)


def test_garbled_sizing_stops_make(root, table, write_table, tmp_path):
    assert not tools_missing()
    del table["cells"]["cmp_latch"]["M10"]["width_um"]
    target = tmp_path / "cmp_latch.gds"
    result = make_gds(root, write_table(table), [target])
    assert result.returncode != 0
    assert "cells.cmp_latch.M10.width_um: missing field" in result.stdout + result.stderr
    assert not target.exists()
