import dataclasses

import pytest

from dibso.budget import (comparator_delay_ns, current_at_ua, reference_current_ua, resistor_ohm,
                          supply_branches_ua, supply_current_ua, tail_currents_ua)
from dibso.char import corners, simulator
from dibso.model import device_data, table_device
from dibso.units import CellSizing, DataError, read_sizing

# bench figures of ihp-sg13g2 from the record Budgets against the schematic bring-up:
# taskset -c 1 python3 tests/cases/bringup.py --kit ihp-sg13g2 --corner tt --no-delay (reference, MN1)
# taskset -c 1 python3 tests/cases/bringup.py --kit ihp-sg13g2 --corner ff_hot (supply with OUT high)
# taskset -c 1 python3 tests/cases/bringup.py --kit ihp-sg13g2 --corner ss_cold (slower edge at 0.8 V)
BENCH_REFERENCE_TT_UA = 0.4604
BENCH_SUPPLY_FF_HOT_UA = 21.6
BENCH_DELAY_SS_COLD_0V8_NS = 77.28
OVERDRIVE_MV = 10.0
LOAD_FF = 50.0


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

def test_reference_lies_between_0u1_and_1u_and_rises_from_ss_cold_to_ff_hot(kit_sizing):
    kit, sizing = kit_sizing
    currents = {corner: reference_current_ua(kit, sizing, corner) for corner in corner_names(kit.name)}
    assert all(0.1 < current < 1.0 for current in currents.values()), currents
    assert currents["ss_cold"] < currents["tt"] < currents["ff_hot"]


@pytest.mark.parametrize("device", ["R1", "MN2"])
def test_missing_bias_device_is_named(kit_sizing, device):
    kit, sizing = kit_sizing
    with pytest.raises(DataError, match=f"cells.cmp_bias.{device} is missing"):
        reference_current_ua(kit, without(sizing, "cmp_bias", device), "tt")


def test_resistor_corner_that_is_not_a_corner_fails(kit_sizing):
    kit, sizing = kit_sizing
    with pytest.raises(DataError, match="nokit_corner"):
        resistor_ohm(kit, sizing.cells["cmp_bias"].devices["R1"], "nokit_corner")
    with pytest.raises(DataError, match="nokit_corner"):
        reference_current_ua(kit, sizing, "nokit_corner")


def test_untabulated_length_of_mn2_fails(kit_sizing):
    kit, sizing = kit_sizing
    with pytest.raises(DataError, match="tabulated lengths"):
        reference_current_ua(kit, resized(sizing, "cmp_bias", "MN2", length_um=1.05), "tt")


@pytest.mark.parametrize("fewer, more", [(8, 12), (12, 8)])
def test_more_resistor_segments_give_less_current(kit_sizing, fewer, more):
    kit, sizing = kit_sizing
    currents = {count: reference_current_ua(kit, resized(sizing, "cmp_bias", "R1", fingers=count), "tt")
                for count in (fewer, more)}
    assert (currents[fewer] > currents[more]) == (fewer < more)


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


# against the bench on ihp-sg13g2, within the differences of that record

def test_reference_at_tt_against_the_bench(kit, sizing):
    assert reference_current_ua(kit, sizing, "tt") == pytest.approx(BENCH_REFERENCE_TT_UA, rel=0.16)


def test_supply_at_ff_hot_against_the_bench(kit, sizing):
    assert supply_current_ua(kit, sizing, "ff_hot") == pytest.approx(BENCH_SUPPLY_FF_HOT_UA, rel=0.27)


@pytest.mark.xfail(strict=True, reason="the bench delay is 2.05 times the budget, whose decision node leaves out "
                                       "the drain junctions and overlaps on OP")
def test_delay_at_ss_cold_0v8_against_the_bench(kit, sizing):
    delay = comparator_delay_ns(kit, sizing, "ss_cold", 0.8, OVERDRIVE_MV, LOAD_FF)
    assert delay.total_ns == pytest.approx(BENCH_DELAY_SS_COLD_0V8_NS, rel=0.20)
