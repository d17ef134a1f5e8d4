import importlib.util
import math
from pathlib import Path

import pytest

SCRIPT = Path(__file__).parent / "cases" / "budget_comparison.py"
SPEC = importlib.util.spec_from_file_location("budget_comparison", SCRIPT)
comparison = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(comparison)

BRINGUP = Path(__file__).parent / "cases" / "budget"
FF_HOT = comparison.read_printout(BRINGUP / "ihp-sg13g2_ff_hot.txt")[2]
SS_COLD = comparison.read_printout(BRINGUP / "ihp-sg13g2_ss_cold.txt")[2]
CURRENTS = {name: FF_HOT[name] for name in ("reference_high_ua", "tail_n_high_ua", "tail_p_high_ua",
                                            "supply_high_ua", "supply_low_ua", "buffer_tail_high_ua",
                                            "buffer_tail_low_ua", "gain_stage_high_ua", "gain_stage_low_ua",
                                            "startup_sense_high_ua", "startup_sense_low_ua")}
DELAYS = {name: value for name, value in SS_COLD.items() if name.startswith(("delay_", "crossing_"))}


def printout(folder, kit_name, corner, figures, extra=""):
    path = folder / f"{kit_name}_{corner}.txt"
    lines = [f"# {kit_name} {corner}", *(f"{name} = {value:g}" for name, value in figures.items())]
    path.write_text("\n".join(lines) + "\n" + extra)
    return path


def bench_pair(folder, kit_name="ihp-sg13g2", currents=None, delays=None):
    slow = {"reference_high_ua": SS_COLD["reference_high_ua"], **(DELAYS if delays is None else delays)}
    return [printout(folder, kit_name, "ff_hot", CURRENTS if currents is None else currents),
            printout(folder, kit_name, "ss_cold", slow)]


def test_whole_table_from_two_printouts(tmp_path, capsys):
    assert comparison.main([str(path) for path in bench_pair(tmp_path)]) == 0
    output = capsys.readouterr().out
    assert output.startswith("## ihp-sg13g2")
    assert "| supply, OUT high | ff_hot | " in output and "| delay at 0.8 V, slowest edge | ss_cold | " in output


# garbled and missing input

@pytest.mark.parametrize("extra, message", [
    ("supply_high_ua 21.6\n", "not a bring-up figure"),
    ("Error: ngspice stopped\n", "not a bring-up figure"),
    ("# ihp-sg13g2 ff_hot\n", "not a bring-up figure"),
    ("tail_n_high_ua = nan\n", "no finite value"),
    ("tail_n_high_ua = 1.2.3\n", "no finite value"),
    ("reference_high_ua = 0.76\n", "given twice"),
])
def test_garbled_line_fails(tmp_path, extra, message):
    path = printout(tmp_path, "ihp-sg13g2", "ff_hot", CURRENTS, extra)
    with pytest.raises(comparison.ComparisonError, match=message):
        comparison.read_printout(path)


@pytest.mark.parametrize("kit_name, corner, message", [("nokit", "ff_hot", "unknown kit"),
                                                       ("sky130", "nokit_corner", "no corner")])
def test_unknown_kit_or_corner_fails(tmp_path, kit_name, corner, message):
    with pytest.raises(comparison.ComparisonError, match=message):
        comparison.read_printout(printout(tmp_path, kit_name, corner, CURRENTS))


def test_printout_without_header_or_file_fails(tmp_path):
    path = tmp_path / "bare.txt"
    path.write_text("reference_high_ua = 0.75\n")
    with pytest.raises(comparison.ComparisonError, match="not a bring-up figure"):
        comparison.read_printout(path)
    path.write_text("")
    with pytest.raises(comparison.ComparisonError, match="no '# kit corner' line"):
        comparison.read_printout(path)
    with pytest.raises(comparison.ComparisonError, match="cannot read"):
        comparison.read_printout(tmp_path / "absent.txt")


def test_second_printout_of_a_corner_fails(tmp_path):
    first = printout(tmp_path, "ihp-sg13g2", "ff_hot", CURRENTS)
    second = tmp_path / "again.txt"
    second.write_text(first.read_text())
    with pytest.raises(comparison.ComparisonError, match="second printout"):
        comparison.read_printouts([first, second])


@pytest.mark.parametrize("name", [*CURRENTS, "delay_fall_0v6_ns"])
def test_missing_figure_is_named(tmp_path, capsys, name):
    currents = {key: value for key, value in CURRENTS.items() if key != name}
    delays = {key: value for key, value in DELAYS.items() if key != name}
    assert comparison.main([str(path) for path in bench_pair(tmp_path, currents=currents, delays=delays)]) == 1
    assert f"lacks {name}" in capsys.readouterr().err


def test_missing_delay_corner_fails(tmp_path, capsys):
    path = printout(tmp_path, "ihp-sg13g2", "ff_hot", CURRENTS)
    assert comparison.main([str(path)]) == 1
    assert "no bring-up printout for ihp-sg13g2 ss_cold" in capsys.readouterr().err


@pytest.mark.parametrize("value", [0.0, -1.0])
def test_bench_figure_not_above_zero_fails(tmp_path, value):
    bench = comparison.read_printouts(bench_pair(tmp_path, currents={**CURRENTS, "supply_low_ua": value}))
    with pytest.raises(comparison.ComparisonError, match="supply_low_ua"):
        comparison.comparison_rows("ihp-sg13g2", comparison.hand_figures("ihp-sg13g2"), bench)


# slowest edge and difference

@pytest.mark.parametrize("rise, fall", [(70.0, 80.0), (80.0, 70.0)])
def test_slowest_edge_is_the_greater_either_way(rise, fall):
    bench = {("sky130", "ss_cold"): {"delay_rise_0v6_ns": rise, "delay_fall_0v6_ns": fall}}
    assert comparison.slowest_ns(bench, "sky130", 0.6) == 80.0


@pytest.mark.parametrize("hand, bench, sign", [(12.0, 10.0, 1), (10.0, 12.0, -1)])
def test_difference_is_hand_less_bench_over_bench(hand, bench, sign):
    row = comparison.Row("supply", "ff_hot", "uA", hand, bench)
    assert row.difference_percent == pytest.approx(100 * (hand - bench) / bench)
    assert math.copysign(1, row.difference_percent) == sign


@pytest.mark.parametrize("hand, flagged", [(12.001, True), (11.999, False), (7.999, True), (8.001, False)])
def test_flag_just_either_side_of_20_percent(hand, flagged):
    assert comparison.Row("supply", "ff_hot", "uA", hand, 10.0).flagged == flagged


# bias points

BIAS_SCRIPT = Path(__file__).parent / "cases" / "bias_points.py"
BIAS_SPEC = importlib.util.spec_from_file_location("bias_points", BIAS_SCRIPT)
bias_points = importlib.util.module_from_spec(BIAS_SPEC)
BIAS_SPEC.loader.exec_module(bias_points)


def test_printed_figures_are_in_microamperes_and_millivolts():
    assert bias_points.printed("reference_0v6_a", 4.2e-7) == "reference_0v6_ua = 0.42"
    assert bias_points.printed("nr_v", 0.0937) == "nr_mv = 93.7"


def test_deck_reads_every_common_mode_and_both_supplies(kit, sizing):
    deck = bias_points.deck(kit.name, {"process": "tt", "temp": 27}, sizing)
    for common_mode in (0.4, 0.6, 0.8):
        assert f"alter Vinn dc={common_mode}" in deck
        assert f"alter Vinp dc={common_mode + 0.05}" in deck
    assert f"alter Vdd dc={0.9 * kit.supply_v:.4f}" in deck and f"alter Vdd dc={1.1 * kit.supply_v:.4f}" in deck
    assert all(f"echo {name} = " in deck for name in bias_points.expected_figures())


def test_a_figure_that_ngspice_did_not_print_fails(monkeypatch, tmp_path, capsys):
    figures = {name: 1e-7 for name in bias_points.expected_figures() if name != "tail_p_0v8_a"}
    monkeypatch.setattr(bias_points, "run_ngspice", lambda deck, folder, kit_name: figures)
    assert bias_points.main(["--kit", "ihp-sg13g2", "--corner", "tt", "--work", str(tmp_path)]) == 1
    captured = capsys.readouterr()
    assert captured.out == "" and "printed no tail_p_0v8_a" in captured.err


# crossing of the decision nodes

@pytest.mark.parametrize("rise, fall, crossing", [(70.0, 80.0, 55.0), (80.0, 70.0, 45.0)])
def test_crossing_is_read_on_the_slower_edge_either_way(rise, fall, crossing):
    bench = {("sky130", "ss_cold"): {"delay_rise_0v6_ns": rise, "delay_fall_0v6_ns": fall,
                                     "crossing_rise_0v6_ns": 45.0, "crossing_fall_0v6_ns": 55.0}}
    assert comparison.crossing_ns(bench, "sky130", 0.6) == crossing


@pytest.mark.parametrize("crossing, fails", [(79.999, False), (80.0, True), (80.001, True)])
def test_crossing_at_or_after_out_fails(crossing, fails):
    bench = {("sky130", "ss_cold"): {"delay_rise_0v6_ns": 70.0, "delay_fall_0v6_ns": 80.0,
                                     "crossing_rise_0v6_ns": 45.0, "crossing_fall_0v6_ns": crossing}}
    if fails:
        with pytest.raises(comparison.ComparisonError, match="cross at or after OUT"):
            comparison.crossing_ns(bench, "sky130", 0.6)
    else:
        assert comparison.crossing_ns(bench, "sky130", 0.6) == crossing


@pytest.mark.parametrize("bench, flagged", [(0.0499, False), (0.0501, True)])
def test_branch_budgeted_at_zero_is_flagged_past_its_band(bench, flagged):
    row = comparison.AbsoluteRow("buffer gain stage (MB6), OUT low", "ff_hot", "uA", 0.0, bench)
    assert row.flagged == flagged
    assert row.difference() == f"{-bench:+.3g} uA"


@pytest.mark.parametrize("name", ["crossing_fall_0v4_ns", "gain_stage_low_ua", "startup_sense_high_ua"])
def test_missing_crossing_or_branch_is_named(tmp_path, capsys, name):
    currents = {key: value for key, value in CURRENTS.items() if key != name}
    delays = {key: value for key, value in DELAYS.items() if key != name}
    assert comparison.main([str(path) for path in bench_pair(tmp_path, currents=currents, delays=delays)]) == 1
    assert f"lacks {name}" in capsys.readouterr().err


def test_rows_hold_both_output_states_and_the_parts_of_the_delay(tmp_path):
    bench = comparison.read_printouts(bench_pair(tmp_path))
    figures = [row.figure for row in comparison.comparison_rows("ihp-sg13g2", comparison.hand_figures("ihp-sg13g2"),
                                                                bench)]
    assert "supply, OUT low" in figures and "buffer gain stage (MB6), OUT high" in figures
    assert "delay at 0.8 V, to the crossing of OP and ON" in figures and "delay at 0.8 V, crossing to OUT" in figures


def test_one_sizing_for_printouts_of_two_kits_fails(tmp_path, capsys):
    paths = [*bench_pair(tmp_path), printout(tmp_path, "sky130", "ff_hot", CURRENTS)]
    sizing = Path(__file__).parent / "cases" / "budget" / "candidate" / "sky130.json"
    assert comparison.main(["--sizing", str(sizing), *map(str, paths)]) == 1
    assert "--sizing names one sizing" in capsys.readouterr().err


def test_candidate_table_from_its_printouts(capsys):
    folder = Path(__file__).parent / "cases" / "budget" / "candidate"
    assert comparison.main(["--sizing", str(folder / "sky130.json"), str(folder / "sky130_ff_hot.txt"),
                            str(folder / "sky130_ss_cold.txt")]) == 0
    output = capsys.readouterr().out
    assert output.startswith("## sky130") and "| M12 gate |" in output
