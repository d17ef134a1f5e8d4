import dataclasses
import importlib.util
import subprocess
import sys
from pathlib import Path

import pytest

from dibso.area import cell_area_um2, comparator_area_um2
from dibso.cells import CELL_PLANS
from dibso.units import DataError, DeviceSize, read_sizing

SIZINGS = {
    ("ihp-sg13g2", "committed"): "designs/comparator/sg13g2.json",
    ("sky130", "committed"): "designs/comparator/sky130.json",
    ("ihp-sg13g2", "other"): "tests/cases/area/sg13g2_other.json",
    ("sky130", "other"): "tests/cases/area/sky130_other.json",
}

# bounding boxes of the drawn row cells and the compact bias in um2, from the builds and the measuring
# script in the records Area estimate against the drawn cells and, for the committed sky130A cells,
# Delay routes on the sky130A schematic with the self-cascode bias:
# $PYTHON_EXE tests/cases/cell_areas.py ihp-sg13g2=/tmp/area_sg13g2 sky130=/tmp/area_sky130, and the same
# with the other sizings through --sizing
DRAWN_UM2 = {
    ("ihp-sg13g2", "committed"): {"cmp_pair_n": 927.95, "cmp_pair_p": 633.12, "cmp_mirror": 544.69,
                                  "cmp_latch": 802.70, "cmp_bias": 619.25},
    ("sky130", "committed"): {"cmp_pair_n": 671.47, "cmp_pair_p": 1284.48, "cmp_mirror": 608.24,
                              "cmp_latch": 738.72},
    ("ihp-sg13g2", "other"): {"cmp_pair_n": 887.31, "cmp_pair_p": 747.91, "cmp_latch": 387.97,
                              "cmp_bias": 531.90},
    ("sky130", "other"): {"cmp_pair_n": 760.49, "cmp_pair_p": 727.31, "cmp_latch": 272.72},
}
TOLERANCE = 0.01
MEASURE_SCRIPT = Path(__file__).parent / "cases" / "cell_areas.py"

DRAWN_CASES = [pytest.param(kit, sizing, cell, area, id=f"{kit}-{sizing}-{cell}")
               for (kit, sizing), areas in DRAWN_UM2.items() for cell, area in areas.items()]


def sizes_of(root, kit, cell, sizing="committed"):
    return dict(read_sizing(root / SIZINGS[(kit, sizing)]).cells[cell].devices)


def resized(sizes, devices, **fields):
    return {**sizes, **{name: dataclasses.replace(sizes[name], **fields) for name in devices}}


@pytest.mark.parametrize("kit, sizing, cell, drawn", DRAWN_CASES)
def test_estimate_against_drawn_cell(root, kit, sizing, cell, drawn):
    estimate = cell_area_um2(kit, cell, sizes_of(root, kit, cell, sizing))
    assert estimate == pytest.approx(drawn, rel=TOLERANCE)


def test_comparator_holds_every_cell(root, each_kit):
    kit, _, sizing_path = each_kit
    areas = comparator_area_um2(kit.name, read_sizing(sizing_path))
    cells = [instance.cell for instance in CELL_PLANS["comparator"].instances]
    assert list(areas) == cells + ["comparator"]
    assert areas["comparator"] > sum(areas[cell] for cell in cells)


# (cell, devices changed together, field, smaller, larger); a matched group shares one size
GROWTH = [
    pytest.param("cmp_pair_n", ("M1N", "M2N"), "fingers", 4, 8, id="pair-fingers"),
    pytest.param("cmp_pair_n", ("MTAIL", "MTC"), "width_um", 2.0, 3.0, id="pair-width"),
    pytest.param("cmp_latch", ("M10", "M11", "M12", "M13"), "length_um", 4.0, 5.0, id="latch-length"),
    pytest.param("cmp_bias", ("MS3",), "fingers", 1, 2, id="bias-fingers"),
    pytest.param("cmp_bias", ("MN2",), "width_um", 4.0, 5.0, id="bias-width"),
    pytest.param("cmp_buffer", ("MB1",), "length_um", 6.0, 8.0, id="buffer-length"),
]


@pytest.mark.parametrize("cell, devices, field, smaller, larger", GROWTH)
@pytest.mark.parametrize("order", ["rising", "falling"])
def test_area_grows_with_size(root, cell, devices, field, smaller, larger, order):
    sizes = sizes_of(root, "ihp-sg13g2", cell)
    first, second = (smaller, larger) if order == "rising" else (larger, smaller)
    before = cell_area_um2("ihp-sg13g2", cell, resized(sizes, devices, **{field: first}))
    after = cell_area_um2("ihp-sg13g2", cell, resized(sizes, devices, **{field: second}))
    assert (after - before) * (second - first) > 0


def test_odd_fingers_of_matched_device_fail(root):
    sizes = resized(sizes_of(root, "ihp-sg13g2", "cmp_pair_n"), ("M1N", "M2N"), fingers=5)
    with pytest.raises(DataError, match="multiple of 2"):
        cell_area_um2("ihp-sg13g2", "cmp_pair_n", sizes)


def test_width_at_kit_minimum_passes_and_just_below_fails(root):
    sizes = sizes_of(root, "ihp-sg13g2", "cmp_bias")
    assert cell_area_um2("ihp-sg13g2", "cmp_bias", resized(sizes, ("MS1",), width_um=0.15)) > 0
    with pytest.raises(DataError, match="below the kit minimum"):
        cell_area_um2("ihp-sg13g2", "cmp_bias", resized(sizes, ("MS1",), width_um=0.145))


def test_unequal_widths_in_a_group_fail_in_both_orders(root):
    sizes = sizes_of(root, "ihp-sg13g2", "cmp_pair_n")
    for devices in (("M1N",), ("M2N",)):
        with pytest.raises(DataError, match="one finger width"):
            cell_area_um2("ihp-sg13g2", "cmp_pair_n", resized(sizes, devices, width_um=8.0))


def test_missing_device_fails(root):
    sizes = sizes_of(root, "ihp-sg13g2", "cmp_pair_n")
    del sizes["M2N"]
    with pytest.raises(DataError, match="M2N is missing"):
        cell_area_um2("ihp-sg13g2", "cmp_pair_n", sizes)


def test_extra_device_fails(root):
    sizes = sizes_of(root, "ihp-sg13g2", "cmp_pair_n")
    sizes["M3N"] = sizes["M1N"]
    with pytest.raises(DataError, match="M3N is not a device of cmp_pair_n"):
        cell_area_um2("ihp-sg13g2", "cmp_pair_n", sizes)


def test_unknown_kit_fails(root):
    with pytest.raises(DataError, match="unknown kit 'nokit'"):
        cell_area_um2("nokit", "cmp_pair_n", sizes_of(root, "ihp-sg13g2", "cmp_pair_n"))


@pytest.mark.parametrize("value", [{"width_um": 2.0, "length_um": 2.0, "fingers": 4},
                                   DeviceSize("2", 2.0, 4), DeviceSize(2.0, 2.0, 0)],
                         ids=["table", "text-width", "no-fingers"])
def test_wrong_type_fails(root, value):
    sizes = {**sizes_of(root, "ihp-sg13g2", "cmp_pair_n"), "MTAIL": value}
    with pytest.raises(DataError, match="MTAIL"):
        cell_area_um2("ihp-sg13g2", "cmp_pair_n", sizes)


def test_comparator_refuses_sizing_of_other_kit(root):
    sizing = read_sizing(root / SIZINGS[("sky130", "committed")])
    with pytest.raises(DataError, match="kit is 'sky130', not 'ihp-sg13g2'"):
        comparator_area_um2("ihp-sg13g2", sizing)


def test_estimate_runs_without_klayout(root):
    code = "import sys, dibso.area; sys.exit('klayout' in sys.modules)"
    assert subprocess.run([sys.executable, "-c", code], cwd=root).returncode == 0


@pytest.fixture(scope="module")
def measure():
    spec = importlib.util.spec_from_file_location("cell_areas", MEASURE_SCRIPT)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def write_gds(path, boxes_by_cell):
    import klayout.db as db

    layout = db.Layout()
    layout.dbu = 0.001
    layer = layout.layer(1, 0)
    for name, boxes in boxes_by_cell.items():
        cell = layout.create_cell(name)
        for box in boxes:
            cell.shapes(layer).insert(db.Box(*box))
    layout.write(str(path))
    return path


def test_measure_reads_bounding_box(measure, tmp_path):
    path = write_gds(tmp_path / "cell.gds", {"cell": [(0, 0, 2000, 1000), (500, 500, 1500, 3000)]})
    assert measure.drawn_box_um(path) == pytest.approx((2.0, 3.0))


@pytest.mark.parametrize("boxes_by_cell, message", [
    (None, "no layout"),
    ({"first": [(0, 0, 10, 10)], "second": [(0, 0, 10, 10)]}, "2 top cells"),
    ({"cell": []}, "is empty"),
], ids=["missing", "two-tops", "empty"])
def test_measure_refuses_bad_layout(measure, tmp_path, boxes_by_cell, message):
    path = tmp_path / "cell.gds"
    if boxes_by_cell is not None:
        write_gds(path, boxes_by_cell)
    with pytest.raises(measure.MeasureError, match=message):
        measure.drawn_box_um(path)


@pytest.mark.parametrize("word", ["nokit=/tmp", "sky130", "sky130=", "NOFOLDER"])
def test_measure_refuses_garbled_build(measure, word, capsys):
    assert measure.main([word]) == 1
    assert "is not KIT=PATH" in capsys.readouterr().err


def test_measure_fails_without_layouts(measure, tmp_path, capsys):
    assert measure.main([f"sky130={tmp_path}"]) == 1
    assert "cmp_pair_n.gds: no layout" in capsys.readouterr().err
