"""Error budget: the quantization worst cases and the single-pole rounding."""
import math

import numpy as np
import pytest

from fujim import budget


def test_quantization_at_025_exactly():
    assert round(budget.quant_worst_pct(0.25), 2) == 1.05


def test_quantization_within_2pct_of_025():
    assert round(budget.quant_band_pct(0.25, 0.02, 1e-4), 2) == 1.31


def test_quantization_at_030():
    assert round(budget.quant_worst_pct(0.30), 2) == 1.54


def test_quantization_by_brute_force_counts():
    # count the 256 phases of a centred triangle directly, over many sampling offsets
    va, vx = 0.25, 0.5
    worst = 0.0
    for off in np.linspace(0, 1, 2001)[:-1]:
        p = (off + np.arange(256) * 27 / 256) % 1.0
        v = np.where(p < 0.5, vx - va + 4 * va * p, vx + va - 4 * va * (p - 0.5))
        inside = np.count_nonzero((v >= 0.35) & (v <= 0.65))
        worst = max(worst, abs(256 * 0.3 / (2 * inside) / va - 1))
    assert 100 * worst == pytest.approx(budget.quant_worst_pct(0.25), abs=0.01)


def test_single_pole_rounding_is_069_slope_tau():
    slope, tau = 2.1e6, 8e-9
    assert budget.pole_rounding_v(slope, tau) == pytest.approx(0.6931 * slope * tau, rel=1e-3)
    # and by simulation of a corner through the pole
    dt = tau / 2000
    t = np.arange(-20 * tau, 20 * tau, dt)
    x = np.where(t < 0, slope * t, -slope * t)
    y = np.empty_like(x)
    y[0] = x[0] - slope * tau
    for i in range(1, len(t)):
        y[i] = y[i - 1] + (x[i - 1] - y[i - 1]) * dt / tau
    drop = 0.0 - y.max()           # straight lines, delayed by tau, meet at 0
    assert drop == pytest.approx(math.log(2) * slope * tau, rel=0.01)


def test_follower_rounding_figures_of_the_plan():
    assert round(budget.rounding_pct(20e6, 55), 1) == 1.4
    assert round(budget.rounding_pct(40e6, 55), 1) == 0.7
    assert round(budget.rounding_pct(20e6, 62), 1) == 2.1
    # more bandwidth rounds less; more phase margin rounds more
    assert budget.rounding_pct(80e6, 55) < budget.rounding_pct(40e6, 55)
    assert budget.rounding_pct(40e6, 62) > budget.rounding_pct(40e6, 55)


def test_budget_totals_within_rows():
    rows, total = budget.va_budget()
    assert total[0] <= 2.0 and total[2] <= 3.0
    assert sum(mv for _, mv in budget.VX_BUDGET_MV) <= 20


def test_bad_inputs_fail():
    with pytest.raises(ValueError):
        budget.quant_worst_pct(0.0)
    with pytest.raises(ValueError):
        budget.run_length(0.25, vrp=0.35, vrn=0.65)
    with pytest.raises(ValueError):
        budget.follower_mad_s(20e6, 95)


def test_pair_sigma_known_answers():
    assert budget.pair_sigma_mv(10.9, 240, 0.5) == pytest.approx(1.407, abs=0.002)
    assert budget.pair_sigma_mv(5.9, 6, 0.5) == pytest.approx(4.817, abs=0.002)
    # four times the area halves the sigma
    assert budget.pair_sigma_mv(5.9, 24, 0.5) == pytest.approx(budget.pair_sigma_mv(5.9, 6, 0.5) / 2)


def test_threshold_sigma_divides_the_latch_by_the_gain():
    assert budget.threshold_sigma_mv(1.2, 4.8, 8.0, 0.0) == pytest.approx(math.hypot(1.2, 0.6))
    assert budget.threshold_sigma_mv(1.2, 4.8, 4.0, 0.0) == pytest.approx(math.hypot(1.2, 1.2))


def test_ladder_window_sigma_by_brute_force():
    # 6 of 24 units in the window, 0.9 % each: 0.9 sqrt(1/8) = 0.318 %
    assert budget.ladder_window_sigma_pct(0.9) == pytest.approx(0.3182, abs=1e-4)
    rng = np.random.default_rng(7)
    units = 1 + 0.009 * rng.standard_normal((200000, 24))
    width = units[:, 7:13].sum(axis=1) / units.sum(axis=1)
    assert 100 * np.std(width) / np.mean(width) == pytest.approx(0.318, rel=0.02)


def test_random_terms_total_and_share_of_va():
    terms, (total_mv, total_pct) = budget.random_terms()
    assert total_mv == pytest.approx(math.sqrt(sum(mv ** 2 for _, mv, _ in terms)))
    assert total_pct == pytest.approx(total_mv / 3.0)           # 300 mV window
    assert 2.0 < total_mv < 3.0                                  # the 2.3 mV seen over mismatch


def test_random_term_bad_inputs_fail():
    with pytest.raises(ValueError):
        budget.pair_sigma_mv(5.9, 0.0, 0.5)
    with pytest.raises(ValueError):
        budget.threshold_sigma_mv(1.0, 4.0, 0.0, 0.1)
    with pytest.raises(ValueError):
        budget.ladder_window_sigma_pct(0.9, window_units=24, total_units=24)
