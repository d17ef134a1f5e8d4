import json

import pytest

from dibso.cells import CELL_PLANS, cell_devices
from dibso.kits import kit_named
from dibso.units import DataError, read_sizing, sizing_from

PAIR = "cmp_pair_n"

# limit cases on cmp_pair_n as (devices, field, at the limit, just past it, message)
TAIL = ("MTC", "MTAIL")
LIMITS = [
    pytest.param(TAIL, "width_um", 0.15, 0.145, "below the kit minimum", id="width"),
    pytest.param(TAIL, "length_um", 0.13, 0.125, "below the kit minimum", id="length"),
    pytest.param(TAIL, "width_um", 0.155, 0.1525, "off the 0.005 um grid", id="grid"),
    pytest.param(("M1N", "M2N"), "fingers", 6, 5, "multiple of 2", id="fingers"),
]


def check(table, kit, cell=PAIR):
    return cell_devices(cell, sizing_from(table, "case.json"), kit)


def change(table, devices, field, value):
    for device in devices:
        table["cells"][PAIR][device][field] = value


@pytest.mark.parametrize("cell", CELL_PLANS)
def test_committed_sizing_passes(each_kit, cell):
    kit, _, sizing_path = each_kit
    sizing = read_sizing(sizing_path)
    devices = cell_devices(cell, sizing, kit)
    assert [device.name for device in devices] == [terminals.name for terminals in CELL_PLANS[cell].terminals]
    assert all(device.size == sizing.cells[cell].devices[device.name] for device in devices)


# the ihp-sg13g2 table relabelled as sky130, at that kit's minimum and just below it
@pytest.mark.parametrize("field, limit, past", [("width_um", 0.42, 0.415), ("length_um", 0.15, 0.145)])
def test_sky130_minimum(table, field, limit, past):
    table["kit"] = "sky130"
    kit = kit_named("sky130")
    change(table, TAIL, field, limit)
    checked = {device.name: device.size for device in check(table, kit)}
    assert getattr(checked["MTAIL"], field) == limit
    change(table, TAIL, field, past)
    with pytest.raises(DataError, match="below the kit minimum"):
        check(table, kit)


@pytest.mark.parametrize("devices, field, limit, past, message", LIMITS)
def test_at_limit_passes(table, kit, devices, field, limit, past, message):
    change(table, devices, field, limit)
    checked = {device.name: device.size for device in check(table, kit)}
    assert all(getattr(checked[device], field) == limit for device in devices)


@pytest.mark.parametrize("devices, field, limit, past, message", LIMITS)
def test_past_limit_fails(table, kit, devices, field, limit, past, message):
    change(table, devices, field, past)
    with pytest.raises(DataError, match=message) as error:
        check(table, kit)
    assert f"cells.{PAIR}.{devices[0]}.{field}" in str(error.value)


def test_missing_device_fails(table, kit):
    del table["cells"][PAIR]["M2N"]
    with pytest.raises(DataError, match=f"cells.{PAIR}.M2N is missing"):
        check(table, kit)


def test_extra_device_fails(table, kit):
    table["cells"][PAIR]["M3N"] = dict(table["cells"][PAIR]["M1N"])
    with pytest.raises(DataError, match=f"cells.{PAIR}.M3N is not a device of {PAIR}"):
        check(table, kit)


def test_missing_cell_fails(table, kit):
    del table["cells"]["cmp_latch"]
    with pytest.raises(DataError, match="cells.cmp_latch is missing"):
        check(table, kit, "cmp_latch")


def test_other_kit_fails(table, kit):
    table["kit"] = "nokit"
    with pytest.raises(DataError, match="'nokit'"):
        check(table, kit)


def test_lengths_differ_in_pair_fails(table, kit):
    table["cells"][PAIR]["M1N"]["length_um"] = table["cells"][PAIR]["M2N"]["length_um"] + 1.0
    with pytest.raises(DataError, match="M1N, M2N share rows"):
        check(table, kit)


def test_lengths_differ_in_latch_fails(table, kit):
    table["cells"]["cmp_latch"]["M13"]["length_um"] = 1.0
    with pytest.raises(DataError, match="M10, M12, M11, M13 share rows"):
        check(table, kit, "cmp_latch")


@pytest.mark.parametrize("step_um", [0.005, -0.005])
def test_a_finger_width_apart_in_the_latch_fails(table, kit, step_um):
    latch = table["cells"]["cmp_latch"]
    latch["M12"]["width_um"] = latch["M10"]["width_um"] + step_um
    with pytest.raises(DataError, match="M10, M12, M11, M13 set their ratio by finger count"):
        check(table, kit, "cmp_latch")


def test_the_first_cut_latch_ratio_by_width_is_refused(root, kit):
    import json

    first_cut = json.loads((root / "tests" / "cases" / "first_cut" / "sg13g2.json").read_text())
    with pytest.raises(DataError, match="one finger width"):
        check(first_cut, kit, "cmp_latch")


def test_odd_fingers_alone_fails(table, kit):
    table["cells"][PAIR]["MTAIL"]["fingers"] = 3
    with pytest.raises(DataError, match="multiple of 2"):
        check(table, kit)


# latch finger counts
@pytest.mark.parametrize("fingers, accepted", [(6, True), (7, False)])
def test_latch_finger_count(each_kit, fingers, accepted):
    kit, _, sizing_path = each_kit
    table = json.loads(sizing_path.read_text())
    for device in ("M11", "M12"):
        table["cells"]["cmp_latch"][device]["fingers"] = fingers
    if accepted:
        checked = {device.name: device.size.fingers for device in check(table, kit, "cmp_latch")}
        assert checked["M11"] == checked["M12"] == fingers
    else:
        with pytest.raises(DataError, match=f"cells.cmp_latch.M12.fingers must be a multiple of 2 .*found {fingers}"):
            check(table, kit, "cmp_latch")
