"""The top bench's own parts: its decks, what it reads from ngspice, and the model comparison."""
import os
import subprocess
import sys

import pytest

from fujim import topbench
from fujim.estimator import estimate

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))


def test_comparator_of_the_block_run_known_answer_and_missing():
    params = {"vrp_tap": 0.6495, "vrn_tap": 0.3497, "cmp_hi_offset": 0.0002, "cmp_lo_offset": -0.0003,
              "cmp_hi_lag": 3.3, "cmp_lo_lag": 3.1}
    c = topbench.comparator_of(params)
    assert c["thr_hi"] == pytest.approx(0.6497) and c["thr_lo"] == pytest.approx(0.3494)
    assert c["lag_hi"] == pytest.approx(3.3e-9) and c["lag_lo"] == pytest.approx(3.1e-9)
    del params["cmp_lo_lag"]
    with pytest.raises(topbench.BenchError):
        topbench.comparator_of(params)


def test_va_diff_known_answer():
    # 157 samples inside against the model's 156: its VA is 157/156 of the transistors'
    va_t, _ = estimate(256, 51, 48, 0.65, 0.35)
    va_m, _ = estimate(256, 52, 48, 0.65, 0.35)
    got = topbench.va_diff((51, 48), (52, 48))
    assert got == pytest.approx(100 * (va_m - va_t) / va_t)
    assert got == pytest.approx(100.0 / 156, rel=1e-9)
    assert topbench.va_diff((52, 48), (51, 48)) == pytest.approx(100.0 / 157, rel=1e-9)
    with pytest.raises(topbench.BenchError):
        topbench.va_diff((0, 48), (51, 48))


@pytest.mark.parametrize("model, worse", [
    ({"self": {"n1": 53, "n2": 48}, "ramp": {"n1": 22, "n2": 68}}, "self"),
    ({"self": {"n1": 51, "n2": 48}, "ramp": {"n1": 24, "n2": 68}}, "ramp"),
])
def test_model_rows_take_the_worse_run_in_either_order(model, worse):
    figures = {"n1_self": 51, "n2_self": 48, "n1_ramp": 22, "n2_ramp": 68}
    rows = dict(topbench.model_rows(figures, model))
    other = "ramp" if worse == "self" else "self"
    assert rows["va_diff_%s_pct" % worse] > rows["va_diff_%s_pct" % other] + 0.5
    assert rows["va_diff_pct"] == rows["va_diff_%s_pct" % worse]
    assert rows["n1_model_%s" % worse] == model[worse]["n1"]


def test_model_rows_without_a_run_fail():
    with pytest.raises(topbench.BenchError):
        topbench.model_rows({"n1_self": 51, "n2_self": 48}, {"self": {"n1": 51, "n2": 48}})


def test_main_without_the_sign_off_environment_fails(tmp_path):
    env = {k: v for k, v in os.environ.items() if not k.startswith("SIGNOFF_")}
    r = subprocess.run([sys.executable, "-m", "fujim.topbench"], capture_output=True, text=True, cwd=ROOT, env=env)
    assert r.returncode != 0 and "environment" in r.stderr
