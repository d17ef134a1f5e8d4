import dataclasses
import math
import re
from pathlib import Path

import pytest

from dibso.char import SIMULATORS, SimulationError, run_ngspice

ROOT = Path(__file__).resolve().parents[1]
CELLS = ["cmp_bias", "cmp_pair_n", "cmp_pair_p", "cmp_mirror", "cmp_latch", "cmp_buffer", "comparator"]
# the sky130A sign-off names the drain current of MS3 for the bias start-up bench in the same way
SKY130_DRAIN = 'set startup_drain = "@m.xdut.xbias.xms3_1.msky130_fd_pr__nfet_01v8[id]"'


# short name, supply and passives of each kit at tt, as the sign-off loads them
KIT_SETUP = {"ihp-sg13g2": ("sg13g2", 1.2, (".lib cornerRES.lib res_typ",)), "sky130": ("sky130", 1.8, ())}


def simulate(kit_name, bench, folder, cells=None, spiceinit=()):
    # the sign-off supplies models, supply and cells in the same way
    simulator = SIMULATORS[kit_name]
    if spiceinit:
        simulator = dataclasses.replace(simulator, spiceinit=simulator.spiceinit + tuple(spiceinit))
    short, supply_v, passives = KIT_SETUP[kit_name]
    body = (ROOT / "benches" / f"{bench}.sp").read_text().splitlines()
    lines = [body[0], simulator.library("tt"), *passives, f".param vdd={supply_v}", ".temp 27"]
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


def run_bench(bench, folder, cells=None):
    return figures_in(simulate("ihp-sg13g2", bench, folder, cells), r"^(\w+) = (\S+)$")


def test_trip_bench_prints_every_common_mode(tmp_path):
    figures = run_bench("trip", tmp_path)
    assert len(figures["offset_mv"]) == len(figures["hyst_mv"]) == 5
    assert all(len(figures[f"offset_{point}_mv"]) == 1 for point in ("0v4", "0v6", "0v8"))
    # the bring-up sweeps give 21.8 mV at 0.4 V and 23.0 mV at 0.8 V at tt
    assert figures["hyst_mv"][0] == pytest.approx(21.8, abs=0.2)
    assert figures["hyst_mv"][-1] == pytest.approx(23.0, abs=0.2)


def test_supply_bench_gives_both_output_states(tmp_path):
    figures = run_bench("supply", tmp_path)
    # the bring-up operating points give 12.47 uA and 13.09 uA at tt
    assert sorted(figures["idd_ua"]) == pytest.approx([12.47, 13.09], abs=0.05)


def test_delay_bench_gives_both_edges_at_three_points(tmp_path):
    figures = run_bench("delay", tmp_path)
    assert len(figures["delay_ns"]) == 6
    # the bring-up transient gives at most 66.8 ns at tt
    assert max(figures["delay_ns"]) == pytest.approx(66.8, rel=0.05)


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


def test_ramp_bench_lags_the_dc_trips_by_its_delay(tmp_path):
    figures = run_bench("trip_ramp", tmp_path)
    assert len(figures["offset_mv"]) == len(figures["hyst_mv"]) == 5
    assert all(len(figures[f"offset_{point}_mv"]) == 1 for point in ("0v4", "0v6", "0v8"))
    # each trip lags by about 60 ns times 1 mV/us beyond the DC trips of 21.8 to 23.0 mV
    for ramp, dc in zip(figures["hyst_mv"], [21.8, 21.8, 22.2, 22.6, 23.0]):
        assert dc < ramp < dc + 1.5
    assert max(abs(value) for value in figures["offset_mv"]) < 0.1


def run_sky130_bench(bench, folder, cells=None, drain=SKY130_DRAIN):
    log = simulate("sky130", bench, folder, cells, () if drain is None else (drain,))
    # meas lines pad the name with spaces, and the sign-off reads them as figures too
    return figures_in(log, r"^(\w+) +=  ?(\S+)$"), log


def patched_cell(cell, folder, drop=(), add=(), short="sg13g2"):
    # a copy of a committed cell built in the test's folder
    text = (ROOT / "designs" / "comparator" / short / f"{cell}.spice").read_text().splitlines()
    kept = [line for line in text if line.split()[:1] not in [[name] for name in drop]]
    assert kept[-1] == ".ends" and len(kept) == len(text) - len(drop)
    kept = kept[:-1] + list(add) + kept[-1:]
    path = folder / f"{cell}.spice"
    path.write_text("\n".join(kept) + "\n")
    return path


def test_psrr_bench_prints_one_finite_figure(tmp_path):
    figures = run_bench("psrr", tmp_path)
    assert len(figures["psrr_db"]) == 1
    # shifts under 5 uV read as 5 uV, so the figure stays at or below 72.04 dB
    assert math.isfinite(figures["psrr_db"][0])
    assert 20 < figures["psrr_db"][0] <= 72.05


def test_startup_bench_starts_from_every_ramp(tmp_path):
    figures = run_bench("startup", tmp_path)
    assert figures["startup_ok"] == [1.0] * 6
    # the voltage over R1 once the reference runs, 55.39 mV at tt
    assert figures["bias_nr_mv"] == pytest.approx([55.39] * 6, abs=0.1)


def test_reference_starts_without_its_startup_device(tmp_path):
    # the reference leaves the zero state without MS4 at every ramp in simulation, so the
    # bench cannot show a start-up failure by removing it
    bias = patched_cell("cmp_bias", tmp_path, drop=["XMS4_1"])
    figures = run_bench("startup", tmp_path / "run", cells={"cmp_bias": bias})
    assert figures["startup_ok"] == [1.0] * 6
    assert figures["bias_nr_mv"] == pytest.approx([55.39] * 6, abs=0.1)


def test_output_check_passes_with_the_reference_held_off(tmp_path):
    # with NG tied to VSS the comparator still resolves 50 mV on leakage, so only the
    # voltage over R1 (about 1 mV instead of 55 mV) shows the dead reference
    bias = patched_cell("cmp_bias", tmp_path, add=["Vdead NG VSS 0"])
    figures = run_bench("startup", tmp_path / "run", cells={"cmp_bias": bias})
    assert figures["startup_ok"] == [1.0] * 6
    assert max(figures["bias_nr_mv"]) < 5


def test_startup_bench_flags_an_output_that_stays_low(tmp_path):
    buffer = patched_cell("cmp_buffer", tmp_path, drop=["XMB8_1"])
    figures = run_bench("startup", tmp_path / "run", cells={"cmp_buffer": buffer})
    # INP above INN in the first three runs, below in the last three
    assert figures["startup_ok"] == [0.0, 0.0, 0.0, 1.0, 1.0, 1.0]


@pytest.mark.xfail(strict=True, reason="on the sky130A schematic at tt the reference reaches 90% 10.8 us after "
                   "the 100 us ramp, past the check 10 us after it")
def test_bias_starts_from_both_ramps_on_sky130(tmp_path):
    figures, _ = run_sky130_bench("bias_startup", tmp_path)
    assert figures["bias_start_ok"] == [1.0, 1.0]


def test_bias_start_times_on_sky130(tmp_path):
    figures, _ = run_sky130_bench("bias_startup", tmp_path)
    # 6.3 us after the 1 us ramp and 10.8 us after the 100 us ramp at tt, with 47 mV over R1
    # that holds still over the second half of the hold
    assert figures["bias_start_ok"] == [1.0, 0.0]
    assert figures["bias_start_us"] == pytest.approx([6.3, 10.8], abs=0.3)
    assert figures["final_v"] == pytest.approx([0.0467] * 2, abs=0.0005)
    assert all(abs(value) < 0.01 for value in figures["bias_hold_drift_pct"])
    # the start-up branch keeps a few picoamperes once the reference runs
    assert all(0 < value < 0.1 for value in figures["startup_branch_na"])


def test_bias_stays_off_without_its_startup_devices_on_sky130(tmp_path):
    # MS3 stays so that the bench's current probe finds its device, and alone it cannot
    # pull the reference out of the zero state
    bias = patched_cell("cmp_bias", tmp_path, drop=["XMS1_1", "XMS2_1", "XMS4_1"], short="sky130")
    figures, log = run_sky130_bench("bias_startup", tmp_path / "run", cells={"cmp_bias": bias})
    assert figures["bias_start_ok"] == [0.0, 0.0]
    assert max(figures["final_v"]) < 1e-4
    assert "bias_start_us" not in figures
    assert log.count("the reference did not start") == 2


def stand_in_reference(folder, points):
    # a comparator whose reference follows a given waveform after the ramp, for the bench's logic
    wave = " ".join(f"{{ramp+{time}}} {value}" for time, value in points)
    path = folder / "comparator.spice"
    path.write_text(".subckt comparator vdd vss inp inn out\nXbias vdd vss stand_in_bias\n.ends\n"
                    f".subckt stand_in_bias vdd vss\nVnr NR vss pwl(0 0 {wave})\n"
                    "Rnr NR vss 1meg\n.ends\n")
    empty = folder / "empty.spice"
    empty.write_text("")
    return {cell: empty for cell in CELLS} | {"comparator": path}


def run_stand_in(folder, points, drain='set startup_drain = "v(xdut.xbias.nr)"'):
    cells = stand_in_reference(folder, points)
    figures, log = run_sky130_bench("bias_startup", folder / "run", cells=cells, drain=drain)
    return figures, log


@pytest.mark.parametrize("at_check, passes", [(0.04495, 0.0), (0.04505, 1.0)])
def test_bias_check_at_ninety_percent(tmp_path, at_check, passes):
    figures, _ = run_stand_in(tmp_path, [("9u", 0), ("10u", at_check), ("20u", 0.05)])
    assert figures["bias_start_ok"] == [passes] * 2


def test_bias_start_time_is_the_first_crossing(tmp_path):
    # 45 mV is passed at 5.93 us, lost over the check at 10 us and passed again at 14.93 us
    points = [("3u", 0), ("6u", 0.046), ("8u", 0.046), ("9u", 0), ("12u", 0), ("15u", 0.046), ("20u", 0.05)]
    figures, _ = run_stand_in(tmp_path, points)
    assert figures["bias_start_us"] == pytest.approx([3 + 3 * 45 / 46] * 2, abs=1e-3)
    assert figures["bias_start_ok"] == [0.0, 0.0]


@pytest.mark.parametrize("final, passes", [(0.0099, 0.0), (0.0101, 1.0)])
def test_bias_under_ten_millivolts_counts_as_no_start(tmp_path, final, passes):
    figures, log = run_stand_in(tmp_path, [("1u", 0), ("2u", final)])
    assert figures["bias_start_ok"] == [passes] * 2
    assert ("bias_start_us" in figures) == bool(passes)
    assert ("the reference did not start" in log) == (not passes)


def test_bias_bench_stops_without_the_drain_name(tmp_path):
    with pytest.raises(SimulationError, match="startup_drain"):
        run_stand_in(tmp_path, [("1u", 0), ("2u", 0.05)], drain=None)


def test_bias_bench_stops_without_the_reference_node(tmp_path):
    cells = stand_in_reference(tmp_path, [("1u", 0), ("2u", 0.05)])
    cells["comparator"].write_text(cells["comparator"].read_text().replace("NR", "NX"))
    with pytest.raises(SimulationError):
        run_sky130_bench("bias_startup", tmp_path / "run", cells=cells, drain='set startup_drain = "v(xdut.xbias.nx)"')
