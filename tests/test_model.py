"""The model's parameter extraction, deck handling and runs, on known answers."""
import math
import os
import shutil

import numpy as np
import pytest

from fujim import model
from fujim.model import Form, ModelError
from tests.model_cases import CMP_THR, KNOWN_RAMP, KNOWN_TRIANGLE, ramp_figures, triangle_figures
from tests.synth_top import tri

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
needs_icarus = pytest.mark.skipif(shutil.which("iverilog") is None, reason="Icarus Verilog is not installed")


# ---- closed forms

def test_lag_of_a_ramp_trails_by_tau_and_carries_the_offset():
    ramp = Form(0.0, 0.2, 0.002)
    out = ramp.lag(0.001, 1.5, 0.2, 0.0)
    t = 40.0
    assert out.value(t) == pytest.approx(0.2 + 0.002 * (t - 1.5) + 0.001, abs=1e-9)
    assert out.value(0.0) == pytest.approx(0.2, abs=1e-12)


def test_two_lags_in_a_row_add_their_delays():
    pieces = model.cascade([(0.0, Form(0.0, 0.3, -0.004))], [(0.5, 0.0), (2.0, 0.0)])
    t = np.array([60.0])
    assert model.evaluate(pieces, t)[0] == pytest.approx(0.3 - 0.004 * (60.0 - 2.5), abs=1e-9)


def test_lag_with_equal_time_constants_keeps_a_closed_form():
    x = Form(0.0, 0.0, 0.0, [(0.01, 2.0)])
    y = x.lag(0.0, 2.0, 0.0, 0.0)
    # exact: 0.01 (t/2) exp(-t/2), peak 3.68 mV at t = 2
    assert y.value(2.0) == pytest.approx(0.01 * math.exp(-1.0), rel=1e-3)


# ---- decks

def test_prepare_deck_puts_the_corner_first_and_leaves_out_leaf_cells(tmp_path):
    text = "\n".join(["model_x: a deck", ".include ip/fujim_core.spice", ".include ip/fujim_tri.spice",
                      ".include benches/bias_preroll.inc", "xbias vdd 0 fujim_bias", ".control",
                      "source benches/bias_preroll.ngs", ".endc", ".end"])
    out = model.prepare_deck(text, "/h/header.spice", "/n/cells.spice", root="/proj").split("\n")
    assert out[:3] == ["model_x: a deck", ".include /h/header.spice", ".include /n/cells.spice"]
    assert ".include /proj/ip/fujim_tri.spice" in out
    assert ".include /proj/benches/bias_preroll.inc" in out
    assert "source /proj/benches/bias_preroll.ngs" in out
    assert not any("fujim_core.spice" in line for line in out)


def test_prepare_deck_wants_a_title_line():
    with pytest.raises(ModelError):
        model.prepare_deck(".include ip/fujim_tri.spice\n.end", "h", "n")


def test_a_log_with_an_error_or_a_failed_measure_fails():
    with pytest.raises(ModelError, match="ngspice"):
        model.check_log("model_tri", "Error: measure  atb_r35_3  when(WHEN) : out of interval\n", 0)
    with pytest.raises(ModelError):
        model.check_log("model_tri", " meas tran atb_r35_3 when v(atb)=0.35 rise=1 failed!\n", 0)
    with pytest.raises(ModelError, match="exited"):
        model.check_log("model_tri", "x = 1\n", 1)
    model.check_log("model_tri", "x = 1\nNote: Simulation executed from .control section\n", 0)


REVERSAL_019 = "Error: time reversal (1.6185531e-05->1.618552911e-05) in Icarus Shim VPI!\n"
REVERSAL_012 = "Error: time reversal (4.178553e-05->4.178552884e-05) in Icarus Shim VPI!\n"
DONE = "idd_ma = 1.4\nNote: Simulation executed from .control section\n"


def test_the_shims_small_time_reversals_pass_and_are_counted():
    for log in (REVERSAL_019 + REVERSAL_012 + DONE, REVERSAL_012 + REVERSAL_019 + DONE):
        assert model.check_log("top", log, 0) == model.cosim_reversals("top", log)
        count, largest = model.cosim_reversals("top", log)
        assert count == 2
        assert largest == pytest.approx(1.89e-12, abs=0.01e-12)
    assert model.cosim_reversals("top", DONE) == (0, 0.0)


def test_a_large_or_garbled_time_reversal_or_another_error_beside_one_fails():
    with pytest.raises(ModelError, match="ahead"):
        model.check_log("top", "Error: time reversal (1.00002e-05->1e-05) in Icarus Shim VPI!\n" + DONE, 0)
    with pytest.raises(ModelError, match="unreadable"):
        model.check_log("top", "Error: time reversal (1.6e-05x->1.6e-05) in Icarus Shim VPI!\n" + DONE, 0)
    with pytest.raises(ModelError, match="ahead"):
        model.check_log("top", "Error: time reversal (1e-05->1.0000001e-05) in Icarus Shim VPI!\n" + DONE, 0)
    with pytest.raises(ModelError, match="ngspice"):
        model.check_log("top", REVERSAL_019 + "Error: measure  atb_r35_3  when(WHEN) : out of interval\n" + DONE, 0)
    with pytest.raises(ModelError, match="ngspice"):
        model.check_log("top", "Error: time reversal (1.6185531e-05->1.618552911e-05) in GHDL shim VPI!\n" + DONE, 0)


def test_missing_and_garbled_figures_fail():
    values = model.parse_values("thr_hi_v = 0.651\nthr_lo_v = 3.4e-01x\n")
    assert model.need(values, "thr_hi_v", "cmp_thr") == 0.651
    with pytest.raises(ModelError, match="not a number"):
        model.need(values, "thr_lo_v", "cmp_thr")
    with pytest.raises(ModelError, match="printed no"):
        model.need(values, "lag_hi_ns", "cmp_thr")


# ---- parameters from known circuits

def test_triangle_parameters_recover_a_known_triangle():
    k = KNOWN_TRIANGLE
    p = model.triangle_parameters(triangle_figures())
    assert p["tri_slope_sum"] == pytest.approx(k["slope_sum"], rel=1e-4)
    assert p["tri_delay_rise"] == pytest.approx(k["delay_rise"], abs=0.02)
    assert p["tri_delay_fall"] == pytest.approx(k["delay_fall"], abs=0.02)
    assert p["tri_mid"] == pytest.approx(k["mid"], abs=5e-5)
    assert p["mux_tau"] == pytest.approx(k["mux_tau"], abs=0.01)
    assert p["buf_tau"] == pytest.approx(k["buf_tau"], abs=0.01)
    assert p["buf_offset"] == pytest.approx(k["offset"], abs=2e-5)
    assert p["tri_jump_peak"] == pytest.approx(k["jump_peak"], abs=2e-4)
    assert p["tri_jump_trough"] == pytest.approx(k["jump_trough"], abs=2e-4)
    assert p["clk_delay"] == k["clk_delay"]


def test_triangle_with_delays_swapped_reads_them_swapped():
    k = dict(KNOWN_TRIANGLE, delay_rise=9.4, delay_fall=10.3, offset=0.0006)
    p = model.triangle_parameters(triangle_figures(k))
    assert p["tri_delay_rise"] == pytest.approx(9.4, abs=0.02)
    assert p["tri_delay_fall"] == pytest.approx(10.3, abs=0.02)
    assert p["buf_offset"] == pytest.approx(0.0006, abs=2e-5)


def test_triangle_figures_out_of_order_fail():
    f = triangle_figures()
    f["atb_f65_1"], f["atb_f35_1"] = f["atb_f35_1"], f["atb_f65_1"]
    with pytest.raises(ModelError, match="out of order"):
        model.triangle_parameters(f)


def test_ramp_parameters_recover_a_known_ramp_path():
    k = KNOWN_RAMP
    tri = dict(mux_tau=k["mux_tau"], buf_tau=k["buf_tau"], buf_offset=k["buf_offset"])
    p = model.ramp_parameters(ramp_figures(), tri)
    assert p["ramp_tau"] == pytest.approx(k["ramp_tau"], abs=0.01)
    assert p["ramp_offset"] == pytest.approx(k["ramp_offset"], abs=2e-5)
    assert p["buf_slew_rise"] == pytest.approx(k["slew_rise"], rel=1e-6)
    assert p["buf_slew_fall"] == pytest.approx(k["slew_fall"], rel=1e-6)


def test_ramp_without_a_lag_of_its_own_fits_at_the_floor():
    # the ramp's path lags no more than the multiplexer and buffer that the triangle measured
    # (the slow cold corner since the buffer's input capacitor went): a fit in tau itself went
    # below zero and diverged
    k = dict(KNOWN_RAMP, ramp_tau=1e-6)
    tri = dict(mux_tau=k["mux_tau"], buf_tau=k["buf_tau"], buf_offset=k["buf_offset"])
    p = model.ramp_parameters(ramp_figures(k), tri)
    assert p["ramp_tau"] == pytest.approx(1e-3, abs=1e-9)
    assert p["ramp_offset"] == pytest.approx(k["ramp_offset"], abs=2e-5)
    assert p["_measured"]["ramp_fit_miss_ns"] < 0.05


def test_ramp_whose_bus_did_not_settle_fails():
    f = ramp_figures()
    f["step_high"] = 0.70
    with pytest.raises(ModelError, match="settled"):
        model.ramp_parameters(f, dict(mux_tau=0.25, buf_tau=1.6, buf_offset=0.0))


def test_comparator_parameters_from_cmp_thr():
    p = model.comparator_parameters(dict(CMP_THR))
    assert p["cmp_hi_offset"] == pytest.approx(0.65101 - 0.64945, abs=1e-9)
    assert p["cmp_lo_offset"] == pytest.approx(0.34890 - 0.34972, abs=1e-9)
    assert (p["cmp_hi_lag"], p["cmp_lo_lag"]) == (1.9, 2.3)
    assert (p["cmp_hi_tdec"], p["cmp_lo_tdec"]) == (2.0, 1.7)
    assert (p["vrp_tap"], p["vrn_tap"]) == (0.64945, 0.34972)


def test_comparator_parameters_refuse_a_missing_or_swapped_window():
    f = dict(CMP_THR)
    del f["tdec_lo_ns"]
    with pytest.raises(ModelError, match="tdec_lo_ns"):
        model.comparator_parameters(f)
    f = dict(CMP_THR, vrp_tap_v=CMP_THR["vrn_tap_v"], vrn_tap_v=CMP_THR["vrp_tap_v"])
    with pytest.raises(ModelError, match="window"):
        model.comparator_parameters(f)


# ---- runs of the model

IDEAL = dict(tri_slope_sum=0.5 * 474.0741 / (237.037 * 237.0371), tri_delay_rise=0.0, tri_delay_fall=0.0,
             tri_mid=0.5, tri_jump_peak=0.0, tri_jump_trough=0.0, tri_jump_tau=4.0, mux_tau=1e-3,
             buf_offset=0.0, buf_tau=1e-3, clk_delay=0.0, ramp_tau=1e-3, ramp_offset=0.0,
             buf_slew_rise=1.0, buf_slew_fall=1.0, vrp_tap=0.65, vrn_tap=0.35, cmp_hi_offset=0.0,
             cmp_lo_offset=0.0, cmp_hi_lag=0.0, cmp_lo_lag=0.0, cmp_hi_tdec=2.0, cmp_lo_tdec=2.0)


def hand_count(first_ns, wave):
    ts = first_ns + 50.0 * np.arange(256)
    v = wave(ts)
    return int(np.count_nonzero(v > 0.65)), int(np.count_nonzero(v < 0.35))


@needs_icarus
def test_model_with_ideal_parameters_counts_as_by_hand(tmp_path):
    runs = model.simulate(IDEAL, str(tmp_path))
    s, r = runs["self"], runs["ramp"]
    # the ideal triangle: troughs at tclk's rising edges (1013.5 ns + k T)
    n1, n2 = hand_count(s["first_sample_s"] * 1e9,
                        lambda t: tri((t - 1013.5) * 1e-9, va=0.25, vx=0.5, m=27))
    assert (s["n1"], s["n2"]) == (n1, n2) == (51, 51)
    period = 556.5217

    def saw(t):
        u = (t - 1000.0) % period
        return np.where(u < 516.5207, 0.23 + 0.46 * u / 516.5207, 0.69 - 0.46 * (u - 516.5207 - 0.001) / 40.0)

    n1, n2 = hand_count(r["first_sample_s"] * 1e9, saw)
    assert (r["n1"], r["n2"]) == (n1, n2) == (22, 67)
    assert s["go"] == 1 and r["go"] == 1
    assert s["bus_max_v"] == pytest.approx(0.75, abs=2e-4) and s["bus_min_v"] == pytest.approx(0.25, abs=2e-4)
    assert s["last_sample_s"] - s["first_sample_s"] == pytest.approx(255 * 50e-9, abs=1e-12)
    assert s["done_s"] > s["last_sample_s"] and r["done_s"] > s["done_s"]


@needs_icarus
def test_model_with_a_comparator_offset_counts_fewer_above(tmp_path):
    runs = model.simulate(dict(IDEAL, cmp_hi_offset=0.02), str(tmp_path))
    n1, _ = hand_count(runs["self"]["first_sample_s"] * 1e9,
                       lambda t: tri((t - 1013.5) * 1e-9, va=0.25, vx=0.5, m=27) - 0.02)
    assert runs["self"]["n1"] == n1 < 51


@needs_icarus
def test_model_bus_extremes_match_its_python_twin(tmp_path):
    p = dict(IDEAL, tri_jump_peak=0.004, tri_jump_trough=0.006, mux_tau=0.25, buf_tau=1.6,
             buf_offset=-0.0006, tri_delay_rise=10.3, tri_delay_fall=9.4, tri_mid=0.503,
             tri_slope_sum=4.09e-3)
    runs = model.simulate(p, str(tmp_path))
    t, bus = model.triangle_response(p, 474.0741, 237.037 + 9.4, 10.3)
    late = bus[t > t[0] + 2 * 474.0741]
    assert runs["self"]["bus_max_v"] == pytest.approx(late.max(), abs=2e-5)
    assert runs["self"]["bus_min_v"] == pytest.approx(late.min(), abs=2e-5)


def test_missing_parameter_or_run_output_fails():
    with pytest.raises(ModelError, match="tri_mid"):
        model.plusargs({k: v for k, v in IDEAL.items() if k != "tri_mid"})
    with pytest.raises(ModelError, match="not a number"):
        model.plusargs(dict(IDEAL, buf_tau=math.nan))
    good = "\n".join("%s_%s = 1" % (tag, name) for tag in ("self", "ramp") for name, _ in model.RUN_FIELDS)
    assert model.read_runs(good + "\nruns = 2\n")["ramp"]["n1"] == 1
    with pytest.raises(ModelError, match="not 2"):
        model.read_runs(good + "\nruns = 1\n")
    with pytest.raises(ModelError, match="self_n2"):
        model.read_runs(good.replace("self_n2 = 1", "self_n2 = x") + "\nruns = 2\n")


def test_stimulus_include_is_current():
    from fujim import model_stim
    with open(model_stim.OUTPUT) as fh:
        assert fh.read() == model_stim.render(), "run python3 -m fujim.model_stim"


@pytest.mark.skipif(shutil.which("verilator") is None, reason="Verilator is not installed")
@pytest.mark.parametrize("top", ["fujim_model_tb", "fujim_model_sweep_tb"])
def test_model_passes_verilator_with_timing(top):
    import subprocess
    sources = [os.path.join(ROOT, s) for s in model.MODEL_SOURCES] + [os.path.join(ROOT, "model", top + ".sv")]
    done = subprocess.run(["verilator", "--lint-only", "--timing", "-I" + os.path.join(ROOT, "model"),
                           "--top-module", top] + sources, capture_output=True, text=True)
    assert done.returncode == 0, done.stderr


# ---- the deck runner, on tiny decks

needs_ngspice = pytest.mark.skipif(shutil.which("ngspice") is None, reason="ngspice is not installed")


def tiny(tmp_path, name):
    header = tmp_path / "header.spice"
    netlist = tmp_path / "cells.spice"
    header.write_text("* corner\n")
    netlist.write_text("* cells\n")
    return str(header), str(netlist), [(name, "tests/cases/%s.sp" % name)]


@needs_ngspice
def test_deck_runner_reads_a_known_figure(tmp_path):
    header, netlist, decks = tiny(tmp_path, "model_divider")
    figures, cpu = model.run_decks(header, netlist, str(tmp_path), decks=decks)
    assert figures["model_divider"]["v_mid_v"] == pytest.approx(0.8, abs=1e-6)
    assert cpu["model_divider"] >= 0.0
    deck = (tmp_path / "model_divider.sp").read_text().split("\n")
    assert deck[1] == ".include %s" % header and deck[2] == ".include %s" % netlist


@needs_ngspice
def test_deck_runner_fails_on_a_failed_measure(tmp_path):
    header, netlist, decks = tiny(tmp_path, "model_failed_measure")
    with pytest.raises(ModelError, match="model_failed_measure"):
        model.run_decks(header, netlist, str(tmp_path), decks=decks)


def test_deck_runner_fails_without_its_netlist(tmp_path):
    header, _, decks = tiny(tmp_path, "model_divider")
    with pytest.raises(ModelError, match="no file"):
        model.run_decks(header, str(tmp_path / "missing.spice"), str(tmp_path), decks=decks)


# ---- measure(), on the figures of the decks' own run at tt

def tt_figures():
    out = {}
    for name in ("model_tri", "model_ramp", "cmp_thr"):
        with open(os.path.join(ROOT, "tests", "cases", "model_tt_%s.txt" % name)) as fh:
            out[name] = model.parse_values(fh.read())
    return out


def test_measure_on_the_tt_figures(tmp_path, monkeypatch):
    figures = tt_figures()
    # cmp_thr as it stood printed no decision delays: these stand in for it
    figures["cmp_thr"].update(tdec_hi_ns=1.93, tdec_lo_ns=1.92)
    monkeypatch.setattr(model, "run_decks", lambda *args, **kw: (figures, {"model_tri": 1.0}))
    p = model.measure("h", "n", str(tmp_path))
    with open(tmp_path / "model_params.json") as fh:
        import json
        assert json.load(fh) == p
    # the triangle's lines at tt: VA 0.2425 V over its 474 ns period, midpoint near vcm
    period = 474.0741
    up = 237.037 + p["tri_delay_fall"] - p["tri_delay_rise"]
    va = 0.5 * p["tri_slope_sum"] * up * (period - up) / period
    assert va == pytest.approx(0.2425, abs=0.001)
    assert 0.49 < p["tri_mid"] < 0.52
    assert 1.0 < p["buf_tau"] < 3.0 and 0.0 < p["mux_tau"] < 1.0
    assert 0.0 < p["ramp_tau"] < 3.0
    assert 0.02 < p["buf_slew_rise"] < p["buf_slew_fall"] < 0.2
    assert p["cmp_hi_offset"] == pytest.approx(0.64963 - 0.649462, abs=1e-9)


def test_measure_without_decision_delays_fails(tmp_path, monkeypatch):
    figures = tt_figures()
    monkeypatch.setattr(model, "run_decks", lambda *args, **kw: (figures, {}))
    with pytest.raises(ModelError, match="tdec_hi_ns"):
        model.measure("h", "n", str(tmp_path))
    assert not (tmp_path / "model_params.json").exists()
