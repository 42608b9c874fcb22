"""The datasheet's curves, on small inputs with known answers."""
import importlib.util
import os
import subprocess
import sys

import numpy as np
import pytest

from fujim.rawfile import write_raw
from tests.synth_top import build

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SCRIPT = os.path.join(ROOT, "doc", "plots.py")

# matplotlib missing must fail here, never skip
_spec = importlib.util.spec_from_file_location("plots", SCRIPT)
plots = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(plots)

PNG_MAGIC = b"\x89PNG\r\n\x1a\n"


def cli(*args):
    return subprocess.run([sys.executable, SCRIPT] + [str(a) for a in args], capture_output=True, text=True,
                          cwd=ROOT, timeout=300)


def is_small_png(path):
    with open(path, "rb") as fh:
        head = fh.read(24)
    width, height = int.from_bytes(head[16:20], "big"), int.from_bytes(head[20:24], "big")
    return head[:8] == PNG_MAGIC and (width, height) == (800, 500) and os.path.getsize(path) < 100_000


# ---- inputs

def top_folder(tmp_path, **kwargs):
    rec, _timeline, counts = build(**kwargs)
    folder = tmp_path / "top"
    folder.mkdir()
    write_raw(str(folder / "top.raw"), rec)
    return folder, counts


def run_log(folder, tap_hi, thr_hi, tap_lo, thr_lo):
    folder.mkdir(parents=True)
    (folder / "run.log").write_text(
        "tc                  =  1.258532e-07\n"
        "vrp_tap_v = %g\nvrn_tap_v = %g\nthr_hi_v = %g\nthr_lo_v = %g\nerr_mv = 1\n" % (tap_hi, tap_lo, thr_hi, thr_lo))


def thr_folder(tmp_path):
    """Two corners, the upper comparator above its tap and the lower one below."""
    folder = tmp_path / "cmp_thr"
    run_log(folder / "tt_sample_1", 0.650, 0.653, 0.350, 0.343)
    run_log(folder / "tt_sample_2", 0.649, 0.648, 0.351, 0.352)
    run_log(folder / "ss_cold_sample_1", 0.650, 0.6505, 0.350, 0.3502)
    return folder


def loop_folder(tmp_path, name, pole_hz=1e4, dc_db=60.0, second_hz=None):
    """A loop gain A0 / (1 + s/p1) (/ (1 + s/p2)) as buf_ac writes it: Hz, dB, deg."""
    folder = tmp_path / name
    folder.mkdir()
    f = np.logspace(3, 9, 121)
    h = 10 ** (dc_db / 20) / (1 + 1j * f / pole_hz)
    if second_hz:
        h = h / (1 + 1j * f / second_hz)
    rows = np.column_stack([f, 20 * np.log10(np.abs(h)), np.degrees(np.unwrap(np.angle(h)))])
    np.savetxt(folder / "buf_ac_loop_gain.txt", rows, fmt="% .10e")
    return folder


def sweep_csv(tmp_path, rows):
    path = tmp_path / "model_sweep.csv"
    lines = ["vx_lines_v,crossed,n1,n2,va_v,vx_v,va_true_v,vx_true_v,va_err_pct,vx_err_mv,bus_max_v,bus_min_v"]
    for vx, crossed, err in rows:
        lines.append("%g,%d,1,1,0.25,%g,0.25,%g,%s,0,0.75,0.25" % (vx, crossed, vx, vx, err))
    path.write_text("\n".join(lines) + "\n")
    return path


# ---- bus

def test_bus_window_counts_match_the_synthetic_comparators(tmp_path):
    folder, counts = top_folder(tmp_path)
    data = plots.read_bus(str(folder))
    assert len(data["ts"]) == 256
    assert (np.count_nonzero(data["above"]), np.count_nonzero(data["below"])) == counts[0]
    assert np.all(data["bus_at"][data["above"]] > 0.65) and np.all(data["bus_at"][data["below"]] < 0.35)
    assert is_small_png(plots.plot_bus(data, str(tmp_path / "bus.png")))


def test_bus_window_follows_a_moved_upper_tap(tmp_path):
    folder, counts = top_folder(tmp_path, tap_hi=0.62)
    data = plots.read_bus(str(folder))
    assert np.count_nonzero(data["above"]) == counts[0][0] > 52


def test_bus_without_done_or_record_fails(tmp_path):
    rec, _timeline, _counts = build()
    del rec["v(done)"]
    (tmp_path / "nodone").mkdir()
    write_raw(str(tmp_path / "nodone" / "top.raw"), rec)
    with pytest.raises(plots.PlotError, match="v\\(done\\)"):
        plots.read_bus(str(tmp_path / "nodone"))
    with pytest.raises(plots.PlotError, match="no such file"):
        plots.read_bus(str(tmp_path / "absent"))


def test_bus_of_a_cut_record_fails(tmp_path):
    folder, _counts = top_folder(tmp_path)
    raw = folder / "top.raw"
    raw.write_bytes(raw.read_bytes()[:-1000])
    with pytest.raises(plots.PlotError, match="truncated"):
        plots.read_bus(str(folder))


# ---- thresholds

def test_threshold_offsets_known_signs_and_comparators(tmp_path):
    data = plots.read_thresholds(str(thr_folder(tmp_path)))
    assert list(data) == ["tt", "ss_cold"]
    assert data["tt"]["sample"] == [1, 2]
    assert data["tt"]["hi_mv"] == pytest.approx([3.0, -1.0], abs=1e-6)
    assert data["tt"]["lo_mv"] == pytest.approx([-7.0, 1.0], abs=1e-6)
    assert data["ss_cold"]["hi_mv"] == pytest.approx([0.5], abs=1e-6)
    assert data["ss_cold"]["lo_mv"] == pytest.approx([0.2], abs=1e-6)
    assert is_small_png(plots.plot_thresholds(data, str(tmp_path / "thr.png")))


def test_threshold_limit_is_the_locked_row():
    assert plots.limit("cmp_threshold", "max") == 10.0
    with pytest.raises(plots.PlotError):
        plots.limit("cmp_threshold", "min")


def test_threshold_sample_without_figures_fails(tmp_path):
    folder = thr_folder(tmp_path)
    (folder / "tt_sample_3").mkdir()
    (folder / "tt_sample_3" / "run.log").write_text("Note: run stopped\nvrp_tap_v = 0.65\n")
    with pytest.raises(plots.PlotError, match="tt_sample_3.*thr_hi_v"):
        plots.read_thresholds(str(folder))


def test_threshold_folder_without_samples_fails(tmp_path):
    (tmp_path / "tt").mkdir()
    with pytest.raises(plots.PlotError, match="no CORNER_sample_N"):
        plots.read_thresholds(str(tmp_path))
    with pytest.raises(plots.PlotError, match="no such folder"):
        plots.read_thresholds(str(tmp_path / "absent"))


# ---- loop gain

def test_loop_gain_crossing_and_margin_known_answers(tmp_path):
    # one pole: crossing at A0 * p1 = 10 MHz, margin 90 deg
    one = plots.read_loop_gain(str(loop_folder(tmp_path, "tt")))
    assert one["ugb_hz"] == pytest.approx(1e7, rel=0.01)
    assert one["pm_deg"] == pytest.approx(90.0, abs=0.5)
    assert one["label"] == "tt"
    # a second pole at the crossing's frequency: |A| = 1 where f^2 * sqrt(1 + (f/p2)^2) = (A0 p1)^2
    two = plots.read_loop_gain(str(loop_folder(tmp_path, "ss_cold", second_hz=1e7)))
    f = 1e7 * np.sqrt((np.sqrt(5) - 1) / 2)
    assert two["ugb_hz"] == pytest.approx(f, rel=0.01)
    assert two["pm_deg"] == pytest.approx(180 - 90 - np.degrees(np.arctan(f / 1e7)), abs=0.5)
    assert is_small_png(plots.plot_loop_gain([one, two], str(tmp_path / "loop.png")))


def test_loop_gain_that_never_crosses_fails(tmp_path):
    with pytest.raises(plots.PlotError, match="never falls"):
        plots.read_loop_gain(str(loop_folder(tmp_path, "tt", dc_db=200.0)))


def test_loop_gain_garbled_or_missing_fails(tmp_path):
    folder = loop_folder(tmp_path, "tt")
    text = (folder / "buf_ac_loop_gain.txt").read_text().split("\n")
    text[5] = text[5].replace("e", "x", 1)
    (folder / "buf_ac_loop_gain.txt").write_text("\n".join(text))
    with pytest.raises(plots.PlotError, match=":6: not a row"):
        plots.read_loop_gain(str(folder))
    with pytest.raises(plots.PlotError, match="no such file"):
        plots.read_loop_gain(str(tmp_path / "absent"))


# ---- model sweep

def test_sweep_keeps_crossed_rows_only(tmp_path):
    path = sweep_csv(tmp_path, [(0.39, 0, "nan"), (0.40, 1, "0.12"), (0.41, 1, "-0.31"), (0.42, 1, "0.05")])
    data = plots.read_sweep(str(path))
    assert data["vx"] == pytest.approx([0.40, 0.41, 0.42])
    assert data["va_err_pct"] == pytest.approx([0.12, -0.31, 0.05])
    assert plots.limit("model_4096", "max") == 0.5
    assert is_small_png(plots.plot_sweep(data, str(tmp_path / "sweep.png")))


@pytest.mark.parametrize("errors, worst", [(["0.12", "-0.31", "0.2"], 1), (["-0.12", "0.31", "-0.2"], 1),
                                           (["0.4", "-0.31", "0.2"], 0), (["0.1", "-0.31", "-0.45"], 2)])
def test_sweep_worst_is_the_largest_magnitude_either_sign(tmp_path, errors, worst):
    rows = [(0.40 + 0.01 * k, 1, e) for k, e in enumerate(errors)]
    assert plots.worst_point(plots.read_sweep(str(sweep_csv(tmp_path, rows)))) == worst


@pytest.mark.parametrize("rows, message", [
    ([(0.40, 1, "0.1"), (0.41, 1, "nan")], "without a finite error"),
    ([(0.40, 1, "0.1"), (0.41, 1, "bad")], "garbled"),
    ([(0.40, 0, "nan"), (0.41, 1, "0.1")], "1 crossed rows"),
])
def test_sweep_garbled_or_short_fails(tmp_path, rows, message):
    with pytest.raises(plots.PlotError, match=message):
        plots.read_sweep(str(sweep_csv(tmp_path, rows)))


# ---- command line

def test_command_line_draws_every_figure_with_its_source(tmp_path):
    top, _counts = top_folder(tmp_path)
    out = tmp_path / "out"
    done = cli("--top", top, "--cmp-thr", thr_folder(tmp_path),
               "--buf-ac", loop_folder(tmp_path, "tt"), loop_folder(tmp_path, "ff_hot", pole_hz=2e4),
               "--model-sweep", sweep_csv(tmp_path, [(0.40, 1, "0.1"), (0.41, 1, "0.2")]),
               "--model-sweep-source", "model", "--out", out)
    assert done.returncode == 0, done.stderr
    for name in ("plot_bus.png", "plot_thresholds.png", "plot_loop_gain.png", "plot_va_vs_vx.png"):
        assert is_small_png(out / name)


def test_title_names_a_source_only_when_given():
    assert plots.titled("Bus", None) == "Bus"
    assert plots.titled("Bus", "schematic") == "Bus (schematic)"


def test_command_line_with_one_input_missing_draws_nothing(tmp_path):
    out = tmp_path / "out"
    done = cli("--buf-ac", loop_folder(tmp_path, "tt"), tmp_path / "absent", "--cmp-thr", thr_folder(tmp_path),
               "--out", out)
    assert done.returncode != 0
    assert "absent" in done.stderr and "nothing drawn" in done.stderr
    assert not out.exists() or not any(out.iterdir())


def test_command_line_without_inputs_fails(tmp_path):
    done = cli("--out", tmp_path)
    assert done.returncode != 0 and "no input" in done.stderr
