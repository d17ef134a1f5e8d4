import re
from dataclasses import replace
from pathlib import Path

import pytest

from dibso.capacitances import CapacitanceTable, DeviceCapacitance
from dibso.char import SIMULATORS, SimulationError, capacitance_deck, capacitance_grid, capacitances, run_ngspice
from dibso.cli import DEFAULT_SIZING, main
from dibso.curves import OutputCurves
from dibso.model import table_device
from dibso.kits import kit_named
from dibso.tables import CapacitanceRow, read_table, write_table
from dibso.units import DataError, DeviceSize, read_sizing

ROOT = Path(__file__).resolve().parents[1]
DATA = ROOT / "data"
CORNERS = {"tt", "ss_cold", "ss_hot", "ff_cold", "ff_hot"}
DEVICES = [("ihp-sg13g2", "sg13g2", "sg13_lv_nmos"), ("ihp-sg13g2", "sg13g2", "sg13_lv_pmos"),
           ("sky130", "sky130", "nfet_01v8"), ("sky130", "sky130", "pfet_01v8")]
# devices whose capacitances the delay budget reads
BUDGETED = {"cmp_latch": ("M10", "M11", "M12"), "cmp_pair_p": ("M2P",), "cmp_mirror": ("M5",),
            "cmp_buffer": ("MB2", "MB3", "MB5", "MB6", "MB7", "MB8", "MB9")}
CANDIDATE = ROOT / "tests" / "cases" / "budget" / "candidate" / "sky130.json"


def table_rows(short, device):
    return read_table(DATA / short / f"{device}_capacitance.tsv", CapacitanceRow)


def row(**fields):
    base = CapacitanceRow("tt", 1.0, 1.0, 0.5, 0.6, 2.0, 0.3, 0.8, 1.0, 0.4, 0.1)
    return replace(base, **fields)


def grid_rows(values=None):
    """A complete grid of two VGS by two VDS points at one size, gate term from values."""
    values = values or {(0.4, 0.2): 2.0, (0.4, 0.6): 3.0, (0.6, 0.2): 4.0, (0.6, 0.6): 6.0}
    return [row(vgs_v=gate, vds_v=drain, gate_ff=value) for (gate, drain), value in values.items()]


def written(tmp_path, rows, short="sg13g2", device="probe"):
    write_table(tmp_path / short / f"{device}_capacitance.tsv", "dibso char probe", rows)
    return CapacitanceTable("ihp-sg13g2", device, tmp_path)


# committed tables

@pytest.mark.parametrize("kit_name, short, device", DEVICES)
def test_tables_cover_every_corner_on_the_whole_grid(kit_name, short, device):
    command, rows = table_rows(short, device)
    assert command.startswith(f"dibso char --kit {kit_name} --device {device} --L ")
    assert " --capacitance " in command
    vgs, fine, coarse = capacitance_grid(SIMULATORS[kit_name].supply_v)
    sizes = {(entry.width_um, entry.length_um) for entry in rows}
    assert {entry.corner for entry in rows} == CORNERS
    assert len(rows) == len(CORNERS) * len(sizes) * len(vgs) * (len(fine) + len(coarse))


@pytest.mark.parametrize("kit_name, sizing_path", [*sorted(DEFAULT_SIZING.items()), ("sky130", CANDIDATE)])
def test_tables_hold_every_size_the_budget_reads(kit_name, sizing_path):
    kit = kit_named(kit_name)
    sizing = read_sizing(ROOT / sizing_path)
    tables = {"n": CapacitanceTable(kit.name, table_device(kit.nmos_model)),
              "p": CapacitanceTable(kit.name, table_device(kit.pmos_model))}
    for cell, names in BUDGETED.items():
        for name in names:
            size = sizing.cells[cell].devices[name]
            polarity = "p" if name in ("M2P", "M5", "MB2", "MB3", "MB6", "MB8") else "n"
            assert tables[polarity].at("ss_cold", size, 0.5, 0.6).gate_ff > 0, (cell, name)


@pytest.mark.parametrize("kit_name, short, device", DEVICES)
def test_saturated_finger_splits_its_channel_charge(kit_name, short, device):
    # in strong inversion and saturation the drain takes less than half of the gate's channel
    # charge and the gate-drain term falls to about the overlap
    _, rows = table_rows(short, device)
    supply = SIMULATORS[kit_name].supply_v
    chosen = [entry for entry in rows if entry.corner == "tt" and entry.length_um >= 1
              and entry.vgs_v == round(2 * supply / 3, 6) and entry.vds_v == supply]
    assert chosen
    for entry in chosen:
        assert 0.15 < entry.drain_gate_ff / entry.gate_ff < 0.5, entry
        assert entry.gate_drain_ff < 0.15 * entry.gate_ff, entry
        assert 0 < entry.junction_ff < entry.drain_ff, entry


# against the admittance of an ac run

# bias points on the grid, near those of the decision nodes and the input device
AC_CASES = [("sky130", "nfet_01v8", 0.42, 2.0, 0.6, 0.6),
            ("sky130", "nfet_01v8", 1.0, 4.0, 0.7, 0.6),
            ("sky130", "pfet_01v8", 6.0, 0.35, 1.0, 0.8),
            ("ihp-sg13g2", "sg13_lv_nmos", 0.5, 4.0, 0.4, 0.4)]


@pytest.mark.parametrize("kit_name, device, width, length, vgs, vds", AC_CASES)
def test_capacitances_match_the_admittance_of_an_ac_run(tmp_path, kit_name, device, width, length, vgs, vds):
    simulator = SIMULATORS[kit_name]
    sign = 1.0 if simulator.devices[device][0] == "n" else -1.0
    source = 0.0 if sign > 0 else simulator.supply_v
    frequency = 1e6
    lines = [
        "* capacitances of one finger from the currents of an ac run",
        simulator.library("tt"),
        ".temp 27",
        f"Vs s 0 {source:g}",
        # gate driven, drain driven, and gate and drain tied at VDS
        f"Vga ga s dc {sign * vgs:g} ac 1",
        f"Vda da s {sign * vds:g}",
        f"Vgb gb s {sign * vgs:g}",
        f"Vdb db s dc {sign * vds:g} ac 1",
        f"Vc c s dc {sign * vds:g} ac 1",
        simulator.instance("a", "da", "ga", "s", "s", device, width, length),
        simulator.instance("b", "db", "gb", "s", "s", device, width, length),
        simulator.instance("c", "c", "c", "s", "s", device, width, length),
        ".control",
        f"ac lin 1 {frequency:g} {frequency:g}",
    ]
    for name, current in (("gate", "Vga"), ("drain_gate", "Vda"), ("gate_drain", "Vgb"), ("drain", "Vdb"),
                          ("diode", "Vc")):
        lines += [f"let {name}_value = abs(imag(i({current}))) / (2 * pi * {frequency:g})",
                  f"echo {name}_value $&{name}_value"]
    run_ngspice("\n".join([*lines, ".endc", ".end"]) + "\n", tmp_path, simulator)
    log = (tmp_path / "ngspice.log").read_text()
    admittance = {name: float(re.search(rf"^{name}_value (\S+)", log, re.M).group(1)) * 1e15
                  for name in ("gate", "drain_gate", "gate_drain", "drain", "diode")}

    table = CapacitanceTable(kit_name, device)
    size = DeviceSize(width, length, 1)
    point = table.at("tt", size, vgs, vds)
    assert point.gate_ff == pytest.approx(admittance["gate"], rel=0.05)
    assert point.drain_ff == pytest.approx(admittance["drain"], rel=0.05)
    assert point.drain_gate_ff == pytest.approx(admittance["drain_gate"], rel=0.05)
    assert point.gate_drain_ff == pytest.approx(admittance["gate_drain"], rel=0.1)
    if sign > 0:
        diode = table.at("tt", size, vds, vds).diode_ff
        assert diode == pytest.approx(admittance["diode"], rel=0.05)
        # the gate alone would read the diode a third or more high
        assert table.at("tt", size, vds, vds).gate_ff > 1.3 * admittance["diode"]


# combinations of the terms

def test_terms_combine_for_a_diode_and_the_miller_cases():
    capacitance = DeviceCapacitance(gate_ff=10.0, gate_drain_ff=1.0, drain_gate_ff=4.0, drain_ff=2.0, junction_ff=0.5)
    assert capacitance.diode_ff == pytest.approx(7.0)
    assert capacitance.gate_opposed_ff == pytest.approx(11.0)
    assert capacitance.drain_opposed_ff == pytest.approx(6.0)


def test_fingers_scale_every_term(tmp_path):
    table = written(tmp_path, grid_rows())
    single, triple = (table.at("tt", DeviceSize(1.0, 1.0, count), 0.4, 0.2) for count in (1, 3))
    assert triple.gate_ff == pytest.approx(3 * single.gate_ff)
    assert triple.junction_ff == pytest.approx(3 * single.junction_ff)


# reading the tables

def test_interpolation_is_bilinear_between_grid_points(tmp_path):
    table = written(tmp_path, grid_rows())
    size = DeviceSize(1.0, 1.0, 1)
    assert table.at("tt", size, 0.4, 0.2).gate_ff == pytest.approx(2.0)
    assert table.at("tt", size, 0.5, 0.4).gate_ff == pytest.approx((2 + 3 + 4 + 6) / 4)
    assert table.at("tt", size, 0.6, 0.4).gate_ff == pytest.approx(5.0)


@pytest.mark.parametrize("vgs, vds", [(0.3999, 0.4), (0.6001, 0.4), (0.5, 0.1999), (0.5, 0.6001)])
def test_point_just_outside_the_grid_fails(tmp_path, vgs, vds):
    table = written(tmp_path, grid_rows())
    with pytest.raises(DataError, match="lies outside the grid"):
        table.at("tt", DeviceSize(1.0, 1.0, 1), vgs, vds)


@pytest.mark.parametrize("vgs, vds", [(0.40001, 0.2), (0.59999, 0.59999)])
def test_point_just_inside_the_grid_is_read(tmp_path, vgs, vds):
    assert written(tmp_path, grid_rows()).at("tt", DeviceSize(1.0, 1.0, 1), vgs, vds).gate_ff > 0


@pytest.mark.parametrize("corner, size", [("ss_cold", DeviceSize(1.0, 1.0, 1)), ("tt", DeviceSize(0.42, 1.0, 1)),
                                          ("tt", DeviceSize(1.0, 2.0, 1))])
def test_untabulated_corner_or_size_fails_naming_the_sizes(tmp_path, corner, size):
    table = written(tmp_path, grid_rows())
    with pytest.raises(DataError, match=r"no capacitances at .* \(sizes 1 x 1 um\)"):
        table.at(corner, size, 0.5, 0.4)


def test_missing_table_fails(tmp_path):
    with pytest.raises(DataError, match="cannot read table"):
        CapacitanceTable("ihp-sg13g2", "probe", tmp_path)


def test_table_with_a_hole_in_its_grid_fails(tmp_path):
    with pytest.raises(DataError, match="do not fill a grid"):
        written(tmp_path, grid_rows()[:3])


def test_table_with_a_second_row_at_a_point_fails(tmp_path):
    with pytest.raises(DataError, match="a second row"):
        written(tmp_path, [*grid_rows(), grid_rows()[0]])


@pytest.mark.parametrize("fields, message", [({"gate_ff": 0.0}, "not above zero"), ({"drain_ff": -1.0}, "not above zero"),
                                            ({"junction_ff": -0.1}, "not above zero"),
                                            ({"current_ua": -1e-9}, "current below zero")])
def test_table_with_a_capacitance_not_above_zero_or_a_negative_current_fails(tmp_path, fields, message):
    rows = grid_rows()
    rows[1] = replace(rows[1], **fields)
    with pytest.raises(DataError, match=message):
        written(tmp_path, rows)


def test_current_is_interpolated_in_its_logarithm_and_inverted(tmp_path):
    currents = {(0.4, 0.2): 0.01, (0.4, 0.6): 0.01, (0.6, 0.2): 1.0, (0.6, 0.6): 1.0}
    rows = [row(vgs_v=gate, vds_v=drain, current_ua=value) for (gate, drain), value in currents.items()]
    table = written(tmp_path, rows)
    size = DeviceSize(1.0, 1.0, 2)
    assert table.current_ua("tt", size, 0.5, 0.4) == pytest.approx(2 * 0.1, rel=1e-9)
    assert table.gate_voltage_v("tt", size, 0.2, 0.4) == pytest.approx(0.5, abs=1e-9)
    for current in (0.02, 2.0):
        with pytest.raises(DataError, match="lies outside the currents"):
            table.gate_voltage_v("tt", size, current, 0.4)


def test_garbled_table_fails(tmp_path):
    path = tmp_path / "sg13g2" / "probe_capacitance.tsv"
    write_table(path, "dibso char probe", grid_rows())
    path.write_text(path.read_text().replace("\t0.3\t", "\tnan\t", 1))
    with pytest.raises(DataError, match="gate_drain_ff: not a finite number"):
        CapacitanceTable("ihp-sg13g2", "probe", tmp_path)


# the deck and its result

def test_deck_puts_every_width_on_the_same_terminals():
    deck = capacitance_deck(SIMULATORS["sky130"], "pfet_01v8", "tt", 27, (0.42, 1.0), 2.0)
    assert re.search(r"^X1 d g s s sky130_fd_pr__pfet_01v8 w=0.42 l=2 nf=1$", deck, re.M)
    assert re.search(r"^X2 d g s s sky130_fd_pr__pfet_01v8 w=1 l=2 nf=1$", deck, re.M)
    assert "Vs s 0 1.8" in deck and deck.count("\ndc Vg 0 -1.8 -0.1 Vd ") == 2
    for quantity in ("cgg", "cgd", "cdg", "cdd", "cgso", "cgdo", "capbd", "id"):
        assert f"@m.x2.msky130_fd_pr__pfet_01v8[{quantity}]" in deck


def test_deck_of_ihp_sg13g2_reads_the_psp_names():
    deck = capacitance_deck(SIMULATORS["ihp-sg13g2"], "sg13_lv_nmos", "tt", 27, (0.5,), 4.0)
    for quantity in ("cgsol", "cgdol", "cjd", "ids"):
        assert f"@n.x1.nsg13_lv_nmos[{quantity}]" in deck


def test_result_off_the_grid_fails(tmp_path, monkeypatch):
    simulator = SIMULATORS["ihp-sg13g2"]
    monkeypatch.setattr("dibso.char.run_ngspice", lambda deck, folder, sim: folder)
    vgs, fine, coarse = capacitance_grid(simulator.supply_v)
    for name, points in (("fine", fine), ("coarse", coarse)):
        lines = []
        for drain in points:
            for gate in vgs[:-1]:
                values = [gate, drain, 1e-15, -1e-17, -4e-16, 2e-17, 1e-16, 1e-16, 1e-16, 1e-7]
                lines.append(" ".join(f"{gate:g} {value:g}" for value in values))
        (tmp_path / f"{name}.txt").write_text("\n".join(lines) + "\n")
    corner = {"name": "tt", "process": "tt", "temp": 27.0}
    with pytest.raises(SimulationError, match="does not hold the grid"):
        capacitances(simulator, "sg13_lv_nmos", corner, (0.5,), 4.0, tmp_path)


def test_garbled_result_line_fails(tmp_path, monkeypatch):
    simulator = SIMULATORS["ihp-sg13g2"]
    monkeypatch.setattr("dibso.char.run_ngspice", lambda deck, folder, sim: folder)
    (tmp_path / "fine.txt").write_text("0 0.02 0 1e-15\n")
    corner = {"name": "tt", "process": "tt", "temp": 27.0}
    with pytest.raises(SimulationError, match="values, expected"):
        capacitances(simulator, "sg13_lv_nmos", corner, (0.5,), 4.0, tmp_path)


# rerun against the committed table

def test_rerun_holds_to_committed_table(tmp_path, capsys):
    arguments = ["char", "--kit", "ihp-sg13g2", "--device", "sg13_lv_nmos", "--L", "4", "--capacitance", "0.5",
                 "--jobs", "2", "--out", str(tmp_path / "data"), "--work", str(tmp_path / "work"),
                 "--hold-to", str(DATA)]
    assert main(arguments) == 0
    rows = len(CORNERS) * sum(len(points) for points in capacitance_grid(1.2)[1:]) * len(capacitance_grid(1.2)[0])
    assert f"sg13_lv_nmos_capacitance.tsv: {rows} rows held to the committed table, 0 differ" in capsys.readouterr().out


def test_capacitance_option_takes_sizes_above_zero(capsys):
    assert main(["char", "--kit", "ihp-sg13g2", "--device", "sg13_lv_nmos", "--L", "4", "--capacitance", "0,1"]) == 2
    assert "--capacitance takes sizes" in capsys.readouterr().err


def test_unit_of_the_table_is_the_femtofarad():
    # a finger of 1 x 1 um on sky130A holds a few fF of gate, not a few F or aF
    rows = table_rows("sky130", "nfet_01v8")[1]
    gate = next(entry.gate_ff for entry in rows
                if (entry.corner, entry.width_um, entry.length_um, entry.vgs_v, entry.vds_v) == ("tt", 1.0, 1.0, 1.8, 1.0))
    assert 3 < gate < 30


@pytest.mark.parametrize("kit_name, device, width, length", [("sky130", "nfet_01v8", 0.42, 2.0),
                                                            ("sky130", "nfet_01v8", 1.0, 4.0),
                                                            ("ihp-sg13g2", "sg13_lv_nmos", 0.5, 4.0)])
@pytest.mark.parametrize("vgs", [0.3, 0.5, 0.7])
def test_current_matches_the_output_curves(kit_name, device, width, length, vgs):
    # the output curves come from a separate dc run on a finer grid
    curves = OutputCurves(kit_name, device)
    table = CapacitanceTable(kit_name, device)
    for corner in ("ss_cold", "ff_hot"):
        expected = curves.current_ua(corner, width, length, vgs, 0.6)
        assert table.current_ua(corner, DeviceSize(width, length, 1), vgs, 0.6) == pytest.approx(expected, rel=0.02)
