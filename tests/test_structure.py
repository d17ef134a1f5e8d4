import os
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from dibso.cells import CELL_PLANS, DRAWN_CELLS
from dibso.checks.structure import (Finger, SchematicDevice, StructureError, _centroid, _rows, _same,
                                    _terminals_match, main, read_schematic)
from dibso.kits import kit_named

CASES_SCRIPT = Path(__file__).parent / "cases" / "structure_cases.py"
PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
KLAYOUT_TECH = PDK_ROOT / "ihp-sg13g2" / "libs.tech" / "klayout"
KIT = kit_named("ihp-sg13g2")
MODELS = {KIT.nmos_model: "n", KIT.pmos_model: "p"}
PAIR_N_PORTS = CELL_PLANS["cmp_pair_n"].ports


def tools_missing():
    missing = [tool for tool in ("make", "klayout") if shutil.which(tool) is None]
    if not KLAYOUT_TECH.is_dir():
        missing.append(str(KLAYOUT_TECH))
    return missing


def klayout_environment(tmp_path_factory):
    # every klayout run gets its own TMPDIR because the kit's PCell library writes its
    # preprocessed modules to fixed names there, and parallel sessions would race on them
    return dict(os.environ, TMPDIR=str(tmp_path_factory.mktemp("klayout_tmp")))


def check(capsys, netlists, *layouts, kit="ihp-sg13g2"):
    code = main(["--kit", kit, "--netlists", str(netlists), *(str(layout) for layout in layouts)])
    return code, capsys.readouterr().out.splitlines()


def failures(lines):
    return [line for line in lines if line.startswith("FAIL ")]


@pytest.fixture(scope="module")
def builds(root, tmp_path_factory):
    folders = {}

    def build(kit_name):
        assert not tools_missing(), f"cells cannot be built without {', '.join(tools_missing())}"
        if kit_name not in folders:
            folder = tmp_path_factory.mktemp(f"built_{kit_name}")
            result = subprocess.run([sys.executable, "-m", "dibso.cli", "build", "--kit", kit_name, str(folder)],
                                    cwd=root, env=klayout_environment(tmp_path_factory), capture_output=True,
                                    text=True, timeout=300)
            assert result.returncode == 0, result.stdout + result.stderr
            folders[kit_name] = folder
        return folders[kit_name]
    return build


@pytest.fixture(scope="module")
def built(builds):
    return builds("ihp-sg13g2")


@pytest.fixture(scope="module")
def cases(each_kit, tmp_path_factory):
    assert not tools_missing(), f"cases cannot be drawn without {', '.join(tools_missing())}"
    kit, short_name, _ = each_kit
    folder = tmp_path_factory.mktemp(f"structure_cases_{short_name}")
    environment = dict(klayout_environment(tmp_path_factory), KLAYOUT_PATH=str(KLAYOUT_TECH))
    result = subprocess.run(["klayout", "-zz", "-rd", f"kit={kit.name}", "-rd", f"output={folder}",
                             "-r", str(CASES_SCRIPT)],
                            env=environment, capture_output=True, text=True, timeout=300)
    assert result.returncode == 0, result.stdout + result.stderr
    return kit, folder


# built cells
def test_built_cells_pass(root, builds, each_kit):
    kit, _, _ = each_kit
    built = builds(kit.name)
    layouts = [str(built / f"{cell}.gds") for cell in DRAWN_CELLS]
    result = subprocess.run([sys.executable, "-m", "dibso.checks.structure", "--kit", kit.name,
                             "--netlists", str(built), *layouts],
                            cwd=root, capture_output=True, text=True, timeout=120)
    lines = result.stdout.splitlines()
    assert result.returncode == 0, result.stdout + result.stderr
    assert lines[-1] == "structure PASS"
    assert not [line for line in lines if line.startswith("FAIL")]

    centroid_lines = [line for line in lines if "centroid offset" in line]
    pairs = [f"{cell} {first}/{second}:" for cell in DRAWN_CELLS for first, second in CELL_PLANS[cell].pairs]
    assert len(centroid_lines) == len(pairs)
    for pair in pairs:
        assert sum(line.startswith(pair) for line in centroid_lines) == 1, pair


# drawn faults
@pytest.mark.parametrize("case, cell, fragments", [
    ("missing_dummy", "cmp_pair_n", ("ends right in M1N", "not in a dummy tied to VSS")),
    ("ring_gap", "cmp_latch", ("no closed ring of p-tap",)),
    ("contact_gap", "cmp_latch", ("ring has no contact within",)),
    ("latch_order", "cmp_latch", ("cmp_latch M10/M12:", "more than one grid step")),
    ("pair_off_centroid", "cmp_pair_n", ("cmp_pair_n M1N/M2N:", "more than one grid step")),
    ("unmappable", "cmp_pair_n", ("gate DN1", "cannot be mapped")),
])
def test_drawn_fault_fails(cases, capsys, case, cell, fragments):
    kit, folder = cases
    code, lines = check(capsys, folder / case, folder / case / f"{cell}.gds", kit=kit.name)
    assert code == 1
    assert lines[-1] == "structure FAIL"
    assert any(all(fragment in line for fragment in (cell, *fragments)) for line in failures(lines)), lines


# unreadable inputs
def test_missing_layout_fails(built, tmp_path, capsys):
    code, lines = check(capsys, built, tmp_path / "cmp_latch.gds")
    assert code == 1
    assert any("no such layout" in line for line in failures(lines)), lines


def test_garbled_layout_fails(built, tmp_path, capsys):
    shutil.copy(built / "cmp_latch.spice", tmp_path)
    (tmp_path / "cmp_latch.gds").write_text("cmp_latch OP ON VSS\n")
    code, lines = check(capsys, tmp_path, tmp_path / "cmp_latch.gds")
    assert code == 1
    assert any("cannot read the layout" in line for line in failures(lines)), lines


def test_unparsed_schematic_line_fails(built, tmp_path, capsys):
    text = (built / "cmp_latch.spice").read_text().replace(".ends", "R1 OP ON 10k\n.ends")
    (tmp_path / "cmp_latch.spice").write_text(text)
    code, lines = check(capsys, tmp_path, built / "cmp_latch.gds")
    assert code == 1
    assert any("line not understood: R1 OP ON 10k" in line for line in failures(lines)), lines


def test_unknown_kit_fails(built, capsys):
    code, lines = check(capsys, built, built / "cmp_latch.gds", kit="nokit")
    assert code == 1
    assert any("nokit" in line for line in failures(lines)), lines


# row grouping
def finger(x_um, y_um, polarity="n", gate="INP", source=None, drain="DN1"):
    return Finger(x_um=x_um, y_um=y_um, polarity=polarity, gate=gate, source=source, drain=drain, shorted=False)


SCATTERED = [finger(2.0, 0.0), finger(0.0, 0.004), finger(1.0, 10.005), finger(1.0, 0.005), finger(0.0, 10.0)]


@pytest.mark.parametrize("order", [SCATTERED, SCATTERED[::-1]], ids=["forward", "reverse"])
def test_rows_group_within_one_grid_step_and_sort_by_x(order):
    rows = _rows(order, KIT.grid_um)
    assert [[(item.x_um, item.y_um) for item in row] for row in rows] == [
        [(0.0, 0.004), (1.0, 0.005), (2.0, 0.0)],
        [(0.0, 10.0), (1.0, 10.005)],
    ]


def test_rows_split_beyond_one_grid_step():
    rows = _rows([finger(1.0, 0.006), finger(0.0, 0.0)], KIT.grid_um)
    assert [[item.x_um for item in row] for row in rows] == [[0.0], [1.0]]


def test_centroid():
    assert _centroid([finger(0.0, 0.0), finger(2.0, 0.0), finger(1.0, 3.0)]) == pytest.approx((1.0, 1.0))


# terminal matching
@pytest.mark.parametrize("found, wanted, expected", [
    ("INP", "INP", True),
    ("INN", "INP", False),
    (None, "TN", True),
    (None, "INP", False),
])
def test_same(found, wanted, expected):
    assert _same(found, wanted, PAIR_N_PORTS) is expected


M1N = SchematicDevice("M1N", "n", "DN1", "INP", "TN", 4)


@pytest.mark.parametrize("layout_finger, expected", [
    (finger(0.0, 0.0, source=None, drain="DN1"), True),
    (finger(0.0, 0.0, source="DN1", drain=None), True),
    (finger(0.0, 0.0, polarity="p"), False),
    (finger(0.0, 0.0, gate="INN"), False),
    (finger(0.0, 0.0, gate=None), False),
    (finger(0.0, 0.0, source=None, drain=None), False),
], ids=["as_drawn", "source_drain_swap", "polarity", "other_gate", "unlabelled_port", "unlabelled_drain"])
def test_terminals_match(layout_finger, expected):
    assert _terminals_match(layout_finger, M1N, PAIR_N_PORTS) is expected


# schematic reading
def write_schematic(tmp_path, *lines):
    path = tmp_path / "cmp_pair_n.spice"
    path.write_text("\n".join(["* cmp_pair_n unit schematic", f".subckt cmp_pair_n {' '.join(PAIR_N_PORTS)}",
                               *lines]) + "\n")
    return path


def m1n_line(finger_number, drain="DN1", model=KIT.nmos_model):
    return f"XM1N_{finger_number} {drain} INP TN VSS {model} w=2u l=2u ng=1"


def test_schematic_counts_fingers(tmp_path):
    schematic = read_schematic(write_schematic(tmp_path, m1n_line(1), m1n_line(2), ".ends"), MODELS)
    assert schematic.cell == "cmp_pair_n"
    assert schematic.ports == PAIR_N_PORTS
    assert schematic.devices == {"M1N": SchematicDevice("M1N", "n", "DN1", "INP", "TN", 2)}


def test_schematic_finger_on_other_nets_fails(tmp_path):
    path = write_schematic(tmp_path, m1n_line(1), m1n_line(2, drain="DN2"), ".ends")
    with pytest.raises(StructureError, match="other nets than its first finger"):
        read_schematic(path, MODELS)


def test_schematic_without_ends_fails(tmp_path):
    with pytest.raises(StructureError, match="no complete subcircuit"):
        read_schematic(write_schematic(tmp_path, m1n_line(1), m1n_line(2)), MODELS)


def test_schematic_unknown_model_fails(tmp_path):
    path = write_schematic(tmp_path, m1n_line(1, model="sg13_hv_nmos"), ".ends")
    with pytest.raises(StructureError, match="line not understood"):
        read_schematic(path, MODELS)
