import dataclasses
import importlib.util
from pathlib import Path

import pytest

from dibso.budget import (BodySweeps, comparator_delay_ns, current_at_ua, reference_current_ua, reference_point,
                          startup_current_ua, supply_branches_ua, supply_current_ua, tail_currents_ua)
from dibso.char import corners, simulator
from dibso.curves import OutputCurves
from dibso.model import device_data, table_device
from dibso.units import CellSizing, DataError, DeviceSize, read_sizing

CASES = Path(__file__).parent / "cases"
SPEC = importlib.util.spec_from_file_location("budget_comparison", CASES / "budget_comparison.py")
comparison = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(comparison)
OVERDRIVE_MV = 10.0
LOAD_FF = 50.0
# the hand reference lies this close to the bias printouts at every corner
REFERENCE_BAND = 0.10
# corners where it does not, kept as listed misses
REFERENCE_MISSES = {("ihp-sg13g2", "ff_hot")}


def bench(kit_name, folder, corner):
    return comparison.read_printout(CASES / folder / f"{kit_name}_{corner}.txt")[2]


def corner_names(kit_name):
    return [corner["name"] for corner in corners(simulator(kit_name))]


def resized(sizing, cell, device, **fields):
    devices = dict(sizing.cells[cell].devices)
    devices[device] = dataclasses.replace(devices[device], **fields)
    return dataclasses.replace(sizing, cells={**sizing.cells, cell: CellSizing(cell, devices)})


def without(sizing, cell, device):
    devices = {name: size for name, size in sizing.cells[cell].devices.items() if name != device}
    return dataclasses.replace(sizing, cells={**sizing.cells, cell: CellSizing(cell, devices)})


@pytest.fixture
def kit_sizing(each_kit):
    kit, _, sizing_path = each_kit
    return kit, read_sizing(sizing_path)


# reference

def test_reference_lies_between_0u1_and_1u_at_every_corner(kit_sizing):
    kit, sizing = kit_sizing
    currents = {corner: reference_current_ua(kit, sizing, corner) for corner in corner_names(kit.name)}
    assert all(0.1 < current < 1.0 for current in currents.values()), currents


@pytest.mark.parametrize("device", ["MR", "MSC", "MN2", "MCB"])
def test_missing_bias_device_is_named(kit_sizing, device):
    kit, sizing = kit_sizing
    with pytest.raises(DataError, match=f"cells.cmp_bias.{device} is missing"):
        reference_current_ua(kit, without(sizing, "cmp_bias", device), "tt")


def test_corner_that_is_not_a_corner_fails(kit_sizing):
    kit, sizing = kit_sizing
    with pytest.raises(DataError, match="nokit_corner"):
        reference_current_ua(kit, sizing, "nokit_corner")


def test_untabulated_length_of_mn2_fails(kit_sizing):
    kit, sizing = kit_sizing
    with pytest.raises(DataError, match="no body sweep at tt, W = 2 um, L = 1.05 um"):
        reference_current_ua(kit, resized(sizing, "cmp_bias", "MN2", length_um=1.05), "tt")


def test_mr_without_output_curves_at_its_size_fails(kit_sizing):
    kit, sizing = kit_sizing
    with pytest.raises(DataError, match="no output curves"):
        reference_current_ua(kit, resized(sizing, "cmp_bias", "MR", width_um=1.5), "tt")


@pytest.mark.parametrize("device, sense", [("MN2", 1), ("MSC", -1)])
@pytest.mark.parametrize("fewer, more", [(1, 2), (2, 1)])
def test_wider_mn2_gives_more_current_and_wider_msc_less(kit_sizing, device, sense, fewer, more):
    kit, sizing = kit_sizing
    count = sizing.cells["cmp_bias"].devices[device].fingers
    currents = {factor: reference_current_ua(kit, resized(sizing, "cmp_bias", device, fingers=factor * count), "tt")
                for factor in (fewer, more)}
    assert (sense * (currents[more] - currents[fewer]) > 0) == (fewer < more)


def test_reference_outside_the_search_bracket_fails(kit_sizing):
    kit, sizing = kit_sizing
    with pytest.raises(DataError, match="no operating point between"):
        reference_current_ua(kit, resized(sizing, "cmp_bias", "MR", fingers=2), "tt")


def test_mr_carries_mn2_and_msc_at_the_solution(kit_sizing):
    kit, sizing = kit_sizing
    point = reference_point(kit, sizing, "tt")
    triode = sizing.cells["cmp_bias"].devices["MR"]
    curves = OutputCurves(kit.name, table_device(kit.nmos_model))
    carried = curves.current_ua("tt", triode.width_um, triode.length_um, point.bias_gate_v, point.source_v)
    # MSC carries the current of MP4, a little above the reference
    assert 1.9 * point.current_ua < carried * triode.fingers < 2.1 * point.current_ua


def test_source_of_mn2_is_the_gate_difference_over_n(kit_sizing):
    kit, sizing = kit_sizing
    point = reference_point(kit, sizing, "tt")
    sweeps = BodySweeps(kit.name, device_data(kit.name, table_device(kit.nmos_model)))
    devices = sizing.cells["cmp_bias"].devices
    grounded = sweeps.gate_v("tt", devices["MN2"], point.current_ua, drain_v=point.degenerated_drain_v - point.source_v)
    assert point.source_v == pytest.approx((point.gate_v - grounded) / point.body_factor, rel=1e-3)


# body sweeps

def test_body_factor_lies_between_one_and_the_slope_factor(kit_sizing):
    kit, sizing = kit_sizing
    sweeps = BodySweeps(kit.name, device_data(kit.name, table_device(kit.nmos_model)))
    factor = sweeps.body_factor("tt", sizing.cells["cmp_bias"].devices["MN2"], 0.4)
    assert 1.05 < factor < 1.4


def test_body_factor_of_mn2_on_ihp_sg13g2_against_a_second_simulation(kit, sizing):
    # MN2 alone at 0.41 uA over 20 fingers and VDS 0.2 V, its source at 93.7 mV against ground
    # (ngspice 45, sg13g2 tt, the run Reference and tail currents of the self-cascode bias)
    sweeps = BodySweeps(kit.name, device_data(kit.name, table_device(kit.nmos_model)))
    assert sweeps.body_factor("tt", sizing.cells["cmp_bias"].devices["MN2"], 0.41) == pytest.approx(1.141, abs=0.01)


@pytest.mark.parametrize("size, message", [(DeviceSize(3.0, 2.0, 1), "no body sweep at tt, W = 3 um"),
                                           (DeviceSize(2.0, 0.5, 1), "no body sweep at tt, W = 2 um, L = 0.5 um")])
def test_untabulated_body_sweep_fails(kit_sizing, size, message):
    kit, _ = kit_sizing
    sweeps = BodySweeps(kit.name, device_data(kit.name, table_device(kit.nmos_model)))
    with pytest.raises(DataError, match=message):
        sweeps.gate_v("tt", size, 0.4)


@pytest.mark.parametrize("current", [1e-9, 1e5])
def test_current_outside_the_body_sweep_fails(kit_sizing, current):
    kit, _ = kit_sizing
    sweeps = BodySweeps(kit.name, device_data(kit.name, table_device(kit.nmos_model)))
    with pytest.raises(DataError, match="lies outside the body sweep"):
        sweeps.gate_v("tt", DeviceSize(2.0, 2.0, 1), current)


def test_missing_body_table_fails(kit_sizing, tmp_path):
    kit, _ = kit_sizing
    with pytest.raises(DataError, match="cannot read table"):
        BodySweeps(kit.name, device_data(kit.name, table_device(kit.nmos_model)), tmp_path)


# against the bias printouts, at every corner

@pytest.mark.parametrize("corner", ["tt", "ss_cold", "ss_hot", "ff_cold", "ff_hot"])
def test_reference_against_the_bench(kit_sizing, corner, request):
    kit, sizing = kit_sizing
    if (kit.name, corner) in REFERENCE_MISSES:
        request.applymarker(pytest.mark.xfail(strict=True, reason="MN1 and MSC stand at about four thermal voltages "
                                              "of VDS, where the hand NG and NSC lie 5 mV low, and the reference "
                                              "10.8% low"))
    figure = bench(kit.name, "bias_points", corner)["reference_0v6_ua"]
    assert reference_current_ua(kit, sizing, corner) == pytest.approx(figure, rel=REFERENCE_BAND)


@pytest.mark.parametrize("corner", ["ss_cold", "ff_hot"])
def test_startup_branch_against_the_bench(kit_sizing, corner):
    kit, sizing = kit_sizing
    figures = bench(kit.name, "bias_points", corner)
    hand = startup_current_ua(kit, sizing, corner, figures["reference_0v6_ua"])
    assert hand == pytest.approx(figures["ms1_ua"], rel=0.4)


# tails

@pytest.mark.parametrize("cell, field", [("cmp_pair_n", "nmos_ua"), ("cmp_pair_p", "pmos_ua")])
def test_double_tail_fingers_give_double_current(kit_sizing, cell, field):
    _, sizing = kit_sizing
    fingers = sizing.cells[cell].devices["MTAIL"].fingers
    single = getattr(tail_currents_ua(sizing, 0.4), field)
    double = getattr(tail_currents_ua(resized(sizing, cell, "MTAIL", fingers=2 * fingers), 0.4), field)
    assert double == pytest.approx(2 * single, rel=1e-12)


@pytest.mark.parametrize("first, second", [(3, 5), (5, 3)])
@pytest.mark.parametrize("cell, field", [("cmp_pair_n", "nmos_ua"), ("cmp_pair_p", "pmos_ua")])
def test_tails_follow_the_finger_ratio(kit_sizing, cell, field, first, second):
    _, sizing = kit_sizing
    currents = [getattr(tail_currents_ua(resized(sizing, cell, "MTAIL", fingers=count), 0.4), field)
                for count in (first, second)]
    assert currents[1] / currents[0] == pytest.approx(second / first, rel=1e-12)


# supply

def test_supply_branches_sum_to_the_supply_and_count_the_nmos_tail_twice(kit_sizing):
    kit, sizing = kit_sizing
    branches = supply_branches_ua(kit, sizing, "ff_hot")
    tails = tail_currents_ua(sizing, reference_current_ua(kit, sizing, "ff_hot"))
    assert sum(branches.values()) == pytest.approx(supply_current_ua(kit, sizing, "ff_hot"), rel=1e-12)
    assert [value for value in branches.values() if value == pytest.approx(tails.nmos_ua, rel=1e-12)] == \
        [tails.nmos_ua, tails.nmos_ua]


def test_supply_counts_every_bias_branch(kit_sizing):
    kit, sizing = kit_sizing
    branches = supply_branches_ua(kit, sizing, "ff_hot", reference_ua=0.4)
    devices = sizing.cells["cmp_bias"].devices
    copies = {key: value for key, value in branches.items() if key.endswith("(MP2)") or key.endswith("(MP3)")
              or key.endswith("(MP4)") or key.endswith("(MP5)") or key == "reference (MP1)"}
    assert sum(copies.values()) == pytest.approx(0.4 * sum(devices[name].fingers for name in
                                                           ("MP1", "MP2", "MP3", "MP4", "MP5")), rel=1e-12)
    assert branches["start-up (MS1)"] > 0


# delay

def test_delay_total_is_slew_regeneration_and_buffer(kit_sizing):
    kit, sizing = kit_sizing
    delay = comparator_delay_ns(kit, sizing, "ss_cold", 0.6, OVERDRIVE_MV, LOAD_FF)
    assert delay.total_ns == pytest.approx(delay.slew_ns + delay.regeneration_ns + delay.buffer_ns, rel=1e-12)
    assert min(delay.slew_ns, delay.regeneration_ns, delay.buffer_ns) > 0


def test_delay_grows_with_load(kit_sizing):
    kit, sizing = kit_sizing
    light, heavy = (comparator_delay_ns(kit, sizing, "ss_cold", 0.6, OVERDRIVE_MV, load) for load in (20.0, 80.0))
    assert heavy.total_ns > light.total_ns
    assert heavy.slew_ns == light.slew_ns and heavy.regeneration_ns == light.regeneration_ns


@pytest.mark.parametrize("stronger", ["MB8", "MB9"])
def test_output_stage_is_timed_by_the_weaker_device(kit_sizing, stronger):
    kit, sizing = kit_sizing
    sizing = resized(sizing, "cmp_buffer", stronger, fingers=sizing.cells["cmp_buffer"].devices[stronger].fingers * 20)
    buffer = sizing.cells["cmp_buffer"].devices
    nmos = device_data(kit.name, table_device(kit.nmos_model))
    pmos = device_data(kit.name, table_device(kit.pmos_model))
    currents = {"MB8": current_at_ua(pmos, "ss_cold", buffer["MB8"], kit.supply_v),
                "MB9": current_at_ua(nmos, "ss_cold", buffer["MB9"], kit.supply_v)}
    assert currents[stronger] == max(currents.values())
    light, heavy = (comparator_delay_ns(kit, sizing, "ss_cold", 0.6, OVERDRIVE_MV, load) for load in (20.0, 80.0))
    expected = 60.0 * kit.supply_v / 2 / min(currents.values())
    assert heavy.buffer_ns - light.buffer_ns == pytest.approx(expected, rel=1e-9)


# against the bring-up printouts at ff_hot and ss_cold

def test_supply_at_ff_hot_against_the_bench(kit, sizing):
    figure = bench(kit.name, "budget", "ff_hot")["supply_high_ua"]
    assert supply_current_ua(kit, sizing, "ff_hot") == pytest.approx(figure, rel=0.27)


@pytest.mark.xfail(strict=True, reason="the decision node of the budget leaves out the drain junctions and "
                                       "overlaps on OP, so the budget reads the delay short")
def test_delay_at_ss_cold_0v8_against_the_bench(kit, sizing):
    figures = bench(kit.name, "budget", "ss_cold")
    delay = comparator_delay_ns(kit, sizing, "ss_cold", 0.8, OVERDRIVE_MV, LOAD_FF)
    slowest = max(figures["delay_rise_0v8_ns"], figures["delay_fall_0v8_ns"])
    assert delay.total_ns == pytest.approx(slowest, rel=0.20)
