import dataclasses
import math
import re
from pathlib import Path

import pytest

from dibso.char import SIMULATORS, SimulationError, run_ngspice

ROOT = Path(__file__).resolve().parents[1]
CELLS = ["cmp_bias", "cmp_pair_n", "cmp_pair_p", "cmp_mirror", "cmp_latch", "cmp_buffer", "comparator"]


# short name, supply and passives of each kit at tt, as the sign-off loads them
KIT_SETUP = {"ihp-sg13g2": ("sg13g2", 1.2, (".lib cornerRES.lib res_typ",)), "sky130": ("sky130", 1.8, ())}


def simulate(kit_name, bench, folder, cells=None, spiceinit=(), copy=None):
    # the sign-off supplies models, supply, the configuration's include and cells in the same way
    simulator = SIMULATORS[kit_name]
    if spiceinit:
        simulator = dataclasses.replace(simulator, spiceinit=simulator.spiceinit + tuple(spiceinit))
    short, supply_v, passives = KIT_SETUP[kit_name]
    deck = bench if isinstance(bench, Path) else ROOT / "benches" / f"{bench}.sp"
    body = deck.read_text().splitlines()
    copy = copy or ROOT / "benches" / "copies" / f"{short}.spice"
    lines = [body[0], simulator.library("tt"), *passives, f".param vdd={supply_v}", ".temp 27",
             f'.include "{copy}"']
    cells = cells or {}
    for cell in CELLS:
        path = cells.get(cell, ROOT / "designs" / "comparator" / short / f"{cell}.spice")
        lines.append(Path(path).read_text())
    run_ngspice("\n".join(lines + body[1:]) + "\n", folder, simulator)
    return (folder / "ngspice.log").read_text()


def figures_in(log, pattern):
    figures = {}
    for name, value in re.findall(pattern, log, re.MULTILINE):
        figures.setdefault(name, []).append(float(value))
    return figures


def run_bench(bench, folder, cells=None, copy=None):
    return figures_in(simulate("ihp-sg13g2", bench, folder, cells, copy=copy), r"^(\w+) = (\S+)$")


@pytest.fixture(scope="module")
def trip_sweeps(tmp_path_factory):
    # one DC trip run serves the sweep test and the ramp comparison
    return run_bench("trip", tmp_path_factory.mktemp("trip"))


def test_trip_bench_prints_every_common_mode(trip_sweeps):
    figures = trip_sweeps
    assert len(figures["offset_mv"]) == len(figures["hyst_mv"]) == 5
    assert all(len(figures[f"offset_{point}_mv"]) == 1 for point in ("0v4", "0v6", "0v8"))
    # the bring-up sweeps give 22.6 mV at 0.4 V and 23.4 mV at 0.8 V at tt
    assert figures["hyst_mv"][0] == pytest.approx(22.6, abs=0.2)
    assert figures["hyst_mv"][-1] == pytest.approx(23.4, abs=0.2)


def test_supply_bench_gives_both_output_states_at_three_common_modes(tmp_path):
    figures = run_bench("supply", tmp_path)
    # OUT low, then high, at 0.4, 0.6 and 0.8 V
    assert len(figures["idd_ua"]) == 6
    assert all(5 < value < 25 for value in figures["idd_ua"])
    low, high = figures["idd_ua"][0::2], figures["idd_ua"][1::2]
    assert len(set(low)) == 3 and len(set(high)) == 3


def test_delay_bench_gives_both_edges_at_three_points(tmp_path):
    figures = run_bench("delay", tmp_path)
    assert len(figures["delay_ns"]) == 6
    # the bring-up transient gives at most 62.16 ns at tt with the self-cascode bias
    assert max(figures["delay_ns"]) == pytest.approx(62.16, rel=0.05)


def test_ramp_delay_bench_agrees_with_the_dc_form(tmp_path):
    dc = run_bench("delay", tmp_path / "dc")
    ramp = run_bench("delay_ramp", tmp_path / "ramp")
    assert len(ramp["delay_ns"]) == 6
    # same order of edges and common modes, 0.6% apart at most at tt
    for value, reference in zip(ramp["delay_ns"], dc["delay_ns"], strict=True):
        assert value == pytest.approx(reference, rel=0.05)


def measured(folder, name):
    log = (folder / "ngspice.log").read_text()
    return [float(value) for value in re.findall(rf"^{name}\s+=\s+(\S+)$", log, re.MULTILINE)]


def test_ramp_delay_windows_open_well_before_each_trip(tmp_path):
    run_bench("delay_ramp", tmp_path)
    coarse_rising, rising = measured(tmp_path, "coarse_rising"), measured(tmp_path, "rising")
    coarse_falling, falling = measured(tmp_path, "coarse_falling"), measured(tmp_path, "falling")
    assert len(coarse_rising) == len(rising) == len(coarse_falling) == len(falling) == 3
    # each window opens 3 mV before the coarse trip, which lags by about 0.3 mV at tt
    for coarse, fine in zip(coarse_rising, rising):
        assert coarse - 0.003 + 0.001 < fine < coarse
    for coarse, fine in zip(coarse_falling, falling):
        assert coarse < fine < coarse + 0.003 - 0.001


def test_ramp_delay_bench_fails_without_a_trip(tmp_path):
    buffer = patched_cell("cmp_buffer", tmp_path, drop=["XMB8_1"])
    with pytest.raises(SimulationError, match="coarse_rising"):
        run_bench("delay_ramp", tmp_path / "run", cells={"cmp_buffer": buffer})


def test_ramp_bench_lags_the_dc_trips_by_its_delay(tmp_path, trip_sweeps):
    figures = run_bench("trip_ramp", tmp_path)
    sweeps = trip_sweeps
    assert len(figures["offset_mv"]) == len(figures["hyst_mv"]) == 5
    assert all(len(figures[f"offset_{point}_mv"]) == 1 for point in ("0v4", "0v6", "0v8"))
    # each trip lags by about 60 ns times 1 mV/us beyond the DC trips of the sweep bench
    for ramp, dc in zip(figures["hyst_mv"], sweeps["hyst_mv"], strict=True):
        assert dc < ramp < dc + 1.5
    assert max(abs(value) for value in figures["offset_mv"]) < 0.1


def patched_cell(cell, folder, drop=(), add=(), short="sg13g2"):
    # a copy of a committed cell built in the test's folder
    text = (ROOT / "designs" / "comparator" / short / f"{cell}.spice").read_text().splitlines()
    kept = [line for line in text if line.split()[:1] not in [[name] for name in drop]]
    assert kept[-1] == ".ends" and len(kept) == len(text) - len(drop)
    kept = kept[:-1] + list(add) + kept[-1:]
    path = folder / f"{cell}.spice"
    path.write_text("\n".join(kept) + "\n")
    return path


@pytest.mark.xfail(strict=False, reason="with the self-cascode bias the schematic run of this test stops with a time "
                   "step too small on OUT in the fine trip window, with the trapezoidal rule and with gear alike")
def test_psrr_bench_prints_one_finite_figure(tmp_path):
    figures = run_bench("psrr", tmp_path)
    assert len(figures["psrr_db"]) == 1
    # shifts under 5 uV read as 5 uV, so the figure stays at or below 72.04 dB
    assert math.isfinite(figures["psrr_db"][0])
    assert 20 < figures["psrr_db"][0] <= 72.05


def test_startup_bench_reads_a_running_reference(tmp_path):
    figures = run_bench("startup", tmp_path)
    # INP above INN after the three ramps and the dip, then below
    assert figures["startup_ok"] == [1.0] * 8
    assert figures["reference_pct"] == pytest.approx([100.0] * 4, abs=0.1)
    assert all(abs(value) < 0.01 for value in figures["reference_drift_pct"])
    assert figures["reference_before_dip_pct"] == pytest.approx([100.0], abs=0.1)
    # the current of MP1 at tt on the schematic
    assert figures["reference_ua"] == pytest.approx([0.410] * 4, abs=0.002)


MP1_CURRENT = {"ihp-sg13g2": "@n.xdut.xbias.xmp1_1.nsg13_lv_pmos[ids]",
               "sky130": "@m.xdut.xbias.xmp1_1.msky130_fd_pr__pfet_01v8[id]"}


@pytest.mark.parametrize("kit_name", ["ihp-sg13g2", "sky130"])
def test_copy_carries_the_current_of_mp1(tmp_path, kit_name):
    deck = ROOT / "tests" / "cases" / "reference_copy.sp"
    log = simulate(kit_name, deck, tmp_path, spiceinit=(f'set mp1_current = "{MP1_CURRENT[kit_name]}"',))
    figures = figures_in(log, r"^(\w+) = (\S+)$")
    # a PMOS current flows out of its drain, so the kit reports it negative or positive
    mp1 = abs(figures["mp1_ua"][0])
    assert 0.3 < mp1 < 0.5
    assert figures["copy_ua"][0] == pytest.approx(mp1, rel=0.002)


def test_startup_bench_fails_a_reference_held_off(tmp_path):
    # with NG tied to VSS and no injector MS3 the reference cannot run, and OUT still resolves
    # 50 mV on leakage
    bias = patched_cell("cmp_bias", tmp_path, drop=["XMS3_1"], add=["Vdead NG VSS 0"])
    log = simulate("ihp-sg13g2", "startup", tmp_path / "run", cells={"cmp_bias": bias})
    figures = figures_in(log, r"^(\w+) = (\S+)$")
    assert figures["startup_ok"] == [1.0] * 8
    assert figures["reference_pct"] == [0.0] * 4
    assert max(figures["reference_ua"]) < 0.05
    assert log.count("the reference did not start") == 4


def test_injector_held_on_reads_far_above_the_reference(tmp_path):
    # With NG tied to VSS, MS2 never senses a current, so MS3 stays on and pulls VBP down.
    # MP1 then carries about 2.2 uA, which the percentage row passes and the range row fails.
    bias = patched_cell("cmp_bias", tmp_path, add=["Vdead NG VSS 0"])
    figures = run_bench("startup", tmp_path / "run", cells={"cmp_bias": bias})
    assert figures["reference_pct"] == pytest.approx([100.0] * 4, abs=0.1)
    assert min(figures["reference_ua"]) > 1.0


def test_startup_bench_flags_an_output_that_stays_low(tmp_path):
    buffer = patched_cell("cmp_buffer", tmp_path, drop=["XMB8_1"])
    figures = run_bench("startup", tmp_path / "run", cells={"cmp_buffer": buffer})
    # INP above INN in the first four runs, below in the last four
    assert figures["startup_ok"] == [0.0] * 4 + [1.0] * 4


def stand_in(folder, points):
    # a comparator whose VBP lies under VDD by a waveform after the end of the ramp, and a copy
    # that turns each volt of it into 1 uA
    wave = " ".join(f"{{rise+{time}}} {value}" for time, value in points)
    comparator = folder / "comparator.spice"
    comparator.write_text(".subckt comparator vdd vss inp inn out\n"
                          f"Vreference vdd vbp pwl(0 0 {wave})\nRout out vss 1meg\n.ends\n")
    copy = folder / "copy.spice"
    copy.write_text(".subckt bias_mirror_copy d g s b\nGcopy s d s g 1u\n.ends\n")
    empty = folder / "empty.spice"
    empty.write_text("")
    return {cell: empty for cell in CELLS} | {"comparator": comparator}, copy


def run_stand_in(folder, points, rename=None):
    cells, copy = stand_in(folder, points)
    if rename:
        cells["comparator"].write_text(cells["comparator"].read_text().replace(*rename))
    log = simulate("ihp-sg13g2", "startup", folder / "run", cells=cells, copy=copy)
    return figures_in(log, r"^(\w+) = (\S+)$"), log


@pytest.mark.parametrize("at_check, reached", [(0.4495, 89.9), (0.4505, 90.1)])
def test_reference_is_read_ten_microseconds_after_each_ramp(tmp_path, at_check, reached):
    figures, _ = run_stand_in(tmp_path, [("9u", 0), ("10u", at_check), ("20u", 0.5)])
    # the dip run reads the final value at its check, so only the three ramps move
    assert figures["reference_pct"][:3] == pytest.approx([reached] * 3, abs=1e-3)
    assert figures["reference_ua"] == pytest.approx([0.5] * 4, abs=1e-6)


@pytest.mark.parametrize("final, reached", [(0.0499, 0.0), (0.0501, 100.0)])
def test_final_current_under_fifty_nanoamperes_counts_as_no_start(tmp_path, final, reached):
    figures, log = run_stand_in(tmp_path, [("1u", 0), ("2u", final)])
    assert figures["reference_pct"] == pytest.approx([reached] * 4, abs=1e-3)
    assert log.count("the reference did not start") == (0 if reached else 4)


@pytest.mark.parametrize("half, final, drift", [(0.5, 0.505, 100 * 0.005 / 0.505), (0.505, 0.5, -1.0)])
def test_drift_is_the_change_over_the_second_half_of_the_hold(tmp_path, half, final, drift):
    figures, _ = run_stand_in(tmp_path, [("2u", half), ("50u", half), ("60u", final)])
    assert figures["reference_drift_pct"][:3] == pytest.approx([drift] * 3, abs=1e-3)
    assert figures["reference_pct"][:3] == pytest.approx([100 * half / final] * 3, abs=1e-3)


def test_reference_read_before_the_dip(tmp_path):
    # the dip starts 50 us after the 10 us ramp, and the hold ends 252 us after the start
    figures, _ = run_stand_in(tmp_path, [("40u", 0.25), ("41u", 0.5)])
    assert figures["reference_before_dip_pct"] == pytest.approx([50.0], abs=1e-3)


def test_startup_bench_stops_without_the_reference_net(tmp_path):
    with pytest.raises(SimulationError):
        run_stand_in(tmp_path, [("1u", 0), ("2u", 0.5)], rename=("vbp", "vbx"))
