import math

import pytest

from dibso.model import (Bias, DeviceData, HeadroomError, OffsetShare, input_drain_headroom, offset_sigma,
                         refuse_without_headroom, tail_headroom)
from dibso.units import DataError

STIFF = Bias(vgs_v=0.4, gm_over_id_per_v=15.0, intrinsic_gain=1e12, vth_v=0.3)


# offset shares

def test_offset_shares_add_in_quadrature():
    assert offset_sigma([OffsetShare("a", 3.0), OffsetShare("b", 4.0)]) == pytest.approx(5.0)


# headroom

def test_mirror_diode_at_0v64_is_refused_at_ihp_ss_cold_0v8():
    data = DeviceData("ihp-sg13g2", "sg13_lv_nmos")
    bias = data.bias("ss_cold", 2.0, 8.0, 1.0)
    check = input_drain_headroom("M1N", "ss_cold", 0.8, 1.2, bias, mirror_vsg_v=0.64, margin_v=0.0)
    with pytest.raises(HeadroomError, match=r"M1N leaves saturation at ss_cold, 0.8 V common mode"):
        refuse_without_headroom([check])


@pytest.mark.parametrize("step_v, met", [(-0.001, True), (0.001, False)])
def test_headroom_just_either_side_of_saturation(step_v, met):
    bias = Bias(vgs_v=0.3, gm_over_id_per_v=10.0, intrinsic_gain=50.0, vth_v=0.25)
    # the drain stands exactly 2/(gm/ID) above the source at this mirror VSG
    exact = 1.2 - (0.8 - 0.3) - 0.2
    check = input_drain_headroom("M2N", "tt", 0.8, 1.2, bias, mirror_vsg_v=exact + step_v, margin_v=0.0)
    assert check.met is met


def test_first_failing_device_is_named_whatever_the_order():
    good = tail_headroom("MTAIL", "tt", 0.6, 1.2, "n", STIFF, STIFF, 0.0)
    bad = tail_headroom("MTAIL", "ss_cold", 0.4, 1.2, "n", Bias(0.35, 15.0, 50.0, 0.3), STIFF, 0.0)
    for checks in ([good, bad], [bad, good]):
        with pytest.raises(HeadroomError, match="ss_cold, 0.4 V"):
            refuse_without_headroom(checks)


def test_weak_inversion_needs_four_thermal_voltages():
    cold = Bias(vgs_v=0.3, gm_over_id_per_v=35.0, intrinsic_gain=50.0, vth_v=0.3, temperature_c=-40.0)
    assert cold.saturation_v == pytest.approx(4 * 1.380649e-23 * 233.15 / 1.602176634e-19)
    assert Bias(0.6, 5.0, 30.0, 0.3).saturation_v == pytest.approx(0.4)


def test_pmos_tail_headroom_falls_with_common_mode():
    low = tail_headroom("MTAIL", "tt", 0.4, 1.2, "p", STIFF, STIFF, 0.0)
    high = tail_headroom("MTAIL", "tt", 0.8, 1.2, "p", STIFF, STIFF, 0.0)
    assert low.available_v - high.available_v == pytest.approx(0.4)


# table access

def test_bias_reads_the_tables_and_weak_inversion_is_steeper():
    data = DeviceData("ihp-sg13g2", "sg13_lv_nmos")
    weak = data.bias("tt", 2.0, 8.0, 0.1)
    strong = data.bias("tt", 2.0, 8.0, 20.0)
    assert weak.gm_over_id_per_v > 20 > strong.gm_over_id_per_v
    assert weak.vgs_v < strong.vgs_v


def test_bias_refuses_an_untabulated_length_or_current():
    data = DeviceData("ihp-sg13g2", "sg13_lv_nmos")
    with pytest.raises(DataError, match="tabulated lengths 0.13, 0.25, 0.5, 1, 2, 4"):
        data.bias("tt", 3.0, 8.0, 1.0)
    with pytest.raises(DataError, match="outside the table"):
        data.bias("tt", 2.0, 1.0, 1e6)


def test_pair_sigma_at_a_tabulated_size_and_between_sizes():
    data = DeviceData("sky130", "nfet_01v8")
    row = next(row for row in data.mismatch_rows if row.width_um == 2.0 and row.length_um == 1.0)
    sigma_dvt, _ = data.pair_sigma(2.0, 1.0, 1)
    assert sigma_dvt == pytest.approx(row.sigma_dvt_mv, rel=1e-4)
    four_fingers, _ = data.pair_sigma(2.0, 1.0, 4)
    assert four_fingers == pytest.approx(sigma_dvt / 2)
    between, _ = data.pair_sigma(1.5, 1.0, 1)
    narrow, _ = data.pair_sigma(1.0, 1.0, 1)
    assert sigma_dvt < between < narrow


@pytest.mark.parametrize("width, length", [(0.41, 1.0), (8.0, 1.0), (2.0, 3.0)])
def test_pair_sigma_never_extrapolates(width, length):
    with pytest.raises(DataError):
        DeviceData("sky130", "nfet_01v8").pair_sigma(width, length, 1)


def test_pair_sigma_at_the_narrowest_tabulated_width():
    data = DeviceData("sky130", "nfet_01v8")
    row = next(row for row in data.mismatch_rows if row.width_um == 0.42 and row.length_um == 2.0)
    assert data.pair_sigma(0.42, 2.0, 1)[0] == pytest.approx(row.sigma_dvt_mv, rel=1e-4)


def test_unknown_kit_and_missing_table_fail():
    with pytest.raises(DataError, match="ihp-sg13g2"):
        DeviceData("nokit", "sg13_lv_nmos")
    with pytest.raises(DataError, match="nodevice_sweep.tsv"):
        DeviceData("ihp-sg13g2", "nodevice")


# one point of the signal path

def committed(short):
    from dibso.units import read_sizing

    return read_sizing(f"designs/comparator/{short}.json")


def test_ihp_nmos_pair_works_alone_at_0v8_and_both_at_0v6():
    from dibso.kits import kit_named
    from dibso.model import predict_point

    kit, sizing = kit_named("ihp-sg13g2"), committed("sg13g2")
    assert predict_point(kit, sizing, "ss_cold", 0.8, 2.0, 2.0).working_pairs == ("nmos",)
    both = predict_point(kit, sizing, "tt", 0.6, 2.0, 2.0)
    assert both.working_pairs == ("nmos", "pmos")
    assert [share.name.split()[0] for share in both.offset_shares] == ["cmp_pair_n", "cmp_mirror", "cmp_pair_p", "cmp_latch"]
    assert both.offset_sigma_mv == pytest.approx(math.sqrt(sum(share.sigma_mv ** 2 for share in both.offset_shares)))


def test_first_order_hysteresis_of_a_point_by_hand():
    from dibso.kits import kit_named
    from dibso.model import DeviceData, predict_point

    kit, sizing = kit_named("ihp-sg13g2"), committed("sg13g2")
    point = predict_point(kit, sizing, "tt", 0.6, 2.0, 2.0)
    nmos, pmos = DeviceData(kit.name, "sg13_lv_nmos"), DeviceData(kit.name, "sg13_lv_pmos")
    # 1 uA per input device
    gm = nmos.bias("tt", 1.0, 16.0, 1.0).gm_over_id_per_v + pmos.bias("tt", 0.5, 16.0, 1.0).gm_over_id_per_v
    ratio = point.fold.effective_ratio
    assert point.hysteresis.first_order_mv == pytest.approx(2 * 4.0 / gm * (ratio - 1) / (ratio + 1) * 1e3)
    assert point.hysteresis.hysteresis_mv < point.hysteresis.first_order_mv
