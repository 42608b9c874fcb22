"""Post-processing of the top bench, on synthetic records with known answers."""
import os
import subprocess
import sys

import numpy as np
import pytest

from fujim import top_post
from fujim.estimator import estimate
from fujim.rawfile import RawError, read_raw, write_raw
from tests.synth_top import VDD, build, comparator

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))


def fig(result):
    rows, _notes = result
    return dict(rows)


def run(**kwargs):
    """Figures of a synthetic record, with the block-run trips of its ideal comparators."""
    rec, tl, counts = build(**kwargs)
    return fig(top_post.figures(rec, VDD, tl, comparator(**kwargs))), counts


def test_crossings_rising_and_falling_known_times():
    t = np.array([0.0, 1.0, 2.0, 3.0])
    v = np.array([0.0, 1.0, 0.0, 1.0])
    assert np.allclose(top_post.crossings(t, v, 0.25, True), [0.25, 2.25])
    assert np.allclose(top_post.crossings(t, v, 0.25, False), [1.75])


def test_trip_interval_known_answers_both_directions():
    a = np.array([0.70, 0.60, 0.655, 0.652])
    lo, hi = top_post.trip_interval(a, 2, above=True)          # 0.655 and 0.70 above
    assert lo == pytest.approx(0.652, abs=1e-6) and hi == pytest.approx(0.655, abs=1e-6)
    lo, hi = top_post.trip_interval(a, 3, above=True)
    assert lo == pytest.approx(0.60, abs=1e-6) and hi == pytest.approx(0.652, abs=1e-6)
    b = np.array([0.36, 0.30, 0.348])
    lo, hi = top_post.trip_interval(b, 1, above=False)         # only 0.30 below
    assert lo == pytest.approx(0.30, abs=1e-6) and hi == pytest.approx(0.348, abs=1e-6)
    lo, hi = top_post.trip_interval(b, 2, above=False)
    assert lo == pytest.approx(0.348, abs=1e-6) and hi == pytest.approx(0.36, abs=1e-6)


@pytest.mark.parametrize("count", [0, 4])
def test_trip_interval_of_a_count_that_bounds_nothing_fails(count):
    with pytest.raises(top_post.PostError):
        top_post.trip_interval(np.array([0.6, 0.64, 0.66, 0.7]), count, above=True)


def test_known_triangle_and_ramp():
    rec, tl, counts = build()
    f = fig(top_post.figures(rec, VDD, tl, comparator()))
    assert f["function_ok"] == 1
    assert f["n1_self"] == counts[0][0] and f["n2_self"] == counts[0][1]
    assert 45 <= f["n1_self"] <= 57 and 45 <= f["n2_self"] <= 57
    assert f["tri_va_v"] == pytest.approx(0.25, abs=1e-3)
    assert f["tri_vx_v"] == pytest.approx(0.50, abs=1e-3)
    assert abs(f["step_mv"]) < 0.6
    assert f["va_self_v"] == pytest.approx(0.25, rel=0.02)
    assert f["vx_ramp_v"] == pytest.approx(0.46, abs=0.01)        # off-centre: a swap would show
    assert 0 < f["va_err_pct"] < 2.0                               # quantization alone
    assert f["va_err_pct"] >= abs(f["va_err_self_pct"])
    assert f["vx_err_mv"] < 10


def test_corner_step_sign_and_size():
    rec, tl, _ = build(step=0.005)
    f = fig(top_post.figures(rec, VDD, tl, comparator()))
    assert f["step_mv"] == pytest.approx(5.0, abs=0.7)
    # an outward step makes the bus extremes larger than the window counts see
    assert f["va_err_self_pct"] < 0


def test_swapped_counts_show_in_vx():
    rec, tl, _ = build(swap_counts=True)
    f = fig(top_post.figures(rec, VDD, tl, comparator()))
    assert f["vx_err_mv"] > 40                                    # the ramp's VX mirrors about 0.5 V
    assert f["function_ok"] == 0                                  # and go falls with the self-test limits


def test_go_that_ignores_limits_fails_the_function():
    rec, tl, _ = build(go_stuck=True)
    f = fig(top_post.figures(rec, VDD, tl, comparator()))
    assert f["function_ok"] == 0 and f["chk_nogo"] == 0


def test_self_test_below_the_window_is_a_measured_failure():
    rec, tl, counts = build(vx_self=0.3)            # 0.05-0.55 V: VR+ never crossed
    assert counts[0][0] == 0
    f = fig(top_post.figures(rec, VDD, tl, comparator()))
    assert f["function_ok"] == 0 and f["chk_estimates"] == 0 and f["no_estimate_self"] == 1
    assert "va_err_pct" not in f and "vx_err_mv" not in f
    assert f["n1_self"] == 0 and f["vx_ramp_v"] == pytest.approx(0.46, abs=0.01)   # the ramp still measures


def test_missing_second_run_fails():
    rec, tl, _ = build(drop_second_done=True)
    with pytest.raises(top_post.PostError):
        top_post.figures(rec, VDD, tl, comparator())


def test_missing_vector_fails():
    rec, tl, _ = build()
    del rec["v(xafe.xcore.vrp)"]
    with pytest.raises(top_post.PostError):
        top_post.figures(rec, VDD, tl, comparator())


def test_raw_round_trip_and_truncation(tmp_path):
    p = tmp_path / "x.raw"
    write_raw(str(p), {"time": np.arange(5.0), "v(a)": np.arange(5.0) * 2})
    r = read_raw(str(p))
    assert np.allclose(r["v(a)"], [0, 2, 4, 6, 8])
    data = p.read_bytes()
    (tmp_path / "cut.raw").write_bytes(data[:-9])
    with pytest.raises(RawError):
        read_raw(str(tmp_path / "cut.raw"))
    (tmp_path / "garbled.raw").write_bytes(b"Title: x\nNo. Points: zz\n")
    with pytest.raises(RawError):
        read_raw(str(tmp_path / "garbled.raw"))


def test_phase_sweep_finds_what_the_own_counts_miss():
    f, _ = run(vx_self=0.51)                       # own phase rounds well, others do not
    assert abs(f["va_err_self_pct"]) < 0.5
    assert f["va_err_self_phase_pct"] == pytest.approx(1.05, abs=0.1)
    assert f["va_err_pct"] == pytest.approx(f["va_err_self_phase_pct"])


def test_trip_from_the_count_alone_under_reports():
    # A 2.5 mV offset on the high comparator: the trip nearest the tap that reproduces the count
    # (the rule of the first cut) gives 0.26 %, while the worst phase with the true trip is 1.54 %.
    rec, tl, counts = build(off_hi=0.0025)
    f = fig(top_post.figures(rec, VDD, tl, comparator(off_hi=0.0025)))
    assert abs(f["va_err_self_pct"]) == pytest.approx(0.26, abs=0.01)
    t, atb = rec["time"], rec["v(atb)"]
    ts = np.arange(120, 376) * 50e-9 + 1e-9                   # the self-test's sampling edges
    true_worst, _ = top_post.phase_bound(t, atb, ts, 50e-9 / 27, [0.6525], [0.35], 0.0, 0.0,
                                         f["va_true_self_v"], f["vx_true_self_v"])
    assert true_worst == pytest.approx(1.54, abs=0.01)
    assert f["trip_hi_pinned"] == 1
    assert f["va_err_self_phase_pct"] >= true_worst
    assert f["off_hi_self_mv"] == pytest.approx(2.5, abs=0.01)


def test_block_trip_that_the_counts_exclude_is_not_used():
    # the block run claims no offset, the record has 2.5 mV: each run is bounded over every
    # trip level its own count allows
    rec, tl, _ = build(off_hi=0.0025)
    rows, notes = top_post.figures(rec, VDD, tl, comparator())
    f = dict(rows)
    assert f["trip_hi_pinned"] == 0 and f["trip_lo_pinned"] == 1
    assert f["va_err_pct"] == pytest.approx(f["va_err_allowed_pct"])
    assert f["trip_hi_self_span_mv"] > 1.0
    assert any("hi comparator" in n for n in notes)


def test_bound_over_every_allowed_trip_is_not_below_the_pinned_one():
    f, _ = run()
    assert f["va_err_allowed_pct"] >= f["va_err_pct"]
    assert f["trip_hi_self_span_mv"] == pytest.approx(0.4, abs=1e-3)


def test_estimate_uses_the_nominal_window():
    # a ladder whose VR+ tap sits 15 mV high, the comparator following it: the counts and the
    # nominal window read VA 4 % low, which the tap's own value would hide
    f, _ = run(tap_hi=0.665)
    assert f["vrp_v"] == pytest.approx(0.665, abs=1e-6)
    assert f["va_err_pct"] > 3.0
    assert f["va_err_self_pct"] == pytest.approx(-4.0, abs=0.3)
    assert f["off_hi_self_mv"] == pytest.approx(0.0, abs=0.01)


@pytest.mark.parametrize("kwargs, worse", [
    (dict(step=0.005), "self"),                    # corner step: the self-test is worse
    (dict(dip=0.01), "ramp"),                      # an undershoot after the flyback: the ramp is worse
])
def test_va_error_is_the_worse_run_in_either_order(kwargs, worse):
    f, _ = run(**kwargs)
    other = "ramp" if worse == "self" else "self"
    assert f["va_err_%s_phase_pct" % worse] > f["va_err_%s_phase_pct" % other] + 0.3
    assert f["va_err_pct"] == pytest.approx(f["va_err_%s_phase_pct" % worse])


@pytest.mark.parametrize("kwargs, worse", [
    (dict(), "ramp"),                              # the sawtooth's flyback phase
    (dict(off_hi=0.01), "self"),                   # high trip 10 mV up: the triangle is worse
])
def test_vx_error_is_the_worse_run_in_either_order(kwargs, worse):
    f, _ = run(**kwargs)
    other = "ramp" if worse == "self" else "self"
    assert f["vx_err_%s_phase_mv" % worse] > f["vx_err_%s_phase_mv" % other] + 0.3
    assert f["vx_err_mv"] == pytest.approx(f["vx_err_%s_phase_mv" % worse])


@pytest.mark.parametrize("kwargs, sign", [(dict(off_lo=-0.01), 1), (dict(off_hi=0.01), -1)])
def test_vx_error_sign_follows_the_trip_offset(kwargs, sign):
    f, counts = run(**kwargs)
    _, vx = estimate(256, counts[0][0], counts[0][1], 0.65, 0.35)
    want = 1000.0 * (vx - f["vx_true_self_v"])
    assert sign * want > 3.0                       # a lower VR- trip reads VX high, a higher VR+ low
    assert f["vx_err_self_mv"] == pytest.approx(want, abs=0.05)


def test_midpoint_spread_of_a_drifting_triangle():
    rec, tl, _ = build(drift=1e3)                  # 1 mV/us over 25 whole periods of 474 ns
    f = fig(top_post.figures(rec, VDD, tl, comparator()))
    assert f["mid_spread_mv"] == pytest.approx(11.85, abs=0.6)
    rec, tl, _ = build()
    assert fig(top_post.figures(rec, VDD, tl, comparator()))["mid_spread_mv"] < 0.5


def test_err_at_the_end_fails_the_function():
    rec, tl, _ = build(err_rises=True)
    f = fig(top_post.figures(rec, VDD, tl, comparator()))
    assert f["function_ok"] == 0 and f["chk_no_err"] == 0


def test_go_that_never_falls_fails_the_function():
    rec, tl, counts = build(narrow=[36, 30, 26, 24])
    assert counts[1][0] < 24                       # every narrowed limit still holds the ramp's N1
    f = fig(top_post.figures(rec, VDD, tl, comparator()))
    assert f["function_ok"] == 0 and f["chk_nogo"] == 0


def test_no_estimate_reason_is_given():
    rec, tl, _ = build(vx_self=0.3)
    rows, notes = top_post.figures(rec, VDD, tl, comparator())
    assert any("self run" in n and "PL3 = 0" in n for n in notes)
