import json
import shutil
import subprocess
from pathlib import Path

import klayout.db as db
import pytest

from dibso.cells import CELL_PLANS, DRAWN_CELLS, cell_plan
from dibso.layout.lef import direction

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "dibso" / "layout" / "lef.py"
OUTLINE_SCRIPT = Path(__file__).parent / "cases" / "gds_outline.py"

# LEF name, drawing and pin layer of each metal the cells draw
METALS = {
    "ihp-sg13g2": {"Metal1": ((8, 0), (8, 2)), "Metal2": ((10, 0), (10, 2)),
                   "Metal3": ((30, 0), (30, 2)), "Metal4": ((50, 0), (50, 2))},
    "sky130": {"li1": ((67, 20), (67, 16)), "met1": ((68, 20), (68, 16)), "met2": ((69, 20), (69, 16))},
}
PORT_METAL = {"ihp-sg13g2": "Metal3", "sky130": "met2"}

# ihp-sg13g2 layers of the hand-drawn cells
METAL1, METAL1_PIN = (8, 0), (8, 2)
METAL3, METAL3_PIN, METAL3_LABEL = (30, 0), (30, 2), (30, 25)
METAL4, METAL4_PIN, METAL4_LABEL = (50, 0), (50, 2), (50, 25)


def read_lef(text):
    """The one macro of a LEF written one statement a line, with its boxes in um."""
    macro, pin, shapes, layer = None, None, None, None
    for line in text.splitlines():
        words = line.split("#")[0].replace(";", " ").split()
        if not words or (macro is None and words[0] != "MACRO"):
            continue
        key = words[0]
        if key == "MACRO":
            macro = {"name": words[1], "pins": {}, "obstructions": []}
        elif key == "PIN":
            pin = macro["pins"][words[1]] = {"shapes": []}
        elif key == "PORT":
            shapes = pin["shapes"]
        elif key == "OBS":
            shapes = macro["obstructions"]
        elif key == "END" and shapes is not None:
            shapes = None
        elif key == "END" and pin is not None:
            pin = None
        elif key == "END":
            return macro
        elif key == "LAYER":
            layer = words[1]
        elif key == "RECT":
            shapes.append((layer, db.DBox(*(float(word) for word in words[1:5]))))
        elif key in ("DIRECTION", "USE"):
            pin[key.lower()] = words[1]
        elif key in ("SIZE", "ORIGIN", "CLASS"):
            macro[key.lower()] = [float(word) if key != "CLASS" else word for word in words[1:] if word != "BY"]
    raise AssertionError("the macro has no END")


def outline_of(macro):
    width, height = macro["size"]
    x, y = macro["origin"]
    return db.DBox(-x, -y, width - x, height - y)


def run_script(gds, output, cell="cmp_latch", kit="ihp-sg13g2"):
    command = ["klayout", "-zz", "-rd", f"kit={kit}", "-rd", f"cell={cell}", "-rd", f"gds={gds}",
               "-rd", f"output={output}", "-r", str(SCRIPT)]
    return subprocess.run(command, capture_output=True, text=True, timeout=120)


def hand_drawn(path, ports, cell="cmp_latch", extra=()):
    """A cell with one Metal3 trunk, pin and label per port and a Metal1 pin shape that no label names."""
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell(cell)
    top.shapes(layout.layer(*METAL1)).insert(db.Box(0, 0, 4000, 300))
    top.shapes(layout.layer(*METAL1_PIN)).insert(db.Box(100, 0, 400, 300))
    for number, port in enumerate(ports):
        x = 500 + 600 * number
        top.shapes(layout.layer(*METAL3)).insert(db.Box(x, 0, x + 300, 3000))
        top.shapes(layout.layer(*METAL3_PIN)).insert(db.Box(x, 2400, x + 300, 3000))
        top.shapes(layout.layer(*METAL3_LABEL)).insert(db.Text(port, db.Trans(x + 150, 2700)))
    for layer, shape in extra:
        top.shapes(layout.layer(*layer)).insert(shape)
    layout.write(str(path))
    return path


def error_lines(result):
    return result.stderr.strip().splitlines()


@pytest.fixture(scope="module")
def built(root, each_kit, tmp_path_factory):
    assert shutil.which("make") and shutil.which("klayout")
    kit, short_name, sizing_path = each_kit
    folder = tmp_path_factory.mktemp(f"lef_{short_name}")
    targets = [str(folder / f"{cell}.lef") for cell in DRAWN_CELLS]
    command = ["make", "-f", str(root / "Makefile"), f"KIT={kit.name}", f"SIZING={sizing_path}", *targets]
    result = subprocess.run(command, cwd=root, capture_output=True, text=True, timeout=600)
    assert result.returncode == 0, result.stderr
    return kit, folder


@pytest.mark.parametrize("cell", DRAWN_CELLS)
def test_every_port_is_a_pin_with_a_rectangle_inside_the_size(built, cell):
    kit, folder = built
    macro = read_lef((folder / f"{cell}.lef").read_text())
    assert macro["name"] == cell
    assert macro["class"] == ["BLOCK"]
    assert list(macro["pins"]) == list(CELL_PLANS[cell].ports)
    outline = outline_of(macro)
    for pin in macro["pins"].values():
        assert pin["shapes"]
        for layer, box in pin["shapes"]:
            assert layer == PORT_METAL[kit.name]
            assert outline.contains(box.p1) and outline.contains(box.p2)


@pytest.mark.parametrize("cell", DRAWN_CELLS)
def test_size_is_the_bounding_box_of_a_second_read(built, cell):
    _, folder = built
    macro = read_lef((folder / f"{cell}.lef").read_text())
    result = subprocess.run(["klayout", "-zz", "-rd", f"gds={folder / f'{cell}.gds'}", "-r", str(OUTLINE_SCRIPT)],
                            capture_output=True, text=True, timeout=120, check=True)
    left, bottom, right, top = json.loads(result.stdout.strip().splitlines()[-1])
    assert macro["size"] == pytest.approx([right - left, top - bottom], abs=1e-6)
    assert macro["origin"] == pytest.approx([-left, -bottom], abs=1e-6)


@pytest.mark.parametrize("cell", DRAWN_CELLS)
def test_pins_and_obstructions_cover_the_metal_without_overlap(built, cell):
    kit, folder = built
    macro = read_lef((folder / f"{cell}.lef").read_text())
    layout = db.Layout()
    layout.read(str(folder / f"{cell}.gds"))
    top = layout.top_cell()

    def region(boxes):
        return db.Region([box.to_itype(layout.dbu) for box in boxes]).merged()

    for name, layers in METALS[kit.name].items():
        drawn = db.Region()
        for layer in layers:
            index = layout.find_layer(*layer)
            if index is not None:
                drawn += db.Region(top.begin_shapes_rec(index))
        pins = region([box for pin in macro["pins"].values() for layer, box in pin["shapes"] if layer == name])
        obstructions = region([box for layer, box in macro["obstructions"] if layer == name])
        assert ((pins + obstructions) ^ drawn.merged()).is_empty(), name
        assert (pins & obstructions).is_empty(), name


def test_supplies_are_power_and_ground(built):
    _, folder = built
    for cell in DRAWN_CELLS:
        pins = read_lef((folder / f"{cell}.lef").read_text())["pins"]
        assert {name: pin["use"] for name, pin in pins.items()} == {
            port: {"VDD": "POWER", "VSS": "GROUND"}.get(port, "SIGNAL") for port in CELL_PLANS[cell].ports}
        assert all(pins[port]["direction"] == "INOUT" for port in ("VDD", "VSS") if port in pins)


@pytest.mark.parametrize("cell, port, expected", [
    ("cmp_pair_n", "INP", "INPUT"),
    ("cmp_pair_n", "VBN", "INPUT"),
    ("cmp_pair_n", "DN1", "OUTPUT"),
    ("cmp_pair_n", "VSS", "INOUT"),
    ("cmp_mirror", "DN1", "INOUT"),
    ("cmp_mirror", "OP", "OUTPUT"),
    ("cmp_latch", "OP", "INOUT"),
    ("comparator", "INN", "INPUT"),
    ("comparator", "OUT", "OUTPUT"),
])
def test_direction_follows_the_terminals_reached(cell, port, expected):
    assert direction(cell_plan(cell), port) == expected


@pytest.mark.parametrize("short_name", ["sg13g2", "sky130"])
def test_committed_views_say_who_wrote_them(root, short_name):
    for cell in DRAWN_CELLS:
        first = (root / "designs" / "comparator" / short_name / f"{cell}.lef").read_text().splitlines()[0]
        assert first == f"# written by dibso build from {cell}.gds"


def test_hand_drawn_cell_gives_its_pins_and_obstructions(tmp_path):
    result = run_script(hand_drawn(tmp_path / "cmp_latch.gds", ["OP", "ON", "VSS"]), tmp_path / "cmp_latch.lef")
    assert result.returncode == 0, result.stderr
    macro = read_lef((tmp_path / "cmp_latch.lef").read_text())
    assert {name: pin["shapes"] for name, pin in macro["pins"].items()} == {
        "OP": [("Metal3", db.DBox(0.5, 2.4, 0.8, 3.0))],
        "ON": [("Metal3", db.DBox(1.1, 2.4, 1.4, 3.0))],
        "VSS": [("Metal3", db.DBox(1.7, 2.4, 2.0, 3.0))],
    }
    # the unlabelled Metal1 pin shape is metal like any other
    assert ("Metal1", db.DBox(0, 0, 4, 0.3)) in macro["obstructions"]
    assert macro["size"] == [4.0, 3.0]


def test_missing_port_pin_fails_with_one_line(tmp_path):
    output = tmp_path / "cmp_latch.lef"
    output.write_text("an earlier build\n")
    result = run_script(hand_drawn(tmp_path / "cmp_latch.gds", ["OP", "ON"]), output)
    assert result.returncode != 0
    assert error_lines(result) == ["lef: cmp_latch: cmp_latch.gds has no pin for port VSS"]
    assert not output.exists()


def test_label_without_pin_shape_is_no_pin(tmp_path):
    label = (METAL3_LABEL, db.Text("VSS", db.Trans(2000, 1000)))
    trunk = (METAL3, db.Box(1700, 0, 2300, 3000))
    result = run_script(hand_drawn(tmp_path / "cmp_latch.gds", ["OP", "ON"], extra=[label, trunk]),
                        tmp_path / "cmp_latch.lef")
    assert error_lines(result) == ["lef: cmp_latch: cmp_latch.gds has no pin for port VSS"]
    assert not (tmp_path / "cmp_latch.lef").exists()


def test_pin_one_grid_step_off_its_metal_fails(tmp_path):
    past = (METAL3_PIN, db.Box(1700, 2400, 2005, 3000))
    label = (METAL3_LABEL, db.Text("VSS", db.Trans(1850, 2700)))
    trunk = (METAL3, db.Box(1700, 0, 2000, 3000))
    result = run_script(hand_drawn(tmp_path / "cmp_latch.gds", ["OP", "ON"], extra=[trunk, past, label]),
                        tmp_path / "cmp_latch.lef")
    assert error_lines(result) == ["lef: cmp_latch: the Metal3 pin VSS at (1.700, 2.400) um is not on Metal3 drawing"]
    assert not (tmp_path / "cmp_latch.lef").exists()


def test_pin_of_no_port_fails(tmp_path):
    result = run_script(hand_drawn(tmp_path / "cmp_latch.gds", ["OP", "ON", "VSS", "TN"]), tmp_path / "cmp_latch.lef")
    assert error_lines(result) == ["lef: cmp_latch: the Metal3 pin TN is no port of cmp_latch"]


def test_two_labels_on_one_pin_fail(tmp_path):
    second = (METAL3_LABEL, db.Text("ON", db.Trans(650, 2500)))
    result = run_script(hand_drawn(tmp_path / "cmp_latch.gds", ["OP", "ON", "VSS"], extra=[second]),
                        tmp_path / "cmp_latch.lef")
    assert error_lines(result) == ["lef: cmp_latch: the Metal3 pin at (0.500, 2.400) um carries the labels ON, OP"]


def test_port_on_the_fourth_metal(tmp_path):
    extra = [(METAL4, db.Box(2300, 0, 2600, 3000)), (METAL4_PIN, db.Box(2300, 2400, 2600, 3000)),
             (METAL4_LABEL, db.Text("VSS", db.Trans(2450, 2700)))]
    result = run_script(hand_drawn(tmp_path / "cmp_latch.gds", ["OP", "ON"], extra=extra), tmp_path / "cmp_latch.lef")
    assert result.returncode == 0, result.stderr
    pins = read_lef((tmp_path / "cmp_latch.lef").read_text())["pins"]
    assert pins["VSS"]["shapes"] == [("Metal4", db.DBox(2.3, 2.4, 2.6, 3.0))]


def test_other_top_cell_fails(tmp_path):
    result = run_script(hand_drawn(tmp_path / "cmp_latch.gds", ["OP", "ON", "VSS"], cell="latch"),
                        tmp_path / "cmp_latch.lef")
    assert error_lines(result) == [f"lef: cmp_latch: {tmp_path / 'cmp_latch.gds'} has the top cells latch, "
                                   "not cmp_latch alone"]


def test_missing_gds_fails(tmp_path):
    result = run_script(tmp_path / "cmp_latch.gds", tmp_path / "cmp_latch.lef")
    assert result.returncode != 0
    assert error_lines(result) == [f"lef: cmp_latch: there is no layout {tmp_path / 'cmp_latch.gds'}"]
    assert not (tmp_path / "cmp_latch.lef").exists()


def test_garbled_gds_fails(tmp_path):
    gds = hand_drawn(tmp_path / "cmp_latch.gds", ["OP", "ON", "VSS"])
    gds.write_bytes(gds.read_bytes()[:200])
    result = run_script(gds, tmp_path / "cmp_latch.lef")
    assert result.returncode != 0
    lines = error_lines(result)
    assert len(lines) == 1 and lines[0].startswith(f"lef: cmp_latch: {gds} is not a readable GDS")
    assert not (tmp_path / "cmp_latch.lef").exists()


def test_unknown_kit_fails(tmp_path):
    result = run_script(hand_drawn(tmp_path / "cmp_latch.gds", ["OP", "ON", "VSS"]), tmp_path / "cmp_latch.lef",
                        kit="nokit")
    assert error_lines(result) == ["lef: no LEF layers for kit 'nokit'"]


def test_make_stops_on_a_missing_pin(root, tmp_path):
    hand_drawn(tmp_path / "cmp_latch.gds", ["OP", "VSS"])
    target = tmp_path / "cmp_latch.lef"
    result = subprocess.run(["make", "-f", str(root / "Makefile"), "KIT=ihp-sg13g2", str(target)],
                            cwd=root, capture_output=True, text=True, timeout=120)
    assert result.returncode != 0
    assert "lef: cmp_latch: cmp_latch.gds has no pin for port ON" in error_lines(result)
    assert not target.exists()
