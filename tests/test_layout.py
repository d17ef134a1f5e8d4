import importlib.util
import json
import os
import shutil
import subprocess
from pathlib import Path

import pytest

from dibso.cells import CELL_PLANS, DRAWN_CELLS, cells_drawn
from dibso.kits import SKY130
from dibso.layout.tracks import track_order
from dibso.units import read_sizing

FACTS_SCRIPT = Path(__file__).parent / "cases" / "gds_facts.py"
PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
KLAYOUT_TECH = PDK_ROOT / "ihp-sg13g2" / "libs.tech" / "klayout"

# port labels, the trunk metal under them, gate poly and diffusion
FACT_LAYERS = {
    "ihp-sg13g2": {"label": (30, 25), "metal": (30, 0), "poly": (5, 0), "diffusion": (1, 0)},
    "sky130": {name: SKY130.layers[own] for name, own in
               (("label", "met2_label"), ("metal", "met2"), ("poly", "poly"), ("diffusion", "diff"))},
}


def tools_missing():
    missing = [tool for tool in ("make", "klayout") if shutil.which(tool) is None]
    if not KLAYOUT_TECH.is_dir():
        missing.append(str(KLAYOUT_TECH))
    return missing


def make_gds(root, kit_name, sizing_path, targets):
    command = ["make", "-f", str(root / "Makefile"), f"KIT={kit_name}", f"SIZING={sizing_path}",
               *(str(target) for target in targets)]
    return subprocess.run(command, cwd=root, capture_output=True, text=True, timeout=300)


def gds_facts(path, layers):
    # the klayout binary serves where the python module is absent
    try:
        import klayout.db  # noqa: F401
    except ImportError:
        result = subprocess.run(["klayout", "-zz", "-rd", f"gds={path}", "-rd", f"layers={json.dumps(layers)}",
                                 "-r", str(FACTS_SCRIPT)],
                                capture_output=True, text=True, timeout=120, check=True)
        return json.loads(result.stdout.strip().splitlines()[-1])
    spec = importlib.util.spec_from_file_location("gds_facts", FACTS_SCRIPT)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module.gds_facts(str(path), layers)


@pytest.fixture(scope="module")
def drawn(root, each_kit, tmp_path_factory):
    assert not tools_missing(), f"layout cannot be drawn without {', '.join(tools_missing())}"
    kit, short_name, sizing_path = each_kit
    folder = tmp_path_factory.mktemp(f"layout_{short_name}")
    targets = {cell: folder / f"{cell}.gds" for cell in DRAWN_CELLS}
    result = make_gds(root, kit.name, sizing_path, targets.values())
    assert result.returncode == 0, result.stderr
    return read_sizing(sizing_path), {cell: gds_facts(path, FACT_LAYERS[kit.name]) for cell, path in targets.items()}


def test_drawing_tools_present():
    assert not tools_missing()


@pytest.mark.parametrize("cell", DRAWN_CELLS)
def test_one_top_cell(drawn, cell):
    _, facts = drawn
    assert facts[cell]["top_cells"] == [cell]


@pytest.mark.parametrize("cell", DRAWN_CELLS)
def test_every_port_has_one_label_on_the_trunk_metal(drawn, cell):
    _, facts = drawn
    labels = facts[cell]["labels"]
    assert sorted(name for name, _ in labels) == sorted(CELL_PLANS[cell].ports)
    assert all(on_metal for _, on_metal in labels)


# each group has two rows and each row a dummy finger at both ends
@pytest.mark.parametrize("cell", DRAWN_CELLS)
def test_gate_count_includes_dummies(drawn, cell):
    sizing, facts = drawn
    fingers = sum(size.fingers for size in sizing.cells[cell].devices.values())
    assert facts[cell]["gates"] == fingers + 4 * len(CELL_PLANS[cell].groups)


def test_garbled_sizing_stops_make(root, table, write_table, tmp_path):
    assert not tools_missing()
    del table["cells"]["cmp_latch"]["M10"]["width_um"]
    target = tmp_path / "cmp_latch.gds"
    result = make_gds(root, "ihp-sg13g2", write_table(table), [target])
    assert result.returncode != 0
    assert "cells.cmp_latch.M10.width_um: missing field" in result.stdout + result.stderr
    assert not target.exists()


BLOCK_CELLS = [cell for cell in cells_drawn("ihp-sg13g2") if cell not in DRAWN_CELLS]
TOP_LAYERS = {"label": (50, 25), "metal": (50, 0), "poly": (5, 0), "diffusion": (1, 0)}


@pytest.fixture(scope="module")
def blocks_drawn(root, tmp_path_factory):
    assert not tools_missing(), f"layout cannot be drawn without {', '.join(tools_missing())}"
    sizing_path = root / "designs" / "comparator" / "sg13g2.json"
    folder = tmp_path_factory.mktemp("layout_blocks")
    targets = {cell: folder / f"{cell}.gds" for cell in cells_drawn("ihp-sg13g2")}
    result = make_gds(root, "ihp-sg13g2", sizing_path, targets.values())
    assert result.returncode == 0, result.stderr
    facts = {cell: gds_facts(path, TOP_LAYERS if CELL_PLANS[cell].instances else FACT_LAYERS["ihp-sg13g2"])
             for cell, path in targets.items()}
    return read_sizing(sizing_path), facts


def test_block_cells_are_the_mixed_and_top_cells():
    assert BLOCK_CELLS == ["cmp_bias", "cmp_buffer", "comparator"]


@pytest.mark.parametrize("cell", BLOCK_CELLS)
def test_block_cell_ports_labelled_once_on_metal(blocks_drawn, cell):
    _, facts = blocks_drawn
    assert facts[cell]["top_cells"] == [cell]
    labels = facts[cell]["labels"]
    assert sorted(name for name, _ in labels) == sorted(CELL_PLANS[cell].ports)
    assert all(on_metal for _, on_metal in labels)


# the unmatched blocks carry no dummies
@pytest.mark.parametrize("cell", ["cmp_bias", "cmp_buffer"])
def test_block_gates_are_the_fingers(blocks_drawn, cell):
    sizing, facts = blocks_drawn
    transistors = {terminals.name for terminals in CELL_PLANS[cell].terminals}
    fingers = sum(size.fingers for name, size in sizing.cells[cell].devices.items() if name in transistors)
    assert facts[cell]["gates"] == fingers


def test_top_cell_holds_every_gate_of_its_parts(blocks_drawn):
    _, facts = blocks_drawn
    parts = [instance.cell for instance in CELL_PLANS["comparator"].instances]
    assert facts["comparator"]["gates"] == sum(facts[cell]["gates"] for cell in parts)


def test_top_cell_without_its_parts_fails(root, tmp_path):
    assert not tools_missing()
    target = tmp_path / "comparator.gds"
    result = make_gds(root, "ihp-sg13g2", root / "designs" / "comparator" / "sg13g2.json", [target])
    assert result.returncode != 0
    assert "cmp_bias.gds: the layout of cmp_bias is missing" in result.stdout + result.stderr
    assert not target.exists()


# channel tracks in order; a rail separates two signals while rails remain, then an empty track
@pytest.mark.parametrize("nets, tracks", [
    (["VSS", "OP", "ON"], ["OP", "VSS", "ON"]),
    (["OP", "ON"], ["OP", None, "ON"]),
    (["ON", "OP"], ["ON", None, "OP"]),
    (["A", "VDD", "B", "C", "VSS", "D"], ["A", "VDD", "B", "VSS", "C", None, "D"]),
    (["VDD", "A", "VSS"], ["A", "VDD", "VSS"]),
    (["VSS"], ["VSS"]),
    ([], []),
], ids=["rail-between", "empty-between", "other-order", "rails-run-out", "rails-left", "rail-only", "none"])
def test_track_order_keeps_signals_apart(nets, tracks):
    assert track_order(nets) == tracks
    assert all(first is None or second is None or "VDD" in (first, second) or "VSS" in (first, second)
               for first, second in zip(tracks, tracks[1:]))
