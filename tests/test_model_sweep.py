"""The model sweep's arithmetic and its reading of the model's runs."""
import math
import os
import stat

import pytest

from fujim import model_sweep
from fujim.model import ModelError
from tests.test_model import IDEAL


def test_point_errors_known_triangle():
    # 816 samples above and 816 below of 4096: VA = 4096 * 0.3 / (2 * 2464) = 0.249351 V
    va, vx, va_t, vx_t, va_err, vx_err = model_sweep.point_errors(816, 816, 0.75, 0.25)
    assert va == pytest.approx(0.249351, abs=1e-6)
    assert vx == pytest.approx(0.5, abs=1e-9)
    assert (va_t, vx_t) == (0.25, 0.5)
    assert va_err == pytest.approx(-0.2597, abs=1e-3)
    assert vx_err == pytest.approx(0.0, abs=1e-9)
    # counts swapped: the midpoint moves, the amplitude does not
    va2, vx2, *_ = model_sweep.point_errors(700, 932, 0.75, 0.25)
    assert vx2 < 0.5 and va2 == pytest.approx(va, abs=1e-9)


def test_point_errors_without_both_edges_is_no_point():
    assert model_sweep.point_errors(0, 900, 0.6, 0.2) is None
    assert model_sweep.point_errors(900, 0, 0.8, 0.4) is None


def test_worst_takes_the_largest_error_in_either_order():
    rows = [dict(crossed=1, va_err_pct=0.2, vx_err_mv=-3.0, vx_lines_v=0.45),
            dict(crossed=1, va_err_pct=-0.4, vx_err_mv=1.0, vx_lines_v=0.50),
            dict(crossed=0, va_err_pct=math.nan, vx_err_mv=math.nan, vx_lines_v=0.60)]
    for order in (rows, rows[::-1]):
        assert model_sweep.worst(order) == (0.4, 0.50, 3.0, 0.45, 2)


def test_triangle_lines_at_433_of_4096():
    va, shift = model_sweep.triangle_lines(dict(IDEAL, buf_offset=-0.001))
    period = 4096 * 50.0 / 433
    assert va == pytest.approx(0.5 * IDEAL["tri_slope_sum"] * period / 4, rel=1e-9)
    assert shift == -0.001


def fake_binary(tmp_path, text):
    path = tmp_path / "sweep"
    path.write_text("#!/bin/sh\ncat <<'END'\n%s\nEND\n" % text)
    path.chmod(path.stat().st_mode | stat.S_IEXEC)
    return str(path)


def test_run_point_reads_a_run_and_refuses_a_garbled_one(tmp_path):
    good = "n = 4096\nn1 = 816\nn2 = 810\nbus_max_v = 0.7463\nbus_min_v = 0.2531"
    assert model_sweep.run_point(fake_binary(tmp_path, good), IDEAL, 0.5) == (816, 810, 0.7463, 0.2531)
    with pytest.raises(ModelError):
        model_sweep.run_point(fake_binary(tmp_path, good.replace("n2 = 810", "n2 = ?")), IDEAL, 0.5)
    with pytest.raises(ModelError, match="not 4096"):
        model_sweep.run_point(fake_binary(tmp_path, good.replace("n = 4096", "n = 256")), IDEAL, 0.5)


def test_sweep_without_its_environment_exits_non_zero(monkeypatch):
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"):
        monkeypatch.delenv(name, raising=False)
    assert model_sweep.main([]) == 2


def test_main_prints_the_worst_of_a_known_sweep(tmp_path, monkeypatch, capsys):
    import numpy as np
    from tests.synth_top import tri

    params = dict(IDEAL, tri_slope_sum=0.5 * 4.0 / (4096 * 50.0 / 433))      # VA 0.25 V at 433/4096

    def ideal_run(binary, p, mid):
        t = 50e-9 * np.arange(4096) + 1.7e-9
        v = tri(t, va=0.25, vx=mid + p["buf_offset"], m=433 / 16)
        return int(np.count_nonzero(v > 0.65)), int(np.count_nonzero(v < 0.35)), mid + 0.25, mid - 0.25

    monkeypatch.setattr(model_sweep, "measure", lambda h, n, w: params)
    monkeypatch.setattr(model_sweep, "build", lambda w: "sweep")
    monkeypatch.setattr(model_sweep, "run_point", ideal_run)
    for name, value in (("SIGNOFF_HEADER", "h"), ("SIGNOFF_NETLIST", "n"), ("SIGNOFF_DIR", str(tmp_path))):
        monkeypatch.setenv(name, value)
    assert model_sweep.main([]) == 0
    out = dict(line.split(" = ") for line in capsys.readouterr().out.strip().split("\n"))
    # 4096 samples of a straight-sided triangle: quantization alone, under 0.1 % and 0.2 mV
    assert 0.0 < float(out["va_err_pct"]) < 0.1
    assert float(out["vx_err_mv"]) < 0.2
    assert int(out["sweep_points"]) > 150
    assert (tmp_path / "model_sweep.csv").read_text().startswith("vx_lines_v,crossed,n1,n2")
