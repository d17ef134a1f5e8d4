import dataclasses
import importlib.util
from pathlib import Path

import pytest

import dibso.budget as budget
from dibso.budget import (BodySweeps, BufferEdge, DecisionNodes, buffer_currents_ua, buffer_edges_ns,
                          comparator_delay_ns, current_at_ua, decision_transient, gain_stage_ua, reference_current_ua,
                          reference_point, slower_edge, startup_current_ua, supply_branches_ua, supply_current_ua,
                          tail_currents_ua)
from dibso.capacitances import CapacitanceTable
from dibso.model import DecisionStage, device_size, predict_point
from dibso.char import corners, simulator
from dibso.curves import OutputCurves
from dibso.kits import kit_named
from dibso.model import device_data, table_device
from dibso.tables import CapacitanceRow, read_table
from dibso.units import CellSizing, DataError, DeviceSize, read_sizing

ROOT = Path(__file__).resolve().parents[1]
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


@pytest.mark.parametrize("edge, device", [("fall", "MB9"), ("rise", "MB8")])
def test_each_edge_drives_the_load_with_its_own_output_device(kit_sizing, edge, device):
    kit, sizing = kit_sizing
    buffer = buffer_currents_ua(kit, sizing, "ss_cold")
    light, heavy = (buffer_edges_ns(kit, sizing, "ss_cold", 0.5, load, buffer)[edge] for load in (20.0, 80.0))
    table = CapacitanceTable(kit.name, table_device(kit.nmos_model if device == "MB9" else kit.pmos_model))
    current = table.current_ua("ss_cold", sizing.cells["cmp_buffer"].devices[device], kit.supply_v, kit.supply_v / 2)
    assert heavy.output_ns - light.output_ns == pytest.approx(60.0 * kit.supply_v / 2 / current, rel=1e-9)
    assert (heavy.y_ns, heavy.z_ns) == (light.y_ns, light.z_ns)


def test_falling_output_waits_for_the_gain_stage(kit_sizing):
    # with OUT falling MB6 alone lifts Z, so Z takes its capacitance times half the supply over the
    # current of MB6, and the switching level of Y that moves with that current shifts the
    # capacitances by a little
    kit, sizing = kit_sizing
    buffer = buffer_currents_ua(kit, sizing, "ss_cold")
    single = buffer_edges_ns(kit, sizing, "ss_cold", 0.5, LOAD_FF, buffer)
    doubled = buffer_edges_ns(kit, sizing, "ss_cold", 0.5, LOAD_FF,
                              dataclasses.replace(buffer, gain_stage_ua=2 * buffer.gain_stage_ua))
    assert doubled["fall"].z_ns == pytest.approx(single["fall"].z_ns / 2, rel=0.03)
    assert single["fall"].total_ns > single["rise"].total_ns


@pytest.mark.parametrize("rise, fall, slower", [(3.0, 5.0, "fall"), (5.0, 3.0, "rise")])
def test_slower_edge_is_the_greater_either_way(rise, fall, slower):
    edges = {"rise": BufferEdge(rise, 1.0, 1.0), "fall": BufferEdge(fall, 1.0, 1.0)}
    assert slower_edge(edges) == slower


@pytest.mark.parametrize("field, value, fails", [("gain_stage_ua", 0.0, True), ("gain_stage_ua", 1e-6, False)])
def test_buffer_without_current_to_switch_fails(kit_sizing, field, value, fails):
    kit, sizing = kit_sizing
    buffer = dataclasses.replace(buffer_currents_ua(kit, sizing, "ss_cold"), **{field: value})
    if fails:
        with pytest.raises(DataError, match="no current to switch with"):
            buffer_edges_ns(kit, sizing, "ss_cold", 0.5, LOAD_FF, buffer)
    else:
        assert buffer_edges_ns(kit, sizing, "ss_cold", 0.5, LOAD_FF, buffer)["fall"].z_ns > 0


def test_delay_reports_both_edges_and_takes_the_slower(kit_sizing):
    kit, sizing = kit_sizing
    delay = comparator_delay_ns(kit, sizing, "ss_cold", 0.6, OVERDRIVE_MV, LOAD_FF)
    assert delay.buffer_ns == max(delay.buffer_rise_ns, delay.buffer_fall_ns)
    assert delay.edge == ("fall" if delay.buffer_fall_ns > delay.buffer_rise_ns else "rise")
    assert delay.after_crossing_ns == pytest.approx(delay.regeneration_ns + delay.buffer_ns, rel=1e-12)


# decision nodes

def _nodes(kit, sizing, corner="ss_cold", common_mode=0.6):
    tails = tail_currents_ua(sizing, reference_current_ua(kit, sizing, corner))
    return DecisionNodes(kit, sizing, corner, common_mode, tails.nmos_ua, tails.pmos_ua,
                         buffer_currents_ua(kit, sizing, corner))


def _table_point(kit, model, size, vgs, vds):
    """The row of the committed capacitance table at a grid point, read by hand."""
    short = {"ihp-sg13g2": "sg13g2", "sky130": "sky130"}[kit.name]
    rows = read_table(ROOT / "data" / short / f"{table_device(model)}_capacitance.tsv", CapacitanceRow)[1]
    return next(row for row in rows if (row.corner, row.width_um, row.length_um, row.vgs_v, row.vds_v)
                == ("ss_cold", size.width_um, size.length_um, vgs, vds))


def test_latch_terms_against_the_table_by_hand(kit_sizing):
    kit, sizing = kit_sizing
    terms = _nodes(kit, sizing).terms_ff(0.6, 0.4)
    devices = sizing.cells["cmp_latch"].devices
    diode = _table_point(kit, kit.nmos_model, devices["M10"], 0.6, 0.6)
    cross = _table_point(kit, kit.nmos_model, devices["M11"], 0.4, 0.6)
    gate = _table_point(kit, kit.nmos_model, devices["M12"], 0.6, 0.4)
    fingers = {name: devices[name].fingers for name in ("M10", "M11", "M12")}
    assert terms["M10 gate and drain"] == pytest.approx(
        fingers["M10"] * (diode.gate_ff + diode.drain_ff - diode.gate_drain_ff - diode.drain_gate_ff), rel=1e-9)
    assert terms["M11 drain"] == pytest.approx(fingers["M11"] * (cross.drain_ff + cross.drain_gate_ff), rel=1e-9)
    assert terms["M12 gate"] == pytest.approx(fingers["M12"] * (gate.gate_ff + gate.gate_drain_ff), rel=1e-9)


@pytest.mark.parametrize("cell, device, term", [("cmp_pair_p", "M2P", "M2P drain"), ("cmp_mirror", "M5", "M5 drain"),
                                                ("cmp_latch", "M12", "M12 gate")])
def test_node_term_follows_the_finger_count(kit_sizing, cell, device, term):
    kit, sizing = kit_sizing
    count = sizing.cells[cell].devices[device].fingers
    single = _nodes(kit, sizing).terms_ff(0.6, 0.6)[term]
    doubled = _nodes(kit, resized(sizing, cell, device, fingers=2 * count)).terms_ff(0.6, 0.6)[term]
    # the bias of M2P and M5 moves with their width, so only their own term is held
    assert doubled == pytest.approx(2 * single, rel=0.05 if device != "M12" else 1e-9)


@pytest.mark.parametrize("first, second", [(0.55, 0.65), (0.65, 0.55)])
def test_node_sees_its_own_diode_and_the_gate_of_the_other_side(kit_sizing, first, second):
    kit, sizing = kit_sizing
    nodes = _nodes(kit, sizing)
    # the diode term of a node follows that node, not the other one
    assert nodes.terms_ff(first, second)["M10 gate and drain"] == pytest.approx(
        nodes.terms_ff(first, first)["M10 gate and drain"], rel=1e-12)


def test_missing_capacitance_table_fails(kit_sizing, tmp_path):
    kit, sizing = kit_sizing
    with pytest.raises(DataError, match="capacitance.tsv: cannot read table"):
        CapacitanceTable(kit.name, table_device(kit.nmos_model), tmp_path)


def test_decision_node_off_the_capacitance_grid_fails(kit_sizing):
    kit, sizing = kit_sizing
    with pytest.raises(DataError, match="lies outside the grid"):
        _nodes(kit, sizing).terms_ff(0.6, 0.01)


# the decision transient

def _transient_parts(kit, sizing, common_mode=0.6):
    corner = "ss_cold"
    tails = tail_currents_ua(sizing, reference_current_ua(kit, sizing, corner))
    point = predict_point(kit, sizing, corner, common_mode, tails.nmos_ua, tails.pmos_ua)
    latch = {name: device_size(sizing, "cmp_latch", name) for name in ("M10", "M11", "M12", "M13")}
    stage = DecisionStage(OutputCurves(kit.name, table_device(kit.nmos_model)), corner, latch)
    return stage, _nodes(kit, sizing, corner, common_mode), point


def test_transient_stops_at_its_step_count(kit_sizing):
    kit, sizing = kit_sizing
    stage, nodes, point = _transient_parts(kit, sizing)
    decision = decision_transient(stage, nodes, point, OVERDRIVE_MV)
    assert decision_transient(stage, nodes, point, OVERDRIVE_MV, steps=decision.steps) == decision
    with pytest.raises(DataError, match=f"do not part within {decision.steps - 1} steps"):
        decision_transient(stage, nodes, point, OVERDRIVE_MV, steps=decision.steps - 1)


@pytest.mark.parametrize("low, high", [(5.0, 20.0), (20.0, 5.0)])
def test_larger_overdrive_decides_sooner_either_way(kit_sizing, low, high):
    kit, sizing = kit_sizing
    stage, nodes, point = _transient_parts(kit, sizing)
    first, second = (decision_transient(stage, nodes, point, overdrive).crossing_ns for overdrive in (low, high))
    assert (second < first) == (high > low)


def test_slew_against_a_hand_calculation(kit_sizing):
    # with one fixed node capacitance the difference of the nodes falls at the feed imbalance less
    # the latch's own imbalance over C, which lies between gm_tot times the overdrive and gm_tot
    # times the whole step, so the crossing lies between C times the starting difference over those two
    kit, sizing = kit_sizing
    stage, nodes, point = _transient_parts(kit, sizing)
    capacitance = nodes.total_ff(*(2 * [(point.fold.high_v + point.fold.low_v) / 2]))
    nodes.total_ff = lambda node_v, other_v: capacitance
    decision = decision_transient(stage, nodes, point, OVERDRIVE_MV)
    total_ua = sum(point.fold.currents_ua.values())
    imbalance_ua = point.total_gm_us * OVERDRIVE_MV * 1e-3
    step_ua = min(point.total_gm_us * 2 * (point.hysteresis.first_order_mv / 2e3 + OVERDRIVE_MV * 1e-3), 2 * total_ua)
    difference = decision.start_difference_v
    assert capacitance * difference / step_ua < decision.crossing_ns < capacitance * difference / imbalance_ua


@pytest.mark.parametrize("lowest_ratio, fails", [(0.5 - 1e-6, False), (0.5, True)])
def test_latched_start_below_the_output_curves_fails(kit_sizing, lowest_ratio, fails):
    # a stand-in stage whose ratio rises from lowest_ratio at its lowest node, against a starting
    # ratio of 0.5
    kit, sizing = kit_sizing
    stage, nodes, point = _transient_parts(kit, sizing)
    total_ua = sum(point.fold.currents_ua.values())
    overdrive_mv = 1e3 * total_ua / (3 * point.total_gm_us) - point.hysteresis.first_order_mv / 2
    lowest = stage.lowest_v

    def ratio(low_v, current_ua):
        return lowest_ratio + (low_v - lowest), low_v + 0.2

    stage.ratio = ratio
    if fails:
        with pytest.raises(DataError, match="latched start lies below the output curves"):
            decision_transient(stage, nodes, point, overdrive_mv, steps=1)
    else:
        with pytest.raises(DataError, match="within 1 steps"):
            decision_transient(stage, nodes, point, overdrive_mv, steps=1)


def test_step_that_takes_the_whole_current_fails(kit_sizing):
    kit, sizing = kit_sizing
    stage, nodes, point = _transient_parts(kit, sizing)
    overdrive = 1e3 * sum(point.fold.currents_ua.values()) / point.total_gm_us
    with pytest.raises(DataError, match="whole current to one decision node"):
        decision_transient(stage, nodes, point, overdrive)


# supply in each output state

def test_gain_stage_carries_nothing_with_out_low_and_more_than_balanced_with_out_high(kit_sizing):
    kit, sizing = kit_sizing
    buffer = buffer_currents_ua(kit, sizing, "ff_hot")
    assert gain_stage_ua(kit, sizing, "ff_hot", "low", buffer) == 0.0
    assert buffer.gain_stage_ua < gain_stage_ua(kit, sizing, "ff_hot", "high", buffer) < 1.3 * buffer.gain_stage_ua


def test_gain_stage_is_read_at_its_own_finger(kit_sizing):
    # the committed MB6 of sky130A is one finger of 0.42 x 4 um, which carries about what a 1 um
    # finger does, so the width-scaled sweep would read it 2.4 times low
    kit, sizing = kit_sizing
    buffer = buffer_currents_ua(kit, sizing, "ss_cold")
    gain = sizing.cells["cmp_buffer"].devices["MB6"]
    swept = current_at_ua(device_data(kit.name, table_device(kit.pmos_model)), "ss_cold", gain,
                          kit.supply_v - buffer.bias_v)
    ratio = buffer.gain_stage_ua / swept
    assert (ratio > 2) == (kit.name == "sky130"), ratio


def test_unknown_output_state_fails(kit_sizing):
    kit, sizing = kit_sizing
    with pytest.raises(DataError, match="unknown output state 'middle'"):
        supply_branches_ua(kit, sizing, "ff_hot", output="middle")


@pytest.mark.parametrize("high, low", [(20.0, 18.0), (18.0, 20.0)])
def test_supply_takes_the_state_that_draws_more_either_way(kit_sizing, monkeypatch, high, low):
    kit, sizing = kit_sizing
    monkeypatch.setattr(budget, "supply_branches_ua", lambda *arguments: {"only": {"high": high, "low": low}[arguments[-1]]})
    assert supply_current_ua(kit, sizing, "ff_hot") == 20.0
    assert supply_current_ua(kit, sizing, "ff_hot", output="low") == low


def test_states_differ_by_the_gain_stage_alone(kit_sizing):
    kit, sizing = kit_sizing
    high, low = (supply_branches_ua(kit, sizing, "ff_hot", output=state) for state in ("high", "low"))
    assert [name for name in high if high[name] != low[name]] == ["buffer gain stage (MB6)"]


# against the bring-up printouts at ff_hot and ss_cold

def test_supply_at_ff_hot_against_the_bench(kit, sizing):
    figure = bench(kit.name, "budget", "ff_hot")["supply_high_ua"]
    assert supply_current_ua(kit, sizing, "ff_hot") == pytest.approx(figure, rel=0.27)


# delays beyond 20% of the bench, kept as listed misses
DELAY_MISSES = {
    ("ihp-sg13g2", 0.4): "the model takes the NMOS pair as off at ss_cold and 0.4 V, so the PMOS pair alone "
                         "drives the nodes and the delay reads 93% over the bench",
    ("sky130", 0.8): "the model takes the PMOS pair as off at ss_cold and 0.8 V, so the NMOS pair alone "
                     "drives the nodes and the delay reads 80% over the bench",
    ("candidate", 0.8): "the model takes the PMOS pair as off at ss_cold and 0.8 V, and the delay reads 47% over "
                        "the bench",
}
CANDIDATE = CASES / "budget" / "candidate"


def _slowest(figures, common_mode):
    label = f"{common_mode:.1f}".replace(".", "v")
    return max(figures[f"delay_rise_{label}_ns"], figures[f"delay_fall_{label}_ns"])


@pytest.mark.parametrize("common_mode", [0.4, 0.6, 0.8])
def test_delay_at_ss_cold_against_the_bench(kit_sizing, common_mode, request):
    kit, sizing = kit_sizing
    if (kit.name, common_mode) in DELAY_MISSES:
        request.applymarker(pytest.mark.xfail(strict=True, reason=DELAY_MISSES[(kit.name, common_mode)]))
    delay = comparator_delay_ns(kit, sizing, "ss_cold", common_mode, OVERDRIVE_MV, LOAD_FF)
    assert delay.total_ns == pytest.approx(_slowest(bench(kit.name, "budget", "ss_cold"), common_mode), rel=0.20)


@pytest.mark.parametrize("common_mode", [0.4, 0.6, 0.8])
def test_delay_of_the_sky130_candidate_against_its_bench(common_mode, request):
    if ("candidate", common_mode) in DELAY_MISSES:
        request.applymarker(pytest.mark.xfail(strict=True, reason=DELAY_MISSES[("candidate", common_mode)]))
    figures = comparison.read_printout(CANDIDATE / "sky130_ss_cold.txt")[2]
    delay = comparator_delay_ns(kit_named("sky130"), read_sizing(CANDIDATE / "sky130.json"), "ss_cold", common_mode,
                                OVERDRIVE_MV, LOAD_FF)
    assert delay.total_ns == pytest.approx(_slowest(figures, common_mode), rel=0.20)


def test_supply_of_the_sky130_candidate_against_its_bench():
    figures = comparison.read_printout(CANDIDATE / "sky130_ff_hot.txt")[2]
    sizing = read_sizing(CANDIDATE / "sky130.json")
    for state in ("high", "low"):
        hand = supply_current_ua(kit_named("sky130"), sizing, "ff_hot", output=state)
        assert hand == pytest.approx(figures[f"supply_{state}_ua"], rel=0.20)
