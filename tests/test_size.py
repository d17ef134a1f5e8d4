import dataclasses
import json
import math
from pathlib import Path

import pytest

from dibso.cli import main
from dibso.kits import kit_named
from dibso.model import HeadroomError, device_data, input_drain_headroom, refuse_without_headroom
from dibso.size import (FoldTable, KNOBS, RowCheck, apply_choice, choice_of, evaluate, scale_area,
                        size_comparator, worst_checks)
from dibso.spec import Bound, read_specification
from dibso.units import DataError, read_sizing

ROOT = Path(__file__).resolve().parents[1]
SPEC = ROOT / "specs" / "supply_monitor.toml"
DATA = ROOT / "data"


@pytest.fixture(scope="module")
def ihp():
    kit = kit_named("ihp-sg13g2")
    return kit, read_sizing(ROOT / "designs" / "comparator" / "sg13g2.json"), FoldTable(kit, DATA)


@pytest.fixture(scope="module")
def typical(ihp):
    kit, sizing, folds = ihp
    return evaluate(kit, sizing, read_specification(SPEC), DATA, folds, refuse=False)


def with_limit(specification, row, bound):
    return dataclasses.replace(specification, limits={**specification.limits, row: bound})


# a limit just past the predicted worst value of each row

def bounds_either_side(bound, check):
    """The limit moved so that the worst check lands just inside and just outside its asked margin."""
    required = check.required
    if bound.minimum is None:
        exact = check.value / (1 - required)
        return Bound(None, exact * 1.01), Bound(None, exact * 0.99)
    # narrow a window equally from both ends; the worst check stays the worst
    width = bound.maximum - bound.minimum
    exact = (check.margin - required) * width / (1 - 2 * required)
    step = 0.005 * width
    return (Bound(bound.minimum + exact - step, bound.maximum - exact + step),
            Bound(bound.minimum + exact + step, bound.maximum - exact - step))


JUDGED_ROWS = ["supply_current", "delay", "area", "hysteresis", "offset_sigma_stretch_0v8", "hysteresis_samples", "hysteresis_samples_extremes",
               *(f"offset_{kind}{where}_0v{tenths}" for kind in ("sigma", "spread") for where in ("", "_extremes")
                 for tenths in (4, 6, 8))]


@pytest.mark.parametrize("row", JUDGED_ROWS)
def test_a_limit_just_past_the_worst_value_is_missed(ihp, typical, row):
    kit, sizing, folds = ihp
    specification = read_specification(SPEC)
    worst = worst_checks(typical.checks)[row]
    inside, outside = bounds_either_side(specification.limits[row], worst)
    met = evaluate(kit, sizing, with_limit(specification, row, inside), DATA, folds, refuse=False)
    missed = evaluate(kit, sizing, with_limit(specification, row, outside), DATA, folds, refuse=False)
    assert worst_checks(met.checks)[row].met
    assert not worst_checks(missed.checks)[row].met


def test_every_row_of_the_specification_but_the_nominal_offset_is_judged(typical):
    judged = {check.row for check in typical.checks}
    assert set(read_specification(SPEC).limits) - judged == {"offset_nominal"}


# worst of unequal values in both orders

def test_the_worst_check_of_a_row_is_picked_in_either_order():
    near = RowCheck("delay", "ss_cold, 0.4 V", 80.0, 0.2, 0.15)
    far = RowCheck("delay", "ss_cold, 0.8 V", 95.0, 0.05, 0.15)
    assert worst_checks([near, far])["delay"] is far
    assert worst_checks([far, near])["delay"] is far


def test_the_shortfall_of_a_row_is_its_greatest_in_either_order(typical):
    small = RowCheck("supply_current", "tt", 22.0, 0.12, 0.15)
    large = RowCheck("supply_current", "ff_hot", 26.0, -0.04, 0.15)
    for order in ([small, large], [large, small]):
        evaluation = dataclasses.replace(typical, checks=tuple(order))
        assert evaluation.row_shortfalls()["supply_current"] == pytest.approx(0.19)
        assert evaluation.key[0] == 1


# headroom refusal

def test_the_input_device_is_refused_at_ss_cold_with_the_mirror_diode_at_0v64(ihp):
    kit, sizing, _ = ihp
    nmos = device_data(kit.name, "sg13_lv_nmos", DATA)
    device = sizing.cells["cmp_pair_n"].devices["M1N"]
    bias = nmos.bias("ss_cold", device.length_um, device.total_width_um, 1.2)
    check = input_drain_headroom("cmp_pair_n.M1N", "ss_cold", 0.8, kit.supply_v, bias, 0.64, 0.1)
    with pytest.raises(HeadroomError, match=r"cmp_pair_n\.M1N leaves saturation at ss_cold, 0\.8 V common mode"):
        refuse_without_headroom([check])


def test_a_weak_mirror_is_refused_with_device_corner_and_condition(ihp):
    kit, sizing, folds = ihp
    # one long finger of 1 um per mirror device raises its VSG to about 0.7 V
    narrow = dataclasses.replace(sizing.cells["cmp_mirror"].devices["M3"], width_um=1.0, length_um=4.0, fingers=2)
    cells = {**sizing.cells, "cmp_mirror": dataclasses.replace(
        sizing.cells["cmp_mirror"], devices={name: narrow for name in sizing.cells["cmp_mirror"].devices})}
    weak = dataclasses.replace(sizing, cells=cells)
    with pytest.raises(HeadroomError, match=r"cmp_pair_n\.M1N leaves saturation at \w+, 0\.\d V common mode"):
        evaluate(kit, weak, read_specification(SPEC), DATA, folds)


# search

def test_the_search_is_deterministic_and_bounded_by_its_count(ihp):
    kit, sizing, _ = ihp
    specification = read_specification(SPEC)
    first = size_comparator(kit, sizing, specification, DATA, evaluations=3)
    second = size_comparator(kit, sizing, specification, DATA, evaluations=3)
    assert first.evaluations == second.evaluations == 3
    assert dict(first.best.choice) == dict(second.best.choice)


def test_the_search_needs_an_evaluation(ihp):
    kit, sizing, _ = ihp
    with pytest.raises(DataError, match="at least one evaluation"):
        size_comparator(kit, sizing, read_specification(SPEC), DATA, evaluations=0)


def test_fold_table_follows_the_exact_fold(ihp):
    kit, sizing, folds = ihp
    latch = sizing.cells["cmp_latch"].devices
    for current in (2.3, 5.1):
        table, exact = folds("tt", latch, current), folds.exact("tt", latch, current)
        assert table.effective_ratio == pytest.approx(exact.effective_ratio, rel=0.01)
        assert sum(table.currents_ua.values()) == pytest.approx(current, rel=0.01)


# sizings

def test_unequal_fingers_in_a_matched_group_are_refused(ihp):
    _, sizing, _ = ihp
    devices = dict(sizing.cells["cmp_latch"].devices)
    devices["M11"] = dataclasses.replace(devices["M11"], fingers=devices["M12"].fingers + 2)
    cells = {**sizing.cells, "cmp_latch": dataclasses.replace(sizing.cells["cmp_latch"], devices=devices)}
    with pytest.raises(DataError, match="unequal finger counts"):
        choice_of(dataclasses.replace(sizing, cells=cells))


def test_a_choice_keeps_cells_and_device_order(ihp):
    _, sizing, _ = ihp
    choice = {**choice_of(sizing), "cross": 8}
    changed = apply_choice(sizing, choice, "test")
    assert list(changed.cells) == list(sizing.cells)
    for cell in sizing.cells:
        assert list(changed.cells[cell].devices) == list(sizing.cells[cell].devices)
    assert changed.cells["cmp_latch"].devices["M11"].fingers == 8
    assert all(knob in choice for knob in KNOBS)


def test_half_area_scales_matched_devices_by_one_over_root_two(ihp):
    kit, sizing, _ = ihp
    half = scale_area(sizing, kit, 0.5, "test")
    assert list(half.cells) == list(sizing.cells)
    for cell in sizing.cells:
        assert list(half.cells[cell].devices) == list(sizing.cells[cell].devices)
    before, after = sizing.cells["cmp_pair_n"].devices["M1N"], half.cells["cmp_pair_n"].devices["M1N"]
    assert after.width_um == pytest.approx(before.width_um / math.sqrt(2), abs=kit.grid_um)
    assert after.length_um == pytest.approx(before.length_um / math.sqrt(2), abs=kit.grid_um)
    assert after.fingers == before.fingers
    assert half.cells["cmp_pair_n"].devices["MTAIL"] == sizing.cells["cmp_pair_n"].devices["MTAIL"]
    assert half.cells["cmp_bias"] == sizing.cells["cmp_bias"]


@pytest.mark.parametrize("scale", [0.0, -0.5, 1.5, math.nan])
def test_an_area_scale_outside_zero_to_one_is_refused(ihp, scale):
    kit, sizing, _ = ihp
    with pytest.raises(DataError, match="--area-scale"):
        scale_area(sizing, kit, scale, "test")


# command line

def test_size_command_writes_a_sizing_of_the_same_cells(tmp_path):
    output = tmp_path / "sizing.json"
    # the committed ihp-sg13g2 design is refused by the hand model at ss_hot, so the sizer's own result is read
    code = main(["size", "comparator", "--kit", "ihp-sg13g2", "--spec", str(SPEC), "--no-search",
                 "--sizing", str(ROOT / "tests" / "cases" / "size" / "sg13g2.json"),
                 "--out", str(output), "--area-scale", "0.5"])
    assert code == 0
    written = json.loads(output.read_text())
    committed = json.loads((ROOT / "designs" / "comparator" / "sg13g2.json").read_text())
    assert list(written["cells"]) == list(committed["cells"])
    assert written["basis"].startswith("dibso size comparator --kit ihp-sg13g2")


def test_size_command_refuses_a_sizing_out_of_saturation(tmp_path):
    code = main(["size", "comparator", "--kit", "ihp-sg13g2", "--spec", str(SPEC), "--no-search",
                 "--out", str(tmp_path / "out.json")])
    assert code == 1
    assert not (tmp_path / "out.json").exists()


@pytest.mark.parametrize("arguments", [
    ["--kit", "nokit", "--spec", str(SPEC)],
    ["--kit", "ihp-sg13g2", "--spec", "no/such/spec.toml"],
    ["--kit", "sky130", "--spec", str(SPEC), "--sizing", str(ROOT / "designs" / "comparator" / "sg13g2.json")],
])
def test_size_command_refuses_a_bad_input(arguments, tmp_path):
    assert main(["size", "comparator", *arguments, "--no-search", "--out", str(tmp_path / "out.json")]) == 2
    assert not (tmp_path / "out.json").exists()


def test_size_command_refuses_a_garbled_specification(tmp_path):
    garbled = tmp_path / "spec.toml"
    garbled.write_text(SPEC.read_text().replace("sweep_mv = 60.0", 'sweep_mv = "sixty"'))
    assert main(["size", "comparator", "--kit", "ihp-sg13g2", "--spec", str(garbled), "--no-search",
                 "--out", str(tmp_path / "out.json")]) == 2
