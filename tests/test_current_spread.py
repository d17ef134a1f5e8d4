import importlib.util
from pathlib import Path

import pytest

SCRIPT = Path(__file__).parent / "cases" / "current_spread.py"
SPEC = importlib.util.spec_from_file_location("current_spread", SCRIPT)
current_spread = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(current_spread)

CORNERS = ("tt", "ss_cold", "ss_hot", "ff_cold", "ff_hot")
# ihp-sg13g2 schematic at ceb36c5, reference, NMOS tail and PMOS tail
CURRENTS = {"tt": (0.4604, 3.92, 1.762), "ss_cold": (0.3096, 2.42, 1.16), "ss_hot": (0.5392, 4.617, 2.083),
            "ff_cold": (0.4177, 3.594, 1.585), "ff_hot": (0.7575, 6.734, 2.925)}


def printout(folder, kit_name, corner, figures, extra="", name=None):
    path = folder / (name or f"{kit_name}_{corner}.txt")
    lines = [f"# {kit_name} {corner}", *(f"{key} = {value:g}" for key, value in figures.items())]
    path.write_text("\n".join(lines) + "\n" + extra)
    return path


def figures_at(corner):
    return dict(zip(current_spread.FIGURES, CURRENTS[corner]))


def printouts(folder, kit_name="ihp-sg13g2", skip=None, figures=None):
    return [printout(folder, kit_name, corner, (figures or {}).get(corner, figures_at(corner)))
            for corner in CORNERS if corner != skip]


def run(paths, capsys):
    code = current_spread.main([str(path) for path in paths])
    captured = capsys.readouterr()
    return code, captured.out, captured.err


def test_table_of_every_corner_on_both_kits(tmp_path, capsys):
    paths = printouts(tmp_path) + printouts(tmp_path, "sky130")
    code, output, error = run(paths, capsys)
    assert (code, error) == (0, "")
    assert output.startswith("## ihp-sg13g2")
    assert "## sky130" in output
    rows = [line for line in output.splitlines() if line.startswith("| ")]
    assert [row.split(" | ")[0] for row in rows[2:8]] == [*(f"| {corner}" for corner in CORNERS),
                                                          "| spread ss_cold to ff_hot"]
    assert "| ff_hot | 0.757 uA | " in output
    assert "| spread ss_cold to ff_hot | 2.45 | " in output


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
    assert error == f"current_spread: no bring-up printout for ihp-sg13g2 {corner}\n"


@pytest.mark.parametrize("name", current_spread.FIGURES)
def test_missing_figure_fails_naming_the_file(tmp_path, capsys, name):
    figures = {key: value for key, value in figures_at("ff_cold").items() if key != name}
    code, output, error = run(printouts(tmp_path, figures={"ff_cold": figures}), capsys)
    assert (code, output) == (1, "")
    assert error == f"current_spread: {tmp_path / 'ihp-sg13g2_ff_cold.txt'}: lacks {name}\n"


@pytest.mark.parametrize("value", [0.0, -0.5])
def test_figure_not_above_zero_fails_naming_the_file(tmp_path, capsys, value):
    figures = {**figures_at("ss_cold"), "tail_n_high_ua": value}
    code, output, error = run(printouts(tmp_path, figures={"ss_cold": figures}), capsys)
    assert (code, output) == (1, "")
    assert error.count("\n") == 1
    assert "ihp-sg13g2_ss_cold.txt: tail_n_high_ua" in error and "not above zero" in error


@pytest.mark.parametrize("extra, message", [
    ("tail_p_high_ua 2.9\n", "not a bring-up figure"),
    ("Error: ngspice stopped\n", "not a bring-up figure"),
    ("tail_n_high_ua = nan\n", "no finite value"),
    ("tail_n_high_ua = 6.7.3\n", "no finite value"),
    ("reference_high_ua = 0.76\n", "given twice"),
])
def test_garbled_line_fails_naming_the_file(tmp_path, capsys, extra, message):
    paths = printouts(tmp_path, skip="ff_hot")
    paths.append(printout(tmp_path, "ihp-sg13g2", "ff_hot", figures_at("ff_hot"), extra))
    code, output, error = run(paths, capsys)
    assert (code, output) == (1, "")
    assert error.count("\n") == 1
    assert error.startswith(f"current_spread: {paths[-1]}: ") and message in error


def test_duplicate_corner_fails_naming_both_files(tmp_path, capsys):
    paths = printouts(tmp_path)
    paths.append(printout(tmp_path, "ihp-sg13g2", "tt", figures_at("tt"), name="again.txt"))
    code, output, error = run(paths, capsys)
    assert (code, output) == (1, "")
    assert error == (f"current_spread: {tmp_path / 'again.txt'}: a second printout for ihp-sg13g2 tt, "
                     f"after {tmp_path / 'ihp-sg13g2_tt.txt'}\n")


# spread

def test_spread_is_fast_over_slow_by_hand_division():
    ratios = current_spread.spread(CURRENTS)
    assert ratios == pytest.approx((0.7575 / 0.3096, 6.734 / 2.42, 2.925 / 1.16))


@pytest.mark.parametrize("slow, fast", [((1.0, 2.0, 4.0), (3.0, 3.0, 3.0)), ((3.0, 3.0, 3.0), (1.0, 2.0, 4.0))])
def test_spread_keeps_its_order_either_way(slow, fast):
    # a middle corner above both must not enter the spread
    currents = {"ss_cold": slow, "tt": (9.0, 9.0, 9.0), "ff_hot": fast}
    assert current_spread.spread(currents) == pytest.approx(tuple(f / s for f, s in zip(fast, slow)))


def test_spread_row_of_the_table_by_hand_division():
    hand = {corner: (1.0, 2.0, 3.0) for corner in CORNERS}
    hand["ff_hot"] = (1.5, 5.0, 3.3)
    last = current_spread.spread_table(CURRENTS, hand)[-1]
    assert last == (f"| spread ss_cold to ff_hot | {0.7575 / 0.3096:.2f} | 1.50 | {6.734 / 2.42:.2f} | 2.50 | "
                    f"{2.925 / 1.16:.2f} | 1.10 |")
