from dibso.cells import CELL_PLANS
from dibso.cli import main


def test_unknown_kit_returns_two(tmp_path, capsys):
    assert main(["build", "--kit", "nokit", str(tmp_path / "out")]) == 2
    error = capsys.readouterr().err
    assert "nokit" in error
    assert "ihp-sg13g2" in error
    assert "sky130" in error
    assert not (tmp_path / "out").exists()


def test_netlists_only_match_committed(each_kit, tmp_path, root, capsys):
    kit, short_name, _ = each_kit
    assert main(["build", "--kit", kit.name, "--no-gds", str(tmp_path)]) == 0
    assert sorted(path.name for path in tmp_path.iterdir()) == sorted(f"{cell}.spice" for cell in CELL_PLANS)
    for cell in CELL_PLANS:
        committed = root / "designs" / "comparator" / short_name / f"{cell}.spice"
        assert (tmp_path / f"{cell}.spice").read_text() == committed.read_text()
    assert capsys.readouterr().out.count("wrote ") == len(CELL_PLANS)


def test_one_cell_only(tmp_path):
    assert main(["build", "--kit", "ihp-sg13g2", "--no-gds", "--cell", "cmp_latch", str(tmp_path)]) == 0
    assert [path.name for path in tmp_path.iterdir()] == ["cmp_latch.spice"]


def test_garbled_sizing_returns_two(table, write_table, tmp_path, capsys):
    table["cells"]["cmp_pair_p"]["M1P"]["fingers"] = "four"
    path = write_table(table)
    assert main(["build", "--kit", "ihp-sg13g2", "--sizing", str(path), "--no-gds", str(tmp_path / "out")]) == 2
    error = capsys.readouterr().err
    assert str(path) in error
    assert "cells.cmp_pair_p.M1P.fingers" in error


def test_drawn_cell_gets_its_lef_beside_its_layout(tmp_path):
    assert main(["build", "--kit", "ihp-sg13g2", "--cell", "cmp_latch", str(tmp_path)]) == 0
    assert sorted(path.name for path in tmp_path.iterdir()) == ["cmp_latch.gds", "cmp_latch.lef", "cmp_latch.spice"]
