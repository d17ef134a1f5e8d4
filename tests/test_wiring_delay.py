import importlib.util
from pathlib import Path

import pytest

SCRIPT = Path(__file__).parent / "cases" / "wiring_delay.py"
SPEC = importlib.util.spec_from_file_location("wiring_delay", SCRIPT)
wiring = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(wiring)

CELLS = """* tiny rc ladder
.subckt comparator VDD VSS INP INN OUT
R1 INP op 10k
R2 op on 10k
R3 on OUT 10k
Cw0 op VSS 1e-12
Cw1 op on 0.5e-12
CW2 ON VSS 2e-12
Cw3 INN VSS 4e-12
C0 OUT VSS 0.1e-12
.ends comparator
"""

DECK = """* tiny delay deck
.include cells.spice
Vdd vdd 0 1.2
Vinn inn 0 0
Vinp inp 0 pulse(0 1.2 1n 10p 10p 200n 400n)
Xdut vdd 0 inp inn out comparator
.control
tran 10p 400n
meas tran rise_delay trig v(inp) val=0.6 rise=1 targ v(out) val=0.6 rise=1
meas tran fall_delay trig v(inp) val=0.6 fall=1 targ v(out) val=0.6 fall=1
let rise_ns = rise_delay * 1e9
let fall_ns = fall_delay * 1e9
foreach point 0.4 0.6 0.8
echo "delay_ns = $&rise_ns"
echo "delay_ns = $&fall_ns"
end
.endc
.end
"""


def run_folder(root, deck=DECK, cells=CELLS):
    root.mkdir(parents=True, exist_ok=True)
    (root / "run.sp").write_text(deck)
    (root / "cells.spice").write_text(cells)
    return root


def run(folder, tmp_path, capsys, *groups):
    drops = [word for group in groups for word in ("--drop", group)]
    code = wiring.main([str(folder), *drops, "--work", str(tmp_path / "work")])
    output = capsys.readouterr()
    return code, output.out, output.err


def fails(code, out, err, named, message):
    assert code == 1 and out == ""
    assert err.count("\n") == 1 and str(named) in err and message in err


# capacitance sums

def test_removed_capacitance_against_a_hand_sum(tmp_path):
    netlist = run_folder(tmp_path) / "cells.spice"
    wires = wiring.read_wires(netlist)
    removed, between = wiring.chosen(wires, ("op", "on"), netlist)
    assert wiring.femtofarad(removed) == pytest.approx(1000 + 500 + 2000)
    assert wiring.femtofarad(between) == pytest.approx(500)
    removed, between = wiring.chosen(wires, ("on",), netlist)
    assert wiring.femtofarad(removed) == pytest.approx(2500) and between == []
    removed, between = wiring.chosen(wires, ("all",), netlist)
    assert wiring.femtofarad(removed) == pytest.approx(7500) and between is None


def test_removal_keeps_every_other_line(tmp_path):
    netlist = run_folder(tmp_path) / "cells.spice"
    removed, _ = wiring.chosen(wiring.read_wires(netlist), ("op",), netlist)
    text = wiring.without_wires(netlist, {wire.number for wire in removed})
    assert "Cw0" not in text and "Cw1" not in text
    assert text.count("\n") == CELLS.count("\n") - 2 and "CW2 ON VSS" in text and "C0 OUT" in text


@pytest.mark.parametrize("line", ["Cw0 op on\n", "Cw0 op on 1f\n", "Cw0 op on -1e-15\n",
                                  "Cw0 op on 1e-15\n+ 2e-15\n"])
def test_garbled_wiring_line_fails(tmp_path, line):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(f"* extracted\n{line}")
    with pytest.raises(wiring.WiringError, match=f"{netlist}: line 2 is a garbled wiring capacitance"):
        wiring.read_wires(netlist)


def test_netlist_without_wiring_fails(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text("C0 op on 1e-15\n")
    with pytest.raises(wiring.WiringError, match="no Cw line"):
        wiring.read_wires(netlist)


def two_cells(root):
    schematic = root / "designs" / "comparator.spice"
    schematic.parent.mkdir()
    schematic.write_text(".subckt comparator VDD VSS INP INN OUT\nXpair INP INN ON OP VSS cmp_pair\n"
                         "Xbuffer OP ON OUT VSS cmp_buffer\n.ends\n")
    (schematic.parent / "cmp_pair.spice").write_text(".subckt cmp_pair INP INN D1 D2 VSS\n.ends\n")
    (schematic.parent / "cmp_buffer.spice").write_text(".subckt cmp_buffer OP ON OUT VSS\n.ends\n")
    cells = root / "netlists"
    cells.mkdir()
    (cells / "cmp_pair.spice").write_text(".subckt cmp_pair INP INN D1 D2 VSS\nCw0 D2 VSS 3e-15\n"
                                          "Cw1 D1 VSS 1e-15\nCw2 D1 D2 2e-15\n.ends\n")
    (cells / "cmp_buffer.spice").write_text(".subckt cmp_buffer OP ON OUT VSS\nCw0 OP y 4e-15\n"
                                            "Cw1 y VSS 5e-15\n.ends\n")
    top = root / "top.spice"
    top.write_text("Cw0 op VSS 10e-15\nCw1 op on 2e-15\nCw2 xbuffer_y VSS 6e-15\nCw3 op xbuffer_y 4e-15\n")
    return cells, schematic, top


def test_per_cell_wiring_and_top_routing(tmp_path):
    cells, schematic, top = two_cells(tmp_path)
    table = wiring.where(cells, schematic, ["op", "xbuffer_y"], top)
    assert table["op"][0] == pytest.approx({"cmp_pair": 5.0, "cmp_buffer": 4.0})
    assert table["op"][1] == pytest.approx(16.0)
    assert table["xbuffer_y"][0] == pytest.approx({"cmp_pair": 0.0, "cmp_buffer": 9.0})
    assert "| op | 5.0 | 4.0 | 7.0 | 16.0 |" in wiring.where_table(table)


# real runs on the tiny deck

def test_tiny_deck_with_and_without_wiring(tmp_path, capsys):
    folder = run_folder(tmp_path / "delay" / "tt")
    code, out, err = run(folder, tmp_path, capsys, "op,on", "all")
    assert code == 0 and err == ""
    rows = {line.split(" | ")[0]: line for line in out.splitlines() if line.startswith("| ")}
    assert "| none | 0.0 fF |  |" in rows["| none"]
    assert "| op, on | 3500.0 fF | 500.0 fF |" in rows["| op, on"]
    assert "| every Cw line | 7500.0 fF |  |" in rows["| every Cw line"]
    delays = {name: [float(value) for value in line.strip("| ").split(" | ")[3:]] for name, line in rows.items()
              if name in ("| none", "| op, on", "| every Cw line")}
    assert len(delays["| none"]) == 6 and delays["| op, on"] == delays["| every Cw line"]
    assert all(full > bare > 0 for full, bare in zip(delays["| none"], delays["| op, on"]))
    init = (tmp_path / "work" / "tt" / "op_on" / ".spiceinit").read_text().splitlines()
    assert init[-1] == "set num_threads=1" and all(line.startswith("osdi '") for line in init[:-1]) and init[:-1]
    assert "Cw1" not in (tmp_path / "work" / "tt" / "op_on" / "cells.spice").read_text()
    assert (folder / "cells.spice").read_text() == CELLS


def test_ngspice_error_fails(tmp_path, capsys):
    folder = run_folder(tmp_path / "tt", deck=DECK.replace("Vdd vdd 0 1.2", "Mbad vdd inp 0 0 nomodel"))
    code, out, err = run(folder, tmp_path, capsys, "op")
    fails(code, out, err, tmp_path / "work" / "tt" / "none" / "run.log", "ngspice failed")


def test_five_delay_lines_fail(tmp_path, capsys):
    deck = DECK.replace("foreach point 0.4 0.6 0.8", "foreach point 0.4 0.6")
    folder = run_folder(tmp_path / "tt", deck=deck.replace("end\n.endc", 'end\necho "delay_ns = $&rise_ns"\n.endc'))
    code, out, err = run(folder, tmp_path, capsys, "op")
    fails(code, out, err, tmp_path / "work" / "tt" / "none" / "run.log", "5 delay_ns lines, expected 6")


def test_garbled_delay_line_fails(tmp_path, capsys):
    folder = run_folder(tmp_path / "tt", deck=DECK.replace('echo "delay_ns = $&fall_ns"', 'echo "delay_ns = fast"'))
    code, out, err = run(folder, tmp_path, capsys, "op")
    fails(code, out, err, tmp_path / "work" / "tt" / "none" / "run.log", "garbled delay: 'delay_ns = fast'")


@pytest.mark.parametrize("text", ["delay_ns = 0\n", "delay_ns = nan\n", "delay_ns =\n", "delay_ns = 1.2.3\n"])
def test_unusable_delay_value_fails(tmp_path, text):
    log = tmp_path / "run.log"
    log.write_text("delay_ns = 100\n" * 5 + text)
    with pytest.raises(wiring.WiringError, match=f"{log}: line 6 is a garbled delay"):
        wiring.read_delays(log)


def test_seven_delay_lines_fail(tmp_path):
    log = tmp_path / "run.log"
    log.write_text("delay_ns = 100\n" * 7)
    with pytest.raises(wiring.WiringError, match="7 delay_ns lines, expected 6"):
        wiring.read_delays(log)


# missing inputs

def test_missing_folder_fails(tmp_path, capsys):
    code, out, err = run(tmp_path / "absent", tmp_path, capsys, "op")
    fails(code, out, err, tmp_path / "absent", "no such delay run folder")


@pytest.mark.parametrize("name", ["run.sp", "cells.spice"])
def test_missing_file_fails(tmp_path, capsys, name):
    folder = run_folder(tmp_path / "tt")
    (folder / name).unlink()
    code, out, err = run(folder, tmp_path, capsys, "op")
    fails(code, out, err, folder / name, "no such file")


@pytest.mark.parametrize("group, net", [("op,vout", "vout"), ("xbuffer_y", "xbuffer_y")])
def test_net_without_wiring_fails(tmp_path, capsys, group, net):
    folder = run_folder(tmp_path / "tt")
    code, out, err = run(folder, tmp_path, capsys, "on", group)
    fails(code, out, err, folder / "cells.spice", f"no Cw line touches net {net}")
    assert not (tmp_path / "work").exists()


def test_missing_ngspice_fails(tmp_path, capsys, monkeypatch):
    folder = run_folder(tmp_path / "tt")
    monkeypatch.setattr(wiring.shutil, "which", lambda name: None)
    code, out, err = run(folder, tmp_path, capsys, "op")
    fails(code, out, err, "ngspice", "ngspice is not installed")


@pytest.mark.parametrize("group", ["op,,on", "all,op"])
def test_malformed_group_is_refused(tmp_path, capsys, group):
    with pytest.raises(SystemExit):
        wiring.main([str(run_folder(tmp_path / "tt")), "--drop", group])
    assert "is not a comma-separated list" in capsys.readouterr().err


def test_rounded_difference_prints_no_negative_zero():
    assert wiring._figure(-1e-17) == "0.0" and wiring._figure(-0.06) == "-0.1"


def test_reordered_cell_ports_fail(tmp_path):
    cells, schematic, top = two_cells(tmp_path)
    (cells / "cmp_pair.spice").write_text(".subckt cmp_pair INP INN D2 D1 VSS\nCw0 D2 VSS 3e-15\n.ends\n")
    with pytest.raises(wiring.WiringError, match="cmp_pair.spice: ports inp inn d2 d1 vss differ from the schematic's"):
        wiring.where(cells, schematic, ["op"], top)


def test_missing_cell_netlist_fails(tmp_path):
    cells, schematic, top = two_cells(tmp_path)
    (cells / "cmp_buffer.spice").unlink()
    with pytest.raises(wiring.WiringError, match=f"{cells / 'cmp_buffer.spice'}: no such file"):
        wiring.where(cells, schematic, ["op"], top)
    (schematic.parent / "cmp_pair.spice").write_text("* no subckt\n")
    with pytest.raises(wiring.WiringError, match="no .subckt cmp_pair"):
        wiring.where(cells, schematic, ["op"], top)
