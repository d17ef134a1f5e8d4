import importlib.util
import os
import shutil
from pathlib import Path

import pytest

from dibso.cells import CELL_PLANS, DRAWN_CELLS, cell_devices
from dibso.kits import KITS
from dibso.netlist import cell_netlist
from dibso.units import read_sizing

NEW_CELLS = [cell for cell in CELL_PLANS if cell not in DRAWN_CELLS]
SUPPLY_LIMIT_UA = 25.0


def bringup():
    spec = importlib.util.spec_from_file_location("bringup", Path(__file__).parent / "cases" / "bringup.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def element_lines(text):
    return [line.split() for line in text.splitlines()
            if line.strip() and not line.startswith(("*", ".subckt", ".ends"))]


def netlist(each_kit, cell):
    kit, _, sizing_path = each_kit
    return cell_netlist(cell, read_sizing(sizing_path), kit, f"designs/comparator/{sizing_path.name}")


# netlists of the new cells
def test_new_cells_are_the_undrawn_ones():
    assert NEW_CELLS == ["cmp_bias", "cmp_buffer", "comparator"]
    assert DRAWN_CELLS == ("cmp_pair_n", "cmp_pair_p", "cmp_latch", "cmp_mirror")


@pytest.mark.parametrize("cell", NEW_CELLS)
def test_one_line_per_finger(each_kit, cell):
    kit, _, sizing_path = each_kit
    sizing = read_sizing(sizing_path)
    names = [tokens[0] for tokens in element_lines(netlist(each_kit, cell))]
    expected = [instance.name for instance in CELL_PLANS[cell].instances]
    expected += [f"X{device.name}_{finger}" for device in cell_devices(cell, sizing, kit)
                 for finger in range(1, device.size.fingers + 1)]
    assert names == expected


@pytest.mark.parametrize("cell", NEW_CELLS)
def test_no_multiplier(each_kit, cell):
    tokens = netlist(each_kit, cell).split()
    assert not [token for token in tokens if token.lower().startswith(("m=", "mult="))]


@pytest.mark.parametrize("cell", NEW_CELLS)
def test_ports_follow_plan(each_kit, cell):
    header = [line for line in netlist(each_kit, cell).splitlines() if line.startswith(".subckt")]
    assert header == [f".subckt {cell} {' '.join(CELL_PLANS[cell].ports)}"]


# sources, switches and behavioural elements would all start with a letter other than X
@pytest.mark.parametrize("cell", NEW_CELLS)
def test_no_ideal_element(each_kit, cell):
    assert all(tokens[0].upper().startswith("X") for tokens in element_lines(netlist(each_kit, cell)))


def test_top_cell_places_each_cell_once(each_kit):
    lines = element_lines(netlist(each_kit, "comparator"))
    placed = [tokens[-1] for tokens in lines]
    assert sorted(placed) == sorted(cell for cell in CELL_PLANS if cell != "comparator")
    for tokens in lines:
        assert len(tokens) - 2 == len(CELL_PLANS[tokens[-1]].ports)


def test_pairs_feed_the_decision_nodes_crossed():
    nets = {instance.cell: instance.nets for instance in CELL_PLANS["comparator"].instances}
    pair_p = dict(zip(CELL_PLANS["cmp_pair_p"].ports, nets["cmp_pair_p"]))
    mirror = dict(zip(CELL_PLANS["cmp_mirror"].ports, nets["cmp_mirror"]))
    pair_n = dict(zip(CELL_PLANS["cmp_pair_n"].ports, nets["cmp_pair_n"]))
    assert (pair_p["DP2"], pair_p["DP1"]) == ("OP", "ON")
    assert (mirror["DN1"], mirror["DN2"]) == (pair_n["DN1"], pair_n["DN2"])
    assert (mirror["OP"], mirror["ON"]) == ("OP", "ON")


# first-cut sizing
@pytest.mark.parametrize("cell", NEW_CELLS)
def test_first_cut_passes_cell_check(each_kit, cell):
    kit, _, sizing_path = each_kit
    sizing = read_sizing(sizing_path)
    names = [device.name for device in cell_devices(cell, sizing, kit)]
    planned = [device.name for device in CELL_PLANS[cell].terminals]
    assert names == planned


def test_top_cell_takes_no_sizes(each_kit):
    kit, _, sizing_path = each_kit
    assert cell_devices("comparator", read_sizing(sizing_path), kit) == []


# operating point in ngspice at tt
@pytest.mark.parametrize("kit_name", sorted(KITS))
def test_out_follows_input_at_tt(kit_name, tmp_path):
    assert shutil.which("ngspice"), "ngspice is not installed"
    figures = bringup().dc_figures(kit_name, "tt", tmp_path, sweeps=False)
    supply = KITS[kit_name].supply_v
    assert figures["out_high_v"] > 0.9 * supply
    assert figures["out_low_v"] < 0.1 * supply
    for state in ("high", "low"):
        assert 0 < figures[f"supply_{state}_a"] * 1e6 < SUPPLY_LIMIT_UA


def test_delay_deck_measures_the_crossing_after_each_step():
    deck = (Path(__file__).parent / "cases" / "bringup_delay.sp").read_text()
    assert "let decision = v(xdut.OP) - v(xdut.ON)" in deck
    assert "targ decision val=0 rise=1 td=200n" in deck and "targ decision val=0 fall=1 td=1.2u" in deck


def test_delay_without_a_printed_crossing_fails(tmp_path, monkeypatch):
    module = bringup()
    monkeypatch.setattr(module, "run_ngspice", lambda deck, folder, kit_name: {
        "delay_rise_s": 5e-8, "delay_fall_s": 6e-8, "crossing_rise_s": 4e-8})
    dc = {f"trip_{side}_{label}_v": value for label in ("0v4", "0v6", "0v8")
          for side, value in (("up", 0.007), ("down", -0.007))}
    with pytest.raises(module.BringupError, match="printed no crossing_fall_s"):
        module.delay_figures("ihp-sg13g2", "ss_cold", tmp_path, dc)
