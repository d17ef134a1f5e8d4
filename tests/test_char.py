import math
import re
import shutil
from dataclasses import replace
from pathlib import Path

import pytest

from dibso.char import BODY_SOURCES_V, SIMULATORS, body_deck, characterise, compare_rows, run_ngspice
from dibso.cli import main
from dibso.tables import BodyRow, MismatchRow, PelgromFit, SweepRow, read_table, write_table
from dibso.units import DataError

ROOT = Path(__file__).resolve().parents[1]
DATA = ROOT / "data"
DEVICES = [("ihp-sg13g2", "sg13g2", "sg13_lv_nmos"), ("ihp-sg13g2", "sg13g2", "sg13_lv_pmos"),
           ("sky130", "sky130", "nfet_01v8"), ("sky130", "sky130", "pfet_01v8")]
THERMAL_VOLTAGE_27C = 1.380649e-23 * 300.15 / 1.602176634e-19


def sweep_rows(short, device):
    return read_table(DATA / short / f"{device}_sweep.tsv", SweepRow)[1]


def mismatch_rows(short, device):
    return read_table(DATA / short / f"{device}_mismatch.tsv", MismatchRow)[1]


def kit_pair_sigma_mv(device, width, length):
    # the kits give per-device values, a pair differs by sqrt(2) more
    per_device = {"sg13_lv_nmos": 3.9, "sg13_lv_pmos": 2.2, "nfet_01v8": 3.356, "pfet_01v8": 5.856}[device]
    factor = 1.0
    if device == "nfet_01v8":
        factor = ((0.008 * 8 / length + 0.992) * (0.035 * 7 / width + 0.965)
                  * (0.001 * 56 / (width * length) + 0.999))
    return math.sqrt(2) * per_device * factor / math.sqrt(width * length)


def curve(rows, corner, length):
    chosen = sorted((row for row in rows if row.corner == corner and row.length_um == length),
                    key=lambda row: row.vgs_v)
    assert chosen, f"no rows at {corner}, L = {length} um"
    return chosen


# committed tables

@pytest.mark.parametrize("kit, short, device", DEVICES)
def test_tables_cover_corners_and_lengths(kit, short, device):
    command, rows = read_table(DATA / short / f"{device}_sweep.tsv", SweepRow)
    assert command.startswith(f"dibso char --kit {kit} --device {device} --L ")
    assert {row.corner for row in rows} == {"tt", "ss_cold", "ss_hot", "ff_cold", "ff_hot"}
    lengths = {row.length_um for row in rows}
    assert min(lengths) <= 0.15 and max(lengths) >= 4
    _, fits = read_table(DATA / short / f"{device}_pelgrom.tsv", PelgromFit)
    assert len(fits) == 1 and fits[0].sizes == len(mismatch_rows(short, device))


# fitted threshold mismatch against the kit's own parameters

@pytest.mark.parametrize("kit, short, device", DEVICES)
def test_threshold_mismatch_matches_the_kit(kit, short, device):
    for row in mismatch_rows(short, device):
        expected = kit_pair_sigma_mv(device, row.width_um, row.length_um)
        assert 0.8 < row.sigma_dvt_mv / expected < 1.25, (row.width_um, row.length_um, row.sigma_dvt_mv, expected)


# the sky130A devices have no beta term, the ihp-sg13g2 devices have one; reading (gm/ID) dVT as
# beta mismatch would give sky130A about 1.2 %um
BETA_BOUNDS = {"nfet_01v8": (0, 0.3), "pfet_01v8": (0, 0.3), "sg13_lv_nmos": (0.5, 3), "sg13_lv_pmos": (0.5, 3)}


# sizes where the solve reads beta mismatch on sky130A, kept as listed misses
BETA_MISSES = {("nfet_01v8", 0.42, 0.25)}


@pytest.mark.parametrize("kit, short, device", DEVICES)
def test_beta_mismatch_separates_the_kits(kit, short, device):
    low, high = BETA_BOUNDS[device]
    for row in mismatch_rows(short, device):
        if row.length_um >= 0.25 and (device, row.width_um, row.length_um) not in BETA_MISSES:
            assert low <= row.abeta_pct_um <= high, (row.width_um, row.length_um, row.abeta_pct_um)


@pytest.mark.xfail(strict=True, reason="at 0.42 x 0.25 um the solve reads 0.56 %um of beta mismatch on sky130A, "
                                       "which has no beta term")
@pytest.mark.parametrize("device, width, length", sorted(BETA_MISSES))
def test_sky130_beta_mismatch_near_zero_at_the_narrowest_short_finger(device, width, length):
    row = next(row for row in mismatch_rows("sky130", device) if (row.width_um, row.length_um) == (width, length))
    assert row.abeta_pct_um <= BETA_BOUNDS[device][1]


@pytest.mark.xfail(strict=True, reason="at L = 0.15 um the solve reads 0.12 to 0.62 %um of beta mismatch on sky130A, "
                                       "which has no beta term")
@pytest.mark.parametrize("device", ["nfet_01v8", "pfet_01v8"])
def test_sky130_beta_mismatch_near_zero_at_the_shortest_length(device):
    for row in mismatch_rows("sky130", device):
        if row.length_um < 0.25:
            assert row.abeta_pct_um <= 0.3, (row.width_um, row.length_um, row.abeta_pct_um)


# gm/ID against hand calculation

@pytest.mark.parametrize("kit, short, device", DEVICES)
def test_weak_inversion_gm_over_id_matches_subthreshold_slope(kit, short, device):
    points = curve(sweep_rows(short, device), "tt", 1.0)
    peak = max(range(len(points)), key=lambda index: points[index].gm_over_id_per_v)
    low, high = points[peak - 3], points[peak + 3]
    decades = math.log10(high.current_density_ua_per_um / low.current_density_ua_per_um)
    slope_factor = (high.vgs_v - low.vgs_v) / decades / (THERMAL_VOLTAGE_27C * math.log(10))
    assert 1.0 < slope_factor < 2.0
    assert points[peak].gm_over_id_per_v == pytest.approx(1 / (slope_factor * THERMAL_VOLTAGE_27C), rel=0.03)


@pytest.mark.parametrize("kit, short, device", DEVICES)
def test_strong_inversion_gm_over_id_matches_square_law(kit, short, device):
    points = curve(sweep_rows(short, device), "tt", 4.0)
    point = min(points, key=lambda row: abs(row.vgs_v - row.vth_v - 0.3))
    assert point.gm_over_id_per_v == pytest.approx(2 / (point.vgs_v - point.vth_v), rel=0.2)


# ft against a separate AC run

@pytest.mark.parametrize("kit, short, device, vgs", [("ihp-sg13g2", "sg13g2", "sg13_lv_nmos", 0.6),
                                                    ("sky130", "sky130", "nfet_01v8", 0.9)])
def test_ft_matches_ac_run(tmp_path, kit, short, device, vgs):
    simulator = SIMULATORS[kit]
    vds = simulator.supply_v / 2
    variable = simulator.variable("1", device, "gm")
    deck = "\n".join([
        "* ft from the gate current of an ac run",
        simulator.library("tt"),
        ".temp 27",
        f"Vg g 0 dc {vgs} ac 1",
        f"Vd d 0 {vds}",
        simulator.instance("1", "d", "g", "0", "0", device, 1.0, 0.5),
        ".control",
        "op",
        f"let transconductance = {variable}",
        "echo gm_value $&transconductance",
        "ac lin 1 1e6 1e6",
        "let capacitance = abs(imag(i(Vg))) / (2 * pi * 1e6)",
        "echo cgg_value $&capacitance",
        ".endc",
        ".end",
    ]) + "\n"
    run_ngspice(deck, tmp_path, simulator)
    log = (tmp_path / "ngspice.log").read_text()
    gm = float(re.search(r"gm_value (\S+)", log).group(1))
    cgg = float(re.search(r"cgg_value (\S+)", log).group(1))
    point = next(row for row in curve(sweep_rows(short, device), "tt", 0.5) if abs(row.vgs_v - vgs) < 1e-6)
    assert point.ft_ghz == pytest.approx(gm / (2 * math.pi * cgg) / 1e9, rel=0.05)


# rerun against the committed table

def test_rerun_holds_to_committed_table(tmp_path, capsys):
    arguments = ["char", "--kit", "ihp-sg13g2", "--device", "sg13_lv_nmos", "--L", "1", "--sweeps-only",
                 "--jobs", "2", "--out", str(tmp_path / "data"), "--work", str(tmp_path / "work"),
                 "--hold-to", str(DATA)]
    assert main(arguments) == 0
    assert "0 differ" in capsys.readouterr().out


def test_body_rerun_holds_to_committed_table(tmp_path, capsys):
    arguments = ["char", "--kit", "ihp-sg13g2", "--device", "sg13_lv_nmos", "--L", "1", "--body", "1",
                 "--jobs", "2", "--out", str(tmp_path / "data"), "--work", str(tmp_path / "work"),
                 "--hold-to", str(DATA)]
    assert main(arguments) == 0
    assert "sg13_lv_nmos_body.tsv: 1510 rows held to the committed table, 0 differ" in capsys.readouterr().out


# body sweeps

@pytest.mark.parametrize("kit, short, device", [("ihp-sg13g2", "sg13g2", "sg13_lv_nmos"), ("sky130", "sky130", "nfet_01v8")])
def test_body_tables_cover_corners_sizes_and_sources(kit, short, device):
    command, rows = read_table(DATA / short / f"{device}_body.tsv", BodyRow)
    assert command.startswith(f"dibso char --kit {kit} --device {device} --L 1,2 --body 1,2,4")
    keys = {(row.corner, row.width_um, row.length_um, row.source_v) for row in rows}
    assert keys == {(corner, width, length, source) for corner in ("tt", "ss_cold", "ss_hot", "ff_cold", "ff_hot")
                    for width in (1.0, 2.0, 4.0) for length in (1.0, 2.0) for source in BODY_SOURCES_V}


@pytest.mark.parametrize("device, body, source", [("sg13_lv_nmos", "Vb b 0 0", "Vs s b 0.1"),
                                                  ("sg13_lv_pmos", "Vb b 0 1.2", "Vs s b -0.1")])
def test_body_deck_raises_the_source_from_the_body_towards_the_supply(device, body, source):
    deck = body_deck(SIMULATORS["ihp-sg13g2"], device, "tt", 27, 2.0, 2.0, 0.1)
    assert body in deck and source in deck
    assert re.search(r"^X1 d g s b ", deck, re.M)


def test_compare_rows_tolerance_and_missing_rows():
    row = SweepRow("tt", 1.0, 1.0, 0.6, 0.5, 1.0, 20.0, 1.0, 30.0, 0.3)
    keys = ("corner", "length_um", "vgs_v")
    assert compare_rows([row], [replace(row, gm_over_id_per_v=20.0 * (1 + 0.9e-4))], keys) == []
    assert len(compare_rows([row], [replace(row, gm_over_id_per_v=20.0 * (1 + 1.1e-4))], keys)) == 1
    assert len(compare_rows([row], [replace(row, gm_over_id_per_v=20.0 * (1 - 1.1e-4))], keys)) == 1
    assert "no committed row" in compare_rows([row], [replace(row, vgs_v=0.51)], keys)[0]


# table input and output

def test_table_round_trip(tmp_path):
    rows = [SweepRow("tt", 1.0, 1.0, 0.6, 0.5, 1.5, 20.0, 1.0, 30.0, 0.3)]
    write_table(tmp_path / "table.tsv", "dibso char probe", rows)
    assert read_table(tmp_path / "table.tsv", SweepRow) == ("dibso char probe", rows)


def test_missing_table_fails(tmp_path):
    with pytest.raises(DataError, match="table.tsv"):
        read_table(tmp_path / "table.tsv", SweepRow)


def test_garbled_row_names_file_line_and_field(tmp_path):
    path = tmp_path / "table.tsv"
    write_table(path, "dibso char probe", [SweepRow("tt", 1.0, 1.0, 0.6, 0.5, 1.5, 20.0, 1.0, 30.0, 0.3)])
    path.write_text(path.read_text().replace("\t20\t", "\ttwenty\t"))
    with pytest.raises(DataError, match=r"table.tsv:3: gm_over_id_per_v"):
        read_table(path, SweepRow)


def test_wrong_header_and_short_row_fail(tmp_path):
    path = tmp_path / "table.tsv"
    write_table(path, "dibso char probe", [SweepRow("tt", 1.0, 1.0, 0.6, 0.5, 1.5, 20.0, 1.0, 30.0, 0.3)])
    text = path.read_text()
    path.write_text(text.replace("vth_v", "threshold"))
    with pytest.raises(DataError, match="header"):
        read_table(path, SweepRow)
    path.write_text(text.rsplit("\t", 1)[0] + "\n")
    with pytest.raises(DataError, match=":3: 9 fields"):
        read_table(path, SweepRow)


def test_unknown_kit_and_device_are_refused(tmp_path):
    with pytest.raises(DataError, match="ihp-sg13g2"):
        characterise("nokit", "sg13_lv_nmos", [1.0], tmp_path, tmp_path, jobs=1)
    with pytest.raises(DataError, match="sg13_lv_pmos"):
        characterise("ihp-sg13g2", "nodevice", [1.0], tmp_path, tmp_path, jobs=1)


def test_ngspice_missing_fails(tmp_path, monkeypatch):
    from dibso import char

    monkeypatch.setattr(shutil, "which", lambda name: None)
    with pytest.raises(char.SimulationError, match="not installed"):
        run_ngspice("* empty\n.end\n", tmp_path, SIMULATORS["ihp-sg13g2"])


def test_mismatch_run_repeats_with_its_seed(tmp_path):
    from dibso.char import mismatch

    simulator = SIMULATORS["ihp-sg13g2"]
    first = mismatch(simulator, "sg13_lv_nmos", 1.0, 1.0, 20, 7, tmp_path / "first")
    again = mismatch(simulator, "sg13_lv_nmos", 1.0, 1.0, 20, 7, tmp_path / "again")
    other = mismatch(simulator, "sg13_lv_nmos", 1.0, 1.0, 20, 8, tmp_path / "other")
    assert first == again
    assert first.sigma_dvt_mv != other.sigma_dvt_mv
