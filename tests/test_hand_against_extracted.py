import importlib.util
import math
from pathlib import Path
from types import SimpleNamespace

import pytest

SCRIPT = Path(__file__).parent / "cases" / "hand_against_extracted.py"
SPEC = importlib.util.spec_from_file_location("hand_against_extracted", SCRIPT)
compare = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(compare)

COMMON_MODES_V = (0.4, 0.5, 0.6, 0.7, 0.8)
HYSTERESIS_MV = (21.8, 21.8, 22.2, 22.6, 23.0)
DELAYS_NS = (173.9, 225.9, 165.6, 217.3, 186.0, 228.8)


def trip_log(hysteresis=HYSTERESIS_MV, offset_mv=0.0):
    lines = ["Circuit: * run at tt, 1.2 v, 27 c", ""]
    for common_mode, value in zip(COMMON_MODES_V, hysteresis):
        lines += [f"rising              =  {value / 2000:e}", f"offset_mv = {offset_mv:g}", f"hyst_mv = {value:g}"]
        if common_mode in (0.4, 0.6, 0.8):
            lines.append(f"offset_{common_mode:.1f}".replace(".", "v") + f"_mv = {offset_mv:g}")
    return "\n".join(lines) + "\n"


def write_log(folder, text):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "run.log").write_text(text)
    return folder / "run.log"


def spec_run(root, offsets=None, samples=40, delays=DELAYS_NS, supply=(20.5, 21.1, 20.92, 21.6, 20.7, 21.3)):
    """A spec folder with the nominal trip runs, samples of both trip corners, supply at ff_hot and delay at ss_cold."""
    offsets = offsets or [0.1 * number for number in range(samples)]
    for corner in ("tt", "ss_cold"):
        write_log(root / "trip" / corner, trip_log())
        for number, offset in enumerate(offsets[:samples], 1):
            write_log(root / "trip" / f"{corner}_sample_{number}", trip_log(offset_mv=offset))
    write_log(root / "supply" / "ff_hot", "".join(f"idd_ua = {value:g}\n" for value in supply))
    write_log(root / "delay" / "ss_cold", "".join(f"delay_ns = {value:g}\n" for value in delays))
    return root


def bringup(folder):
    paths = []
    for corner, nmos_ua, pmos_ua in (("tt", 3.92, 1.762), ("ss_cold", 2.42, 1.16)):
        path = folder / f"ihp-sg13g2_{corner}.txt"
        path.write_text(f"# ihp-sg13g2 {corner}\ntail_n_high_ua = {nmos_ua}\ntail_p_high_ua = {pmos_ua}\n")
        paths += ["--bringup", str(path)]
    return paths


def run(spec, tmp_path, capsys):
    code = compare.main([str(spec), *bringup(tmp_path)])
    output = capsys.readouterr()
    return code, output.out, output.err


def test_whole_tables_from_a_spec_folder(tmp_path, capsys):
    code, out, err = run(spec_run(tmp_path / "spec"), tmp_path, capsys)
    assert code == 0 and err == ""
    assert out.startswith("## Trip bench")
    assert "| hysteresis at 0.8 V | ss_cold | " in out and "| offset sigma at 0.4 V | tt | " in out
    assert "| supply, OUT high | ff_hot | " in out and "| delay at 0.6 V, slower edge | ss_cold | " in out



@pytest.mark.parametrize("supply, greatest", [
    ((20.5, 21.1, 20.92, 21.6, 20.7, 21.3), (20.92, 21.6)),
    ((20.92, 21.6, 20.5, 21.1, 20.7, 21.3), (20.92, 21.6)),
    ((20.7, 21.3, 20.5, 21.1, 20.92, 21.6), (20.92, 21.6)),
    ((20.92, 21.1, 20.5, 21.6, 20.7, 21.3), (20.92, 21.6)),
])
def test_supply_bench_takes_the_greatest_of_each_output_state(tmp_path, supply, greatest):
    folder = write_log(tmp_path / "supply", "".join(f"idd_ua = {value:g}\n" for value in supply)).parent
    assert compare.supply_bench(folder) == greatest


def test_supply_bench_refuses_a_seventh_figure(tmp_path):
    supply = (20.5, 21.1, 20.92, 21.6, 20.7, 21.3, 22.0)
    folder = write_log(tmp_path / "supply", "".join(f"idd_ua = {value:g}\n" for value in supply)).parent
    with pytest.raises(compare.ComparisonError, match="7 idd_ua figures, expected 6"):
        compare.supply_bench(folder)


# missing and garbled input

def _remove_log(spec):
    (spec / "delay" / "ss_cold" / "run.log").unlink()
    return spec / "delay" / "ss_cold" / "run.log"


def _remove_folder(spec):
    folder = spec / "supply" / "ff_hot"
    (folder / "run.log").unlink()
    folder.rmdir()
    return folder


def _remove_trip(spec):
    for folder in (spec / "trip").iterdir():
        (folder / "run.log").unlink()
        folder.rmdir()
    (spec / "trip").rmdir()
    return spec / "trip"


def _replace(path, old, new, count=1):
    def change(spec):
        log = spec / path
        text = log.read_text()
        assert old in text
        log.write_text(text.replace(old, new, count))
        return log
    return change


def _drop_sample(spec):
    folder = spec / "trip" / "ss_cold_sample_40"
    (folder / "run.log").unlink()
    folder.rmdir()
    return spec / "trip"


def _add_sample(spec):
    write_log(spec / "trip" / "tt_sample_41", trip_log())
    return spec / "trip"


@pytest.mark.parametrize("change, message", [
    (_remove_log, "cannot read"),
    (_remove_folder, "no such run folder"),
    (_remove_trip, "no such run folder"),
    (_replace("supply/ff_hot/run.log", "idd_ua = 20.92\n", ""), "5 idd_ua figures, expected 6"),
    (_replace("delay/ss_cold/run.log", "delay_ns", "delay", -1), "no delay_ns figure"),
    (_replace("trip/tt/run.log", "offset_0v8_mv", "offset_0v8"), "no offset_0v8_mv figure"),
    (_replace("trip/ss_cold_sample_7/run.log", "hyst_mv = 22.6", "hyst_mv = 22.6 mV"), "garbled figure"),
    (_replace("trip/tt/run.log", "hyst_mv = 23", "hyst_mv=23"), "garbled figure"),
    (_replace("trip/tt_sample_3/run.log", "offset_mv = 0.2", "offset_mv = 0.2.1"), "garbled figure"),
    (_replace("supply/ff_hot/run.log", "idd_ua = 21.6", "idd_ua = nan"), "garbled figure"),
    (_replace("delay/ss_cold/run.log", "delay_ns = 228.8", "delay_ns ="), "garbled figure"),
    (_replace("delay/ss_cold/run.log", "delay_ns = 228.8", "delay_ns = 0"), "not above zero"),
    (_replace("trip/tt_sample_5/run.log", "offset_0v6_mv = 0.4", "offset_0v6_mv = 0.5"), "differs from"),
    (_drop_sample, "39 ss_cold samples, expected 40"),
    (_add_sample, "41 tt samples, expected 40"),
])
def test_broken_spec_folder_fails_with_one_line(tmp_path, capsys, change, message):
    spec = spec_run(tmp_path / "spec")
    named = change(spec)
    code, out, err = run(spec, tmp_path, capsys)
    assert code == 1 and out == ""
    assert err.count("\n") == 1 and str(named) in err and message in err


def test_missing_spec_folder_fails(tmp_path, capsys):
    code, out, err = run(tmp_path / "absent", tmp_path, capsys)
    assert code == 1 and out == "" and f"{tmp_path / 'absent'}: no such run folder" in err


def test_missing_bringup_corner_fails(tmp_path, capsys):
    spec = spec_run(tmp_path / "spec")
    path = tmp_path / "tt.txt"
    path.write_text("# ihp-sg13g2 tt\ntail_n_high_ua = 3.92\ntail_p_high_ua = 1.762\n")
    assert compare.main([str(spec), "--bringup", str(path)]) == 1
    output = capsys.readouterr()
    assert output.out == "" and "no bring-up printout for ihp-sg13g2 ss_cold" in output.err


# slower edge

@pytest.mark.parametrize("delays, slower", [((100, 150, 90, 80, 70, 71), (150, 90, 71)),
                                            ((150, 100, 80, 90, 71, 70), (150, 90, 71))])
def test_slower_edge_in_either_order(tmp_path, delays, slower):
    write_log(tmp_path / "ss_cold", "".join(f"delay_ns = {value}\n" for value in delays))
    bench = compare.delay_bench(tmp_path / "ss_cold")
    assert [compare.slowest_ns(bench, "ihp-sg13g2", common_mode) for common_mode in (0.4, 0.6, 0.8)] == list(slower)


# sample standard deviation

def test_offset_sigma_is_the_sample_standard_deviation(tmp_path):
    spec = spec_run(tmp_path / "spec", offsets=[0.1 * number for number in range(40)])
    _, spread = compare.trip_bench(spec / "trip", "tt")
    # offsets evenly spaced by d over n samples have a sample variance of d^2 n (n + 1) / 12
    assert spread[0.4] == pytest.approx(0.1 * math.sqrt(40 * 41 / 12), rel=1e-9)
    assert spread[0.8] == pytest.approx(1.169045194, rel=1e-9)
    assert spread[0.4] != pytest.approx(0.1 * math.sqrt((40 * 40 - 1) / 12), rel=1e-6)


# bands

def _bench(hysteresis_mv, sigma_mv, supply_ua, delay_ns):
    figures = {}
    for common_mode in (0.4, 0.6, 0.8):
        label = f"{common_mode:.1f}".replace(".", "v")
        figures[f"delay_rise_{label}_ns"] = delay_ns / 2
        figures[f"delay_fall_{label}_ns"] = delay_ns
    trip = ({0.4: hysteresis_mv, 0.8: hysteresis_mv}, {0.4: sigma_mv, 0.8: sigma_mv})
    return {"trip": {"tt": trip, "ss_cold": trip}, "supply": (supply_ua, supply_ua),
            "delay": {("ihp-sg13g2", "ss_cold"): figures}}


def _hand(hysteresis_mv, sigma_mv, supply_ua, delay_ns):
    point = SimpleNamespace(hysteresis=SimpleNamespace(hysteresis_mv=hysteresis_mv), offset_sigma_mv=sigma_mv)
    points = {(corner, common_mode): point for corner in ("tt", "ss_cold") for common_mode in (0.4, 0.8)}
    delays = {common_mode: SimpleNamespace(total_ns=delay_ns) for common_mode in (0.4, 0.6, 0.8)}
    return points, {"supply_ua": {"high": supply_ua, "low": supply_ua}, "delays": delays}


@pytest.mark.parametrize("ratio, flagged", [(1.199, False), (1.201, True), (0.801, False), (0.799, True)])
def test_twenty_percent_band_of_hysteresis_and_budgets(ratio, flagged):
    points, hand = _hand(20.0 * ratio, 1.0, 15.0 * ratio, 50.0 * ratio)
    trip, supply, delays = compare.comparison_rows(_bench(20.0, 1.0, 15.0, 50.0), points, hand)
    hysteresis = [row for row in trip if row.figure.startswith("hysteresis")]
    sigma = [row for row in trip if row.figure.startswith("offset sigma")]
    assert len(hysteresis) == 4 and len(supply) == 2 and len(delays) == 3
    assert all(row.flagged == flagged for row in hysteresis + supply + delays)
    assert not any(row.flagged for row in sigma)


@pytest.mark.parametrize("ratio, flagged", [(1.249, False), (1.251, True), (0.751, False), (0.749, True)])
def test_twenty_five_percent_band_of_offset_sigma(ratio, flagged):
    points, hand = _hand(20.0, 1.4 * ratio, 15.0, 50.0)
    trip, _, _ = compare.comparison_rows(_bench(20.0, 1.4, 15.0, 50.0), points, hand)
    sigma = [row for row in trip if row.figure.startswith("offset sigma")]
    assert len(sigma) == 4 and all(row.flagged == flagged and row.band_percent == 25 for row in sigma)
    assert not any(row.flagged for row in trip if row.figure.startswith("hysteresis"))


def test_zero_bench_hysteresis_lies_beyond_the_band():
    row = compare.BandedRow("hysteresis at 0.4 V", "tt", "mV", 12.0, 0.0)
    assert row.difference_percent == math.inf and row.flagged


# wiring capacitance

def test_wiring_capacitance_of_the_decision_nodes(tmp_path):
    netlist = tmp_path / "comparator.spice"
    netlist.write_text("* extracted\nCw0 INN op 1e-15\nCw1 on op 2.5e-15\nCW2 ON VSS 4e-15\nCw3 INN INP 9e-15\n"
                       "M1 op INN TN VSS sg13_lv_nmos\n")
    totals, between = compare.wiring_capacitance_ff(netlist)
    assert totals["op"] == pytest.approx(3.5) and totals["on"] == pytest.approx(6.5)
    assert between == pytest.approx(2.5)


@pytest.mark.parametrize("text, message", [("Cw0 op on\n", "garbled wiring capacitance"),
                                           ("Cw0 op on 1f\n", "garbled wiring capacitance"),
                                           ("Cw0 op on -1e-15\n", "garbled wiring capacitance"),
                                           ("C0 op on 1e-15\n", "no Cw line")])
def test_garbled_netlist_fails(tmp_path, text, message):
    netlist = tmp_path / "comparator.spice"
    netlist.write_text(text)
    with pytest.raises(compare.ComparisonError, match=message):
        compare.wiring_capacitance_ff(netlist)
    with pytest.raises(compare.ComparisonError, match="cannot read"):
        compare.wiring_capacitance_ff(tmp_path / "absent.spice")
