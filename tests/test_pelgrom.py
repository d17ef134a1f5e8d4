import math
import random

import pytest

from dibso.char import draws
from dibso.pelgrom import fit_area_law, interpolate, sigma, solve_pair

THERMAL_VOLTAGE = 0.02585
SLOPE = 1.3


def ekv_current(vgs, threshold, beta):
    # inversion charge interpolation from weak to strong inversion
    overdrive = (vgs - threshold) / (2 * SLOPE * THERMAL_VOLTAGE)
    return beta * 2 * SLOPE * THERMAL_VOLTAGE ** 2 * math.log1p(math.exp(overdrive)) ** 2


def synthetic_pairs(pairs, sigma_vt, sigma_beta, seed=7):
    generator = random.Random(seed)
    vgs = [step * 0.01 for step in range(121)]
    columns = []
    for _ in range(2 * pairs):
        threshold = 0.35 + generator.gauss(0, sigma_vt / math.sqrt(2))
        beta = 200e-6 * (1 + generator.gauss(0, sigma_beta / math.sqrt(2)))
        columns.append([ekv_current(value, threshold, beta) for value in vgs])
    return vgs, columns


def test_threshold_mismatch_alone_gives_no_beta_mismatch():
    vgs, columns = synthetic_pairs(200, sigma_vt=0.005, sigma_beta=0.0)
    samples, weak, strong = draws(vgs, columns)
    assert weak > 3 * strong
    assert sigma([draw.dbeta for draw in samples]) < 0.0005
    assert sigma([draw.dvt_v for draw in samples]) == pytest.approx(0.005, rel=0.15)


def test_beta_mismatch_alone_gives_no_threshold_mismatch():
    vgs, columns = synthetic_pairs(200, sigma_vt=0.0, sigma_beta=0.01)
    samples, _, _ = draws(vgs, columns)
    assert sigma([draw.dvt_v for draw in samples]) < 0.0002
    assert sigma([draw.dbeta for draw in samples]) == pytest.approx(0.01, rel=0.15)


def test_solve_pair_inverts_both_bias_equations():
    dvt, dbeta, weak, strong = 0.004, -0.02, 28.0, 5.0
    draw = solve_pair(dvt - dbeta / weak, dbeta - strong * dvt, weak, strong)
    assert draw.dvt_v == pytest.approx(dvt)
    assert draw.dbeta == pytest.approx(dbeta)


@pytest.mark.parametrize("weak, strong", [(5.0, 28.0), (10.0, 10.0), (20.0, 0.0)])
def test_solve_pair_needs_weak_above_strong(weak, strong):
    with pytest.raises(ValueError):
        solve_pair(0.001, 0.01, weak, strong)


def test_area_law_fit_recovers_its_coefficient():
    points = [(width, length, 5.5 / math.sqrt(width * length)) for width in (1, 2, 4) for length in (0.5, 2)]
    coefficient, residuals = fit_area_law(points)
    assert coefficient == pytest.approx(5.5)
    assert max(abs(value) for value in residuals) < 1e-9


def test_area_law_residual_shows_the_outlier():
    points = [(1, 1, 5.5), (4, 1, 2.75), (1, 4, 2.75 * 1.2)]
    _, residuals = fit_area_law(points)
    assert max(range(3), key=lambda index: residuals[index]) == 2


def test_sigma_needs_two_samples():
    assert sigma([1.0, 3.0]) == pytest.approx(math.sqrt(2))
    with pytest.raises(ValueError):
        sigma([1.0])


def test_interpolate_inside_and_outside():
    assert interpolate([0.0, 1.0, 2.0], [0.0, 10.0, 40.0], 1.5) == pytest.approx(25.0)
    with pytest.raises(ValueError):
        interpolate([0.0, 1.0], [0.0, 1.0], 1.01)
