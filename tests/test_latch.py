import math

import pytest

from dibso.model import DecisionStage, Hysteresis, hysteresis, window_margin_mv, worst_in_window
from dibso.spec import Bound
from dibso.units import DataError, DeviceSize

THERMAL_V = 0.025852


class Curves:
    """Analytic output curves of one finger, on the grid that dibso char writes."""
    device = "analytic"

    def __init__(self, law, vds_low=0.02, top=0.78):
        self.law = law
        self.vds_low = vds_low
        self.top = top

    def current_ua(self, corner, width_um, length_um, vgs_v, vds_v):
        if not (0 <= vgs_v <= self.top and self.vds_low <= vds_v <= self.top):
            raise DataError("outside the curves")
        return width_um / length_um * self.law(vgs_v, vds_v)

    def vgs_range(self, corner, width_um, length_um):
        return 0.0, self.top

    def vds_range(self, corner, width_um, length_um):
        return self.vds_low, self.top


def weak(vgs, vds, slope=1.3):
    return 0.1 * math.exp((vgs - 0.3) / (slope * THERMAL_V)) * (1 - math.exp(-vds / THERMAL_V))


def square(vgs, vds, threshold=0.3):
    # a hard-edged square law, so the off side carries nothing once below threshold
    overdrive = max(vgs - threshold, 0.0)
    return 10.0 * overdrive ** 2 * (1 if vds >= overdrive else vds / overdrive * (2 - vds / overdrive)) + 1e-9


def stage(law, diode=4, cross=6, **options):
    sizes = {"M10": DeviceSize(1.0, 1.0, diode), "M13": DeviceSize(1.0, 1.0, diode),
             "M11": DeviceSize(1.0, 1.0, cross), "M12": DeviceSize(1.0, 1.0, cross)}
    return DecisionStage(Curves(law, **options), "tt", sizes)


# effective ratio

def test_square_law_stage_flips_at_its_drawn_ratio():
    fold = stage(square).fold(2.0)
    assert fold.effective_ratio == pytest.approx(1.5, rel=2e-3)
    # plateau of the drawn ratio
    assert fold.high_v - 0.3 - 2e-3 <= fold.low_v <= 0.3 + 2e-3


def test_equal_devices_have_no_hysteresis():
    fold = stage(weak, diode=4, cross=4).fold(5.0)
    assert fold.effective_ratio == pytest.approx(1.0, abs=2e-3)
    assert hysteresis(fold.effective_ratio, 5.0, 100.0, fold.node_difference_v, []).hysteresis_mv == \
        pytest.approx(0.0, abs=0.05)


def test_weak_inversion_fold_matches_a_brute_force_search():
    drawn = stage(weak)
    fold = drawn.fold(5.0)

    # brute-force grid of the low node
    best = 0.0
    for step in range(1, 600):
        result = drawn.ratio(0.02 + step * 0.0005, 5.0)
        if result is None:
            break
        best = max(best, result[0])
    assert fold.effective_ratio == pytest.approx(best, rel=1e-4)
    assert 1.0 < fold.effective_ratio < 1.5
    currents = fold.currents_ua
    assert sum(currents.values()) == pytest.approx(5.0, rel=1e-6)
    assert (currents["M12"] + currents["M13"]) / (currents["M10"] + currents["M11"]) == \
        pytest.approx(fold.effective_ratio)


def test_weak_inversion_gm_over_id_is_one_over_n_ut_for_every_device():
    fold = stage(weak).fold(5.0)
    for device in ("M10", "M11", "M12", "M13"):
        assert fold.gm_over_id_per_v[device] == pytest.approx(1 / (1.3 * THERMAL_V), rel=1e-3)


def test_fold_below_the_curves_is_refused():
    # curves starting above the fold
    with pytest.raises(DataError, match="fold lies below"):
        stage(weak, vds_low=0.3).fold(5.0)


def test_current_beyond_the_curves_is_refused():
    with pytest.raises(DataError, match="needs a node above"):
        stage(weak, top=0.4).fold(5000.0)
    with pytest.raises(DataError, match="no current"):
        stage(weak).fold(0.0)


# spread of both trips

def switched_fold(ratio=1.25, gm_id=15.0):
    from types import MappingProxyType

    from dibso.model import Fold

    # off side without current
    gains = {"M10": -ratio, "M12": ratio, "M11": 0.0, "M13": 0.0}
    return Fold(ratio, 0.4, 0.1, MappingProxyType({}), MappingProxyType(dict.fromkeys(gains, gm_id)),
                MappingProxyType(gains))


def test_switched_stage_gives_the_plan_equation_for_each_trip():
    from dibso.model import decision_spreads_mv

    # pair values over sqrt(2)
    device = (1.4 / math.sqrt(2), 0.5 / math.sqrt(2))
    offset, spread = decision_spreads_mv(switched_fold(), 4.0, 50.0, dict.fromkeys(("M10", "M11", "M12", "M13"), device))
    eps = math.hypot(15 * 1.4e-3, 0.005)
    trip = 2 * 1.25 / 2.25 ** 2 * 0.08 * eps * 1e3
    assert offset == pytest.approx(trip / math.sqrt(2))
    assert spread == pytest.approx(trip * math.sqrt(2))


def test_trips_that_move_together_spread_the_hysteresis_less():
    from types import MappingProxyType

    from dibso.model import Fold, decision_spreads_mv

    device = dict.fromkeys(("M10", "M11", "M12", "M13"), (1.0, 0.0))
    apart = switched_fold()
    # off side conducting
    together = Fold(1.25, 0.4, 0.1, MappingProxyType({}), apart.gm_over_id_per_v,
                    MappingProxyType({"M10": -1.0, "M12": 1.0, "M11": -0.3, "M13": 0.3}))
    offset_apart, spread_apart = decision_spreads_mv(apart, 4.0, 50.0, device)
    offset_together, spread_together = decision_spreads_mv(together, 4.0, 50.0, device)
    assert spread_together < spread_apart
    assert offset_together / spread_together > offset_apart / spread_apart
    # each device by hand
    slope = 2 / 2.25 ** 2 * 80 * 15e-3
    assert spread_together == pytest.approx(slope * math.sqrt(2 * 0.7 ** 2 + 2 * 0.7 ** 2))
    assert offset_together == pytest.approx(slope * math.sqrt(4 * (1.3 / 2) ** 2))


# hysteresis from the effective ratio

def test_hysteresis_from_the_effective_ratio_by_hand():
    # I_tot / gm_tot = 80 mV and r_eff = 1.3
    result = hysteresis(1.3, 4.0, 50.0, 0.2, [])
    assert result.hysteresis_mv == pytest.approx(2 * 80 * 0.3 / 2.3)


def test_feed_shift_in_either_order():
    from dibso.model import Feed

    feeds = [Feed("M1P", 0.5, 50.0), Feed("M5", 0.5, 150.0)]
    forward = hysteresis(1.3, 4.0, 50.0, 0.2, feeds)
    backward = hysteresis(1.3, 4.0, 50.0, 0.2, feeds[::-1])
    assert forward == backward
    assert forward.feed_shift_mv == pytest.approx((0.5 * 0.2 / 50 + 0.5 * 0.2 / 150) * 1e3)
    assert forward.hysteresis_mv == pytest.approx(forward.first_order_mv - 2 * forward.feed_shift_mv)


def test_no_feedback_means_no_hysteresis_whatever_the_feeds():
    from dibso.model import Feed

    assert hysteresis(0.98, 4.0, 50.0, 0.2, [Feed("M5", 1.0, 10.0)]).hysteresis_mv == 0.0
    with pytest.raises(DataError):
        hysteresis(1.3, 4.0, 0.0, 0.2, [])


# the window with its spread

WINDOW = Bound(10.0, 30.0)


@pytest.mark.parametrize("value, sigma, inside", [
    (15.01, 2.0, True), (14.99, 2.0, False),
    (24.99, 2.0, True), (25.01, 2.0, False),
])
def test_a_band_just_inside_and_just_outside_the_window(value, sigma, inside):
    assert (window_margin_mv(value, sigma, WINDOW, 2.5) >= 0) is inside


def point(name, value, sigma):
    from types import SimpleNamespace

    return SimpleNamespace(corner=name, hysteresis=Hysteresis(value, 0.0, 1.3, value), hysteresis_sigma_mv=sigma)


def test_worst_point_in_either_order():
    low = point("ff_hot", 13.0, 1.0)
    high = point("ss_hot", 26.0, 1.0)
    middle = point("tt", 20.0, 1.0)
    for points in ([low, high, middle], [middle, high, low]):
        assert worst_in_window(points, WINDOW, 2.5).corner == "ff_hot"
    assert window_margin_mv(13.0, 1.0, WINDOW, 2.5) == pytest.approx(0.5)
    with pytest.raises(DataError):
        worst_in_window([], WINDOW, 2.5)


# first-cut ihp-sg13g2 decision stage

def test_first_cut_stage_loses_its_hysteresis_at_ff_hot(root):
    from dibso.kits import kit_named
    from dibso.model import predict_point
    from dibso.units import read_sizing

    kit = kit_named("ihp-sg13g2")
    first_cut = root / "tests" / "cases" / "first_cut"
    sizing = read_sizing(first_cut / "sg13g2.json")
    window = Bound(10.0, 30.0)

    # first-cut bring-up tails
    typical = predict_point(kit, sizing, "tt", 0.4, 3.58, 1.75, curves=first_cut)
    hot = predict_point(kit, sizing, "ff_hot", 0.4, 5.81, 2.91, curves=first_cut)
    assert hot.fold.effective_ratio == pytest.approx(1.0, abs=0.03)
    assert hot.hysteresis.hysteresis_mv < 10.0
    assert window.holds(typical.hysteresis.hysteresis_mv)
    assert worst_in_window([typical, hot], window, 2.5) is hot
    assert worst_in_window([hot, typical], window, 2.5) is hot


# latch-alone bench against hand figures

def run_latch_bench(root, folder):
    from dibso.char import SIMULATORS, run_ngspice

    simulator = SIMULATORS["ihp-sg13g2"]
    body = (root / "benches" / "latch.sp").read_text().splitlines()
    cell = (root / "designs" / "comparator" / "sg13g2" / "cmp_latch.spice").read_text()
    run_ngspice("\n".join([body[0], simulator.library("tt"), ".temp 27", cell, *body[1:]]) + "\n", folder, simulator)
    from dibso.checks.latch import read_figures

    return read_figures(folder / "ngspice.log")


class HandCurves:
    """Weak-inversion law with the saturation and Early terms, from the sweep table at VDS = VDD/2."""
    device = "hand"

    def __init__(self, length_um):
        from dibso.model import DeviceData

        self.rows = DeviceData("ihp-sg13g2", "sg13_lv_nmos").curves[("tt", length_um)]
        self.thermal_v = 1.380649e-23 * 300.15 / 1.602176634e-19

    def current_ua(self, corner, width_um, length_um, vgs_v, vds_v):
        from dibso.pelgrom import interpolate

        gates = [row.vgs_v for row in self.rows]
        density = math.exp(interpolate(gates, [math.log(row.current_density_ua_per_um) for row in self.rows], vgs_v))
        early_v = (interpolate(gates, [row.intrinsic_gain for row in self.rows], vgs_v)
                   / interpolate(gates, [row.gm_over_id_per_v for row in self.rows], vgs_v))
        swept_v = self.rows[0].vds_v
        saturation = (1 - math.exp(-vds_v / self.thermal_v)) / (1 - math.exp(-swept_v / self.thermal_v))
        return width_um * density * saturation * (1 + (vds_v - swept_v) / early_v)

    def vgs_range(self, corner, width_um, length_um):
        return self.rows[1].vgs_v, 0.78

    def vds_range(self, corner, width_um, length_um):
        return 0.02, 0.78


def test_latch_bench_against_the_model_and_a_hand_calculation(root, tmp_path):
    from dibso.checks.latch import compare
    from dibso.units import read_sizing

    figures = run_latch_bench(root, tmp_path)
    assert sorted({current for _, current in figures}) == [2.0, 4.0, 8.0]
    comparisons = compare("ihp-sg13g2", root / "designs" / "comparator" / "sg13g2.json", {"tt": figures})
    assert all(comparison.met for comparison in comparisons)

    latch = read_sizing(root / "designs" / "comparator" / "sg13g2.json").cells["cmp_latch"].devices
    length = latch["M10"].length_um
    hand = DecisionStage(HandCurves(length), "tt", latch).fold(4.0).effective_ratio
    bench = figures[("up", 4.0)]
    # the hand law holds the ratio's excess within a fifth, which a factor of two or a swapped device misses
    assert (hand - 1) == pytest.approx(bench - 1, rel=0.2)


# the latch check

def test_comparison_just_inside_and_just_outside_a_tenth():
    from dibso.checks.latch import Comparison

    assert Comparison("tt", "up", 4.0, 1.30, 1.329).met
    assert not Comparison("tt", "up", 4.0, 1.30, 1.331).met
    assert Comparison("tt", "up", 4.0, 1.30, 1.271).met
    assert not Comparison("tt", "up", 4.0, 1.30, 1.269).met
    # no feedback on either side
    assert Comparison("ff_hot", "up", 2.0, 0.999, 0.998).met
    assert not Comparison("ff_hot", "up", 2.0, 0.999, 1.02).met


def test_worst_comparison_in_either_order():
    from dibso.checks.latch import Comparison, LatchError, worst

    small = Comparison("tt", "up", 4.0, 1.30, 1.31)
    large = Comparison("ff_hot", "down", 8.0, 1.10, 1.08)
    assert worst([small, large]) is large
    assert worst([large, small]) is large
    with pytest.raises(LatchError):
        worst([])


@pytest.mark.parametrize("text, message", [
    ("", "no r_eff figure"),
    ("r_eff_up_2ua = 1.3\n", "no r_eff_down at 2 uA"),
    ("r_eff_up_2ua = 1.3\nr_eff_down_2ua = nan\n", "not a current ratio"),
    ("r_eff_up_2ua = 1.3\nr_eff_down_2ua = 1.3x\n", "is not a number"),
    ("r_eff_up_2ua = 1.3\nr_eff_down_2ua: 1.3\n", "unreadable figure"),
    ("r_eff_up_2ua = 1.3\nr_eff_down_2ua = -1.3\n", "not a current ratio"),
])
def test_missing_or_garbled_bench_figures_fail(tmp_path, text, message):
    from dibso.checks.latch import LatchError, read_figures

    log = tmp_path / "run.log"
    log.write_text(text)
    with pytest.raises(LatchError, match=message):
        read_figures(log)
    with pytest.raises(LatchError, match="no run log"):
        read_figures(tmp_path / "none.log")


def test_pending_rows_match_by_pattern(tmp_path):
    from dibso.checks.latch import LatchError, pending_reason

    pending = tmp_path / "pending"
    pending.write_text("dibso:latch:sky130  the fold lies outside the curves\ndibso:size:*  not built\n")
    assert pending_reason("dibso:latch:sky130", pending) == "the fold lies outside the curves"
    assert pending_reason("dibso:latch:sg13g2", pending) is None
    with pytest.raises(LatchError):
        pending_reason("dibso:latch:sg13g2", tmp_path / "none")


@pytest.mark.parametrize("arguments, message", [
    (["--kit", "nokit"], "unknown kit 'nokit'"),
    (["--kit", "ihp-sg13g2", "--corner", "nocorner"], "unknown corner 'nocorner'"),
])
def test_latch_check_refuses_an_unknown_kit_or_corner(arguments, message, capsys):
    from dibso.checks.latch import main

    assert main(arguments) == 1
    output = capsys.readouterr().out
    assert message in output
    assert output.rstrip().endswith("latch FAIL")
