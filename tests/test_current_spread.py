import importlib.util
from pathlib import Path

import pytest

SCRIPT = Path(__file__).parent / "cases" / "current_spread.py"
SPEC = importlib.util.spec_from_file_location("current_spread", SCRIPT)
current_spread = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(current_spread)

PRINTOUTS = Path(__file__).parent / "cases" / "bias_points"
CORNERS = ("tt", "ss_cold", "ss_hot", "ff_cold", "ff_hot")


def committed(kit_name, corner):
    return current_spread.read_printout(PRINTOUTS / f"{kit_name}_{corner}.txt")[2]


def printout(folder, kit_name, corner, figures, extra="", name=None):
    path = folder / (name or f"{kit_name}_{corner}.txt")
    lines = [f"# {kit_name} {corner}", *(f"{key} = {value:g}" for key, value in figures.items())]
    path.write_text("\n".join(lines) + "\n" + extra)
    return path


def printouts(folder, kit_name="ihp-sg13g2", skip=None, figures=None):
    return [printout(folder, kit_name, corner, (figures or {}).get(corner, committed(kit_name, corner)))
            for corner in CORNERS if corner != skip]


def run(paths, capsys):
    code = current_spread.main([str(path) for path in paths])
    captured = capsys.readouterr()
    return code, captured.out, captured.err


def test_tables_of_every_corner_on_both_kits(tmp_path, capsys):
    code, output, error = run(sorted(PRINTOUTS.glob("*.txt")), capsys)
    assert (code, error) == (0, "")
    assert output.startswith("## ihp-sg13g2")
    assert "## sky130" in output
    assert "| ff_hot | 0.4231 uA | " in output
    assert "Hand reference beyond 10 % of the bench: ff_hot." in output
    assert "Hand reference beyond 10 % of the bench: none." in output


# missing and garbled input

def test_missing_printout_file_fails_naming_it(tmp_path, capsys):
    paths = printouts(tmp_path, skip="ss_hot") + [tmp_path / "ihp-sg13g2_ss_hot.txt"]
    code, output, error = run(paths, capsys)
    assert (code, output) == (1, "")
    assert error.count("\n") == 1
    assert "ihp-sg13g2_ss_hot.txt: cannot read" in error


@pytest.mark.parametrize("corner", CORNERS)
def test_missing_corner_fails(tmp_path, capsys, corner):
    code, output, error = run(printouts(tmp_path, skip=corner), capsys)
    assert (code, output) == (1, "")
    assert error == f"current_spread: no bias printout for ihp-sg13g2 {corner}\n"


@pytest.mark.parametrize("name", current_spread.FIGURES)
def test_missing_figure_fails_naming_the_file(tmp_path, capsys, name):
    figures = {key: value for key, value in committed("ihp-sg13g2", "ff_cold").items() if key != name}
    code, output, error = run(printouts(tmp_path, figures={"ff_cold": figures}), capsys)
    assert (code, output) == (1, "")
    assert error == f"current_spread: {tmp_path / 'ihp-sg13g2_ff_cold.txt'}: lacks {name}\n"


@pytest.mark.parametrize("value", [0.0, -0.5])
def test_figure_not_above_zero_fails_naming_the_file(tmp_path, capsys, value):
    figures = {**committed("ihp-sg13g2", "ss_cold"), "tail_n_0v8_ua": value}
    code, output, error = run(printouts(tmp_path, figures={"ss_cold": figures}), capsys)
    assert (code, output) == (1, "")
    assert error.count("\n") == 1
    assert "ihp-sg13g2_ss_cold.txt: tail_n_0v8_ua" in error and "not above zero" in error


@pytest.mark.parametrize("extra, message", [
    ("tail_p_0v4_ua 2.9\n", "not a bring-up figure"),
    ("Error: ngspice stopped\n", "not a bring-up figure"),
    ("tail_n_0v8_ua = nan\n", "no finite value"),
    ("tail_n_0v8_ua = 6.7.3\n", "no finite value"),
    ("reference_0v6_ua = 0.76\n", "given twice"),
])
def test_garbled_line_fails_naming_the_file(tmp_path, capsys, extra, message):
    paths = printouts(tmp_path, skip="ff_hot")
    paths.append(printout(tmp_path, "ihp-sg13g2", "ff_hot", committed("ihp-sg13g2", "ff_hot"), extra))
    code, output, error = run(paths, capsys)
    assert (code, output) == (1, "")
    assert error.count("\n") == 1
    assert error.startswith(f"current_spread: {paths[-1]}: ") and message in error


def test_duplicate_corner_fails_naming_both_files(tmp_path, capsys):
    paths = printouts(tmp_path)
    paths.append(printout(tmp_path, "ihp-sg13g2", "tt", committed("ihp-sg13g2", "tt"), name="again.txt"))
    code, output, error = run(paths, capsys)
    assert (code, output) == (1, "")
    assert error == (f"current_spread: {tmp_path / 'again.txt'}: a second printout for ihp-sg13g2 tt, "
                     f"after {tmp_path / 'ihp-sg13g2_tt.txt'}\n")


# spread and line

def test_spread_is_fast_over_slow_by_hand_division():
    bench = {corner: committed("sky130", corner) for corner in CORNERS}
    ratios = current_spread.spread(bench)
    assert ratios["reference_0v6_ua"] == pytest.approx(0.45354 / 0.36619)
    assert ratios["tail_n_0v8_ua"] == pytest.approx(3.6167 / 2.8675)


@pytest.mark.parametrize("slow, fast", [(1.0, 3.0), (3.0, 1.0)])
def test_spread_keeps_its_order_either_way(slow, fast):
    # a middle corner above both must not enter the spread
    currents = {"ss_cold": {"x": slow}, "tt": {"x": 9.0}, "ff_hot": {"x": fast}}
    assert current_spread.spread(currents) == {"x": pytest.approx(fast / slow)}


@pytest.mark.parametrize("low, high, change", [(0.95, 1.02, 0.05), (0.98, 1.07, 0.07)])
def test_line_change_is_the_greater_move_either_way(low, high, change):
    figures = {"reference_0v6_ua": 1.0, "reference_0v6_supply_low_ua": low, "reference_0v6_supply_high_ua": high}
    assert current_spread.line_change(figures) == pytest.approx(change)


# the comparison catches a doubled figure and swapped corners

def hand_of(kit_name):
    return current_spread.hand_currents(kit_name)


@pytest.mark.parametrize("hand, bench, missed", [(1.0, 0.9, True), (1.0, 0.92, False), (0.9, 1.0, False),
                                                 (0.899, 1.0, True)])
def test_band_just_either_side_of_10_percent(hand, bench, missed):
    figures = {"tt": {"reference_0v6_ua": bench}}
    assert (current_spread.misses(figures, {"tt": {"reference": hand}}) == ["tt"]) == missed


def test_doubled_bench_reference_is_missed():
    bench = {corner: committed("sky130", corner) for corner in CORNERS}
    assert current_spread.misses(bench, hand_of("sky130")) == []
    bench["tt"] = {**bench["tt"], "reference_0v6_ua": 2 * bench["tt"]["reference_0v6_ua"]}
    assert current_spread.misses(bench, hand_of("sky130")) == ["tt"]


def test_swapped_slow_and_fast_corners_are_missed():
    bench = {corner: committed("sky130", corner) for corner in CORNERS}
    bench["ss_cold"], bench["ff_hot"] = bench["ff_hot"], bench["ss_cold"]
    assert current_spread.misses(bench, hand_of("sky130")) == ["ss_cold", "ff_hot"]
