import math
from dataclasses import replace
from pathlib import Path

import pytest

from dibso import char
from dibso.char import HELD_TABLES, SIMULATORS, characterise, compare_rows, output_curves, output_grid
from dibso.cli import main
from dibso.curves import CURRENT_FLOOR_UA, OutputCurves
from dibso.tables import MismatchRow, OutputRow, SweepRow, read_table, write_table
from dibso.units import DataError

ROOT = Path(__file__).resolve().parents[1]
DATA = ROOT / "data"
FIRST_CUT = ROOT / "tests" / "cases" / "first_cut"
THERMAL_VOLTAGE_27C = 1.380649e-23 * 300.15 / 1.602176634e-19
CORNERS = ("tt", "ss_cold", "ss_hot", "ff_cold", "ff_hot")


def synthetic_rows(current=lambda vgs, vds: math.exp(20 * vgs + 2 * vds)):
    """A small grid whose log current is linear in VGS and VDS, so the interpolation is exact."""
    return [OutputRow(corner, 2.0, 1.0, vgs, vds, current(vgs, vds))
            for corner in ("tt", "ss_cold") for vgs in (0.0, 0.1, 0.2, 0.3) for vds in (0.02, 0.04, 0.06, 0.1, 0.6)]


def write_curves(folder, rows, device="sg13_lv_nmos"):
    path = folder / "sg13g2" / f"{device}_output.tsv"
    write_table(path, "dibso char probe", rows)
    return path


# table input and output

def test_output_table_round_trip(tmp_path):
    rows = synthetic_rows()
    path = write_curves(tmp_path, rows)
    command, back = read_table(path, OutputRow)
    assert command == "dibso char probe"
    assert [(row.corner, row.vgs_v, row.vds_v) for row in back] == [(row.corner, row.vgs_v, row.vds_v) for row in rows]
    assert all(new.current_ua == pytest.approx(old.current_ua, rel=1e-5) for new, old in zip(back, rows))


def test_missing_output_table_names_the_file(tmp_path):
    with pytest.raises(DataError, match="sg13_lv_nmos_output.tsv"):
        OutputCurves("ihp-sg13g2", "sg13_lv_nmos", tmp_path)


def test_garbled_output_row_names_file_line_and_field(tmp_path):
    path = write_curves(tmp_path, synthetic_rows())
    lines = path.read_text().splitlines()
    lines[4] = lines[4].rsplit("\t", 1)[0] + "\tlots"
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(DataError, match=r"sg13_lv_nmos_output.tsv:5: current_ua"):
        OutputCurves("ihp-sg13g2", "sg13_lv_nmos", tmp_path)


def test_wrong_output_header_names_the_file(tmp_path):
    path = write_curves(tmp_path, synthetic_rows())
    path.write_text(path.read_text().replace("current_ua", "current_na"))
    with pytest.raises(DataError, match=r"sg13_lv_nmos_output.tsv: header lacks current_ua"):
        OutputCurves("ihp-sg13g2", "sg13_lv_nmos", tmp_path)


def test_a_hole_or_a_second_row_in_the_grid_fails(tmp_path):
    rows = synthetic_rows()
    write_curves(tmp_path / "hole", rows[:7] + rows[8:])
    with pytest.raises(DataError, match=r"output.tsv: the rows at tt, W = 2 um, L = 1 um do not fill a grid"):
        OutputCurves("ihp-sg13g2", "sg13_lv_nmos", tmp_path / "hole")
    write_curves(tmp_path / "twice", rows + [rows[7]])
    with pytest.raises(DataError, match=r"output.tsv:43: a second row at tt"):
        OutputCurves("ihp-sg13g2", "sg13_lv_nmos", tmp_path / "twice")


# bilinear interpolation in log current

def test_grid_points_return_the_table_values(tmp_path):
    rows = synthetic_rows(lambda vgs, vds: (1 + vgs) ** 3 * (1 + 10 * vds))
    write_curves(tmp_path, rows)
    curves = OutputCurves("ihp-sg13g2", "sg13_lv_nmos", tmp_path)
    for row in rows:
        value = curves.current_ua(row.corner, row.width_um, row.length_um, row.vgs_v, row.vds_v)
        assert value == pytest.approx(float(f"{row.current_ua:.6g}"), rel=1e-12)


def test_off_grid_value_lies_between_its_neighbours_and_follows_the_log(tmp_path):
    write_curves(tmp_path, synthetic_rows())
    curves = OutputCurves("ihp-sg13g2", "sg13_lv_nmos", tmp_path)
    value = curves.current_ua("tt", 2.0, 1.0, 0.15, 0.05)
    corners = [curves.current_ua("tt", 2.0, 1.0, vgs, vds) for vgs in (0.1, 0.2) for vds in (0.04, 0.06)]
    assert min(corners) < value < max(corners)
    # log current linear in both biases, so the bilinear interpolation of its log is exact
    assert value == pytest.approx(math.exp(20 * 0.15 + 2 * 0.05), rel=1e-5)


def test_off_grid_value_on_a_committed_table():
    curves = OutputCurves("ihp-sg13g2", "sg13_lv_pmos")
    neighbours = {(vgs, vds): math.log(curves.current_ua("tt", 2.0, 1.0, vgs, vds))
                  for vgs in (0.5, 0.525) for vds in (0.1, 0.12)}
    # one point by hand
    low = 0.5 * neighbours[(0.5, 0.1)] + 0.5 * neighbours[(0.5, 0.12)]
    high = 0.5 * neighbours[(0.525, 0.1)] + 0.5 * neighbours[(0.525, 0.12)]
    value = curves.current_ua("tt", 2.0, 1.0, 0.51, 0.11)
    assert value == pytest.approx(math.exp(0.6 * low + 0.4 * high), rel=1e-9)
    assert min(neighbours.values()) < math.log(value) < max(neighbours.values())


def test_zero_current_is_floored_before_the_log(tmp_path):
    write_curves(tmp_path, synthetic_rows(lambda vgs, vds: 0.0 if vgs == 0 else vgs * vds))
    curves = OutputCurves("ihp-sg13g2", "sg13_lv_nmos", tmp_path)
    assert curves.current_ua("tt", 2.0, 1.0, 0.0, 0.04) == pytest.approx(CURRENT_FLOOR_UA)
    between = curves.current_ua("tt", 2.0, 1.0, 0.05, 0.04)
    assert CURRENT_FLOOR_UA < between < 0.1 * 0.04


def test_sizes_and_ranges(tmp_path):
    write_curves(tmp_path, synthetic_rows() + [replace(row, width_um=0.5) for row in synthetic_rows()])
    curves = OutputCurves("ihp-sg13g2", "sg13_lv_nmos", tmp_path)
    assert curves.sizes() == [(0.5, 1.0), (2.0, 1.0)]
    assert curves.vgs_range("ss_cold", 2.0, 1.0) == (0.0, 0.3)
    assert curves.vds_range("tt", 0.5, 1.0) == (0.02, 0.6)


# refused sizes and biases

@pytest.mark.parametrize("vgs, vds, what", [(-1e-6, 0.04, "VGS = -1e-06 V"), (0.300001, 0.04, "VGS = 0.300001 V"),
                                            (0.1, 0.019999, "VDS = 0.019999 V"), (0.1, 0.600001, "VDS = 0.600001 V")])
def test_bias_just_past_the_table_is_refused(tmp_path, vgs, vds, what):
    write_curves(tmp_path, synthetic_rows())
    curves = OutputCurves("ihp-sg13g2", "sg13_lv_nmos", tmp_path)
    with pytest.raises(DataError, match=f"sg13_lv_nmos: {what} lies outside the output curves at tt"):
        curves.current_ua("tt", 2.0, 1.0, vgs, vds)
    # edges on the table
    assert curves.current_ua("tt", 2.0, 1.0, min(max(vgs, 0.0), 0.3), min(max(vds, 0.02), 0.6)) > 0


@pytest.mark.parametrize("corner, width, length", [("ff_hot", 2.0, 1.0), ("tt", 2.5, 1.0), ("tt", 2.0, 2.0)])
def test_untabulated_corner_width_or_length_is_refused(tmp_path, corner, width, length):
    write_curves(tmp_path, synthetic_rows())
    curves = OutputCurves("ihp-sg13g2", "sg13_lv_nmos", tmp_path)
    with pytest.raises(DataError, match=r"sg13_lv_nmos: no output curves at .*tabulated corners ss_cold, tt, sizes 2 x 1 um"):
        curves.current_ua(corner, width, length, 0.1, 0.04)
    with pytest.raises(DataError, match="sg13_lv_nmos: no output curves"):
        curves.vds_range(corner, width, length)


def test_unknown_kit_is_refused():
    with pytest.raises(DataError, match="unknown kit 'nokit'; the kits are ihp-sg13g2, sky130"):
        OutputCurves("nokit", "sg13_lv_nmos")


# the run

@pytest.mark.parametrize("kit, last_vgs, last_vds", [("ihp-sg13g2", 0.775, 1.2), ("sky130", 1.15, 1.8)])
def test_output_grid(kit, last_vgs, last_vds):
    vgs, fine, coarse = output_grid(SIMULATORS[kit].supply_v)
    assert vgs[0] == 0 and vgs[-1] == last_vgs and len(vgs) == round(last_vgs / 0.025) + 1
    assert fine == [round(0.02 * step, 6) for step in range(1, 16)]
    assert coarse[0] == 0.35 and coarse[-1] == last_vds and len(coarse) == round((last_vds - 0.35) / 0.05) + 1


def fake_ngspice(drop_line):
    """Stands in for ngspice: writes the two wrdata files of the output deck, one line short if asked."""
    def run(deck, folder, sim, seed=1):
        folder.mkdir(parents=True, exist_ok=True)
        vgs, fine, coarse = output_grid(sim.supply_v)
        for name, vds in (("fine", fine), ("coarse", coarse)):
            lines = [f"0 {gate} 0 {drain} 0 -1e-6" for gate in vgs for drain in vds]
            if name == drop_line:
                del lines[5]
            (folder / f"{name}.txt").write_text("\n".join(lines) + "\n")
        return folder
    return run


def test_output_run_reads_its_grid_and_refuses_a_short_one(tmp_path, monkeypatch):
    simulator, corner = SIMULATORS["ihp-sg13g2"], {"name": "tt", "process": "tt", "temp": 27.0}
    monkeypatch.setattr(char, "run_ngspice", fake_ngspice(None))
    rows = output_curves(simulator, "sg13_lv_nmos", corner, 2.0, 1.0, tmp_path / "whole")
    assert len(rows) == 32 * 33 and {row.current_ua for row in rows} == {1.0}
    for name in ("fine", "coarse"):
        monkeypatch.setattr(char, "run_ngspice", fake_ngspice(name))
        with pytest.raises(char.SimulationError, match=f"{name}.txt does not hold the grid of 32 VGS"):
            output_curves(simulator, "sg13_lv_nmos", corner, 2.0, 1.0, tmp_path / name)


def test_output_run_without_a_result_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(char, "run_ngspice", lambda deck, folder, sim, seed=1: folder)
    with pytest.raises(char.SimulationError, match="fine.txt: no result"):
        output_curves(SIMULATORS["ihp-sg13g2"], "sg13_lv_nmos", {"name": "tt", "process": "tt", "temp": 27.0},
                      2.0, 1.0, tmp_path)


def test_curves_run_writes_the_output_table_alone_and_holds(tmp_path, capsys):
    arguments = ["char", "--kit", "ihp-sg13g2", "--device", "sg13_lv_nmos", "--L", "4", "--curves", "0.5",
                 "--jobs", "2", "--out", str(tmp_path / "data"), "--work", str(tmp_path / "work")]
    assert main(arguments + ["--hold-to", str(DATA)]) == 0
    assert "sg13_lv_nmos_output.tsv: 5280 rows held to the committed table, 0 differ" in capsys.readouterr().out
    assert [path.name for path in (tmp_path / "data" / "sg13g2").iterdir()] == ["sg13_lv_nmos_output.tsv"]
    assert len(list((tmp_path / "work" / "ihp-sg13g2" / "sg13_lv_nmos").iterdir())) == 5
    command, _ = read_table(tmp_path / "data" / "sg13g2" / "sg13_lv_nmos_output.tsv", OutputRow)
    assert command.startswith("dibso char --kit ihp-sg13g2 --device sg13_lv_nmos --L 4 --curves 0.5 --out")

    # one step past tolerance
    path = tmp_path / "committed" / "sg13g2" / "sg13_lv_nmos_output.tsv"
    command, rows = read_table(DATA / "sg13g2" / "sg13_lv_nmos_output.tsv", OutputRow)
    rows[100] = replace(rows[100], current_ua=rows[100].current_ua * (1 + 2e-4))
    write_table(path, command, rows)
    assert main(arguments + ["--hold-to", str(tmp_path / "committed")]) == 1
    assert "1 differ" in capsys.readouterr().out


@pytest.mark.parametrize("factor, differs", [(1 + 0.9e-4, False), (1 + 1.1e-4, True), (1 - 1.1e-4, True)])
def test_output_rows_held_within_the_tolerance(factor, differs):
    _, keys, ignored = HELD_TABLES["output"]
    row = OutputRow("tt", 2.0, 1.0, 0.4, 0.1, 3.0)
    assert bool(compare_rows([row], [replace(row, current_ua=3.0 * factor)], keys, ignored)) is differs
    assert "no committed row" in compare_rows([row], [replace(row, vds_v=0.12)], keys, ignored)[0]


@pytest.mark.parametrize("options", [["--curves", "1", "--widths", "1"], ["--curves", "1", "--sweeps-only"],
                                     ["--widths", "1", "--sweeps-only"]])
def test_run_modes_exclude_one_another(tmp_path, options):
    with pytest.raises(SystemExit) as stop:
        main(["char", "--kit", "ihp-sg13g2", "--device", "sg13_lv_nmos", "--L", "1", "--out", str(tmp_path), *options])
    assert stop.value.code == 2


@pytest.mark.parametrize("option, text", [("--widths", "1,two"), ("--widths", "0,1"), ("--curves", "-1"),
                                          ("--curves", "nan"), ("--L", "1,")])
def test_bad_size_list_is_refused(tmp_path, capsys, option, text):
    lengths, extra = (text, []) if option == "--L" else ("1", [option, text])
    arguments = ["char", "--kit", "ihp-sg13g2", "--device", "sg13_lv_nmos", "--L", lengths, "--out", str(tmp_path)]
    assert main(arguments + extra) == 2
    assert f"{option} takes sizes in um above zero, comma separated, not {text!r}" in capsys.readouterr().err
    assert not (tmp_path / "sg13g2").exists()


def test_an_added_width_only_adds_rows(tmp_path):
    def run(widths, name):
        written = characterise("ihp-sg13g2", "sg13_lv_nmos", [1.0], tmp_path / name, tmp_path / "work", jobs=2,
                               pairs=20, widths=widths)
        return read_table(written["mismatch"], MismatchRow)[1]

    alone, added = run((1.0,), "alone"), run((0.5, 1.0), "added")
    assert [row.width_um for row in added] == [0.5, 1.0]
    assert replace(added[1], avt_residual_pct=0.0, abeta_residual_pct=0.0) == \
        replace(alone[0], avt_residual_pct=0.0, abeta_residual_pct=0.0)


# committed tables

COMMITTED = [("ihp-sg13g2", "sg13g2", "sg13_lv_nmos", DATA, [(0.5, 4.0), (1.0, 4.0)]),
             ("ihp-sg13g2", "sg13g2", "sg13_lv_pmos", DATA, [(2.0, 1.0)]),
             ("sky130", "sky130", "nfet_01v8", DATA, [(0.42, 2.0), (0.42, 4.0), (1.0, 2.0), (1.0, 4.0)]),
             ("sky130", "sky130", "pfet_01v8", DATA, [(2.0, 2.0)]),
             ("ihp-sg13g2", "sg13g2", "sg13_lv_nmos", FIRST_CUT, [(2.0, 2.0), (2.5, 2.0)])]
TABLE_NAMES = ["sg13_lv_nmos", "sg13_lv_pmos", "nfet_01v8", "pfet_01v8", "first_cut"]


def tables(misses=None):
    """The committed tables as test parameters, each listed miss as a strict xfail with its reason."""
    misses = misses or {}
    return [pytest.param(*table, id=name,
                         marks=[pytest.mark.xfail(strict=True, reason=misses[name])] if name in misses else [])
            for table, name in zip(COMMITTED, TABLE_NAMES)]


# The models' weak-inversion current per um depends on the finger width. The threshold alone moves by
# 39 mV between the 1 and 2 um pfet_01v8 fingers at tt. The figures are the extremes of the compared points.
WIDTH_MISSES = {
    "sg13_lv_nmos": "a 0.5 um finger carries -24% (ss_cold) to +33% (ff_cold) per um against the 1 um sweep",
    "sg13_lv_pmos": "a 2 um finger carries -17% (ff_cold) to -3% (ss_hot) per um against the 1 um sweep",
    "pfet_01v8": "a 2 um finger carries -63% (tt) to -54% (ff_hot) per um against the 1 um sweep",
    "nfet_01v8": "a 0.42 um finger carries +13% (ss_cold, L = 4 um) to +128% (ff_hot, L = 2 um) per um against the "
                 "1 um sweep, while the 1 um fingers lie within 0.8%",
    "first_cut": "2 and 2.5 um fingers carry up to +59% (ss_cold, 2.5 um) per um against the 1 um sweep",
}
DRAIN_LAW_MISSES = {
    "first_cut": "-10.9% at 2.5 um, VGS = 0.15 V: the sg13_lv_nmos model's drain conductance in weak inversion "
                 "lowers the ratio by about 9%, and the log interpolation on the 20 mV grid by 1.5% more",
}


@pytest.mark.parametrize("kit, short, device, data, sizes", tables())
def test_committed_curves_cover_the_grid(kit, short, device, data, sizes):
    command, rows = read_table(data / short / f"{device}_output.tsv", OutputRow)
    widths = ",".join(f"{width:g}" for width in sorted({width for width, _ in sizes}))
    lengths = ",".join(f"{length:g}" for length in sorted({length for _, length in sizes}))
    assert command.startswith(f"dibso char --kit {kit} --device {device} --L {lengths} --curves {widths}")
    curves = OutputCurves(kit, device, data)
    assert curves.sizes() == sizes
    vgs, fine, coarse = output_grid(SIMULATORS[kit].supply_v)
    for corner in CORNERS:
        for width, length in sizes:
            assert curves.vgs_range(corner, width, length) == (0.0, vgs[-1])
            assert curves.vds_range(corner, width, length) == (fine[0], coarse[-1])
    assert len(rows) == len(CORNERS) * len(sizes) * len(vgs) * (len(fine) + len(coarse))


def sweep_curve(short, device, corner, length):
    _, rows = read_table(DATA / short / f"{device}_sweep.tsv", SweepRow)
    curve = sorted((row for row in rows if row.corner == corner and row.length_um == length), key=lambda row: row.vgs_v)
    assert curve, f"no sweep at {corner}, L = {length} um"
    return curve


def on_curve_grid(vgs):
    return vgs > 0 and abs(vgs / 0.025 - round(vgs / 0.025)) < 1e-6


def weak(row, curve):
    # weak inversion where gm/ID stands at 85% of its peak or more, as for the mismatch solve
    return row.gm_over_id_per_v >= 0.85 * max(point.gm_over_id_per_v for point in curve)


# The sweeps ran at ngspice's default gmin of 1 pS and abstol of 1 pA, which put about a picoampere
# on their currents, so only sweep currents of 100 pA and more are compared.
SWEEP_CURRENT_FLOOR_UA = 1e-4


@pytest.mark.parametrize("kit, short, device, data, sizes", tables(WIDTH_MISSES))
def test_curves_at_half_supply_match_the_sweeps(kit, short, device, data, sizes):
    """Curve current per um of width at VDS = VDD/2 against the sweep's current density.

    At every corner, at each VGS of both grids (multiples of 50 mV), where the finger has the sweep's
    width or the sweep is in weak inversion, and the sweep carries at least 100 pA.
    """
    curves = OutputCurves(kit, device, data)
    compared = []
    for corner in CORNERS:
        for width, length in sizes:
            curve = sweep_curve(short, device, corner, length)
            top = curves.vgs_range(corner, width, length)[1]
            for row in curve:
                if not on_curve_grid(row.vgs_v) or row.vgs_v > top + 1e-9:
                    continue
                if row.current_density_ua_per_um * row.width_um < SWEEP_CURRENT_FLOOR_UA:
                    continue
                if width == row.width_um or weak(row, curve):
                    density = curves.current_ua(corner, width, length, row.vgs_v, row.vds_v) / width
                    compared.append((density / row.current_density_ua_per_um - 1, corner, width, row.vgs_v))
    assert len(compared) >= 5
    worst = max(compared, key=lambda point: abs(point[0]))
    assert abs(worst[0]) <= 0.03, worst


@pytest.mark.xfail(strict=True, raises=AssertionError,
                   reason="the sweeps ran at ngspice's default gmin of 1 pS, which adds about 0.9 pA at VDS = 0.9 V: "
                          "the 1 um nfet_01v8 sweep at L = 4 um reads 6.3 times the curve current at tt, VGS = 0.05 V")
def test_sweeps_between_1_and_100_pa_match_the_curves():
    curves = OutputCurves("sky130", "nfet_01v8")
    compared = []
    for corner in CORNERS:
        for row in sweep_curve("sky130", "nfet_01v8", corner, 4.0):
            if on_curve_grid(row.vgs_v) and 1e-6 <= row.current_density_ua_per_um < SWEEP_CURRENT_FLOOR_UA:
                current = curves.current_ua(corner, 1.0, 4.0, row.vgs_v, row.vds_v)
                compared.append((row.current_density_ua_per_um / current - 1, corner, row.vgs_v))
    assert len(compared) >= 5
    worst = max(compared, key=lambda point: abs(point[0]))
    assert abs(worst[0]) <= 0.03, worst


@pytest.mark.parametrize("kit, short, device, data, sizes", tables(DRAIN_LAW_MISSES))
def test_weak_inversion_current_follows_the_drain_voltage_law(kit, short, device, data, sizes):
    """I(VDS = 2 U_T) / I(VDS = 6 U_T) at tt against (1 - exp(-2)) / (1 - exp(-6))."""
    curves = OutputCurves(kit, device, data)
    expected = (1 - math.exp(-2)) / (1 - math.exp(-6))
    ratios = []
    for width, length in sizes:
        curve = sweep_curve(short, device, "tt", length)
        for row in curve:
            if on_curve_grid(row.vgs_v) and weak(row, curve):
                low = curves.current_ua("tt", width, length, row.vgs_v, 2 * THERMAL_VOLTAGE_27C)
                high = curves.current_ua("tt", width, length, row.vgs_v, 6 * THERMAL_VOLTAGE_27C)
                ratios.append((low / high / expected - 1, width, row.vgs_v))
    assert ratios
    worst = max(ratios, key=lambda point: abs(point[0]))
    assert abs(worst[0]) <= 0.10, worst


@pytest.mark.parametrize("kit, short, device, data, sizes", tables())
def test_curves_match_a_sweep_at_their_own_width(tmp_path, kit, short, device, data, sizes):
    """Curve current at VDS = VDD/2 against a fresh sweep of a finger of the same size, within 1%.

    All corners on ihp-sg13g2 and tt alone on sky130A, whose runs take seconds each.
    """
    simulator = SIMULATORS[kit]
    curves = OutputCurves(kit, device, data)
    chosen = CORNERS if kit == "ihp-sg13g2" else ("tt",)
    compared = []
    for corner in (corner for corner in char.corners(simulator) if corner["name"] in chosen):
        for width, length in sizes:
            folder = tmp_path / f"{corner['name']}_w{width:g}"
            top = curves.vgs_range(corner["name"], width, length)[1]
            for row in char.sweep(simulator, device, corner, width, length, folder):
                if on_curve_grid(row.vgs_v) and row.vgs_v <= top + 1e-9 \
                        and row.current_density_ua_per_um * width >= SWEEP_CURRENT_FLOOR_UA:
                    current = curves.current_ua(corner["name"], width, length, row.vgs_v, row.vds_v)
                    compared.append((current / (row.current_density_ua_per_um * width) - 1, corner["name"], width,
                                     row.vgs_v))
    assert len(compared) >= 5
    worst = max(compared, key=lambda point: abs(point[0]))
    assert abs(worst[0]) <= 0.01, worst
