"""The top bench's own parts: its decks, what it reads from ngspice, and the model comparison."""
import os
import subprocess
import sys

import pytest

from fujim import topbench
from fujim.estimator import estimate

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))


def test_command_deck_includes_header_and_netlist_and_drops_held_cells(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt fujim_bias vdd vss\n.ends\n.subckt fujim_core a b\n.ends\n")
    deck = ("title line\n.include ip/fujim_bias.spice\n.include ip/fujim_tri.spice\n"
            ".include /abs/x.spice\n.model seq d_cosim sim_args=[\"$ROOT/build/rtl/fujim_seq.vvp\"]\n.end\n")
    out = topbench.command_deck(deck, "/h/header.spice", str(netlist)).splitlines()
    assert out[:3] == ["title line", ".include /h/header.spice", ".include %s" % netlist]
    assert not any("fujim_bias.spice" in line for line in out)
    assert ".include %s" % os.path.join(ROOT, "ip", "fujim_tri.spice") in out
    assert ".include /abs/x.spice" in out
    assert any(os.path.join(ROOT, "build", "rtl", "fujim_seq.vvp") in line for line in out)


def test_printed_takes_the_last_value_and_fails_on_missing_or_garbled():
    text = "idd_ma = 1.5\nfoo bar\nidd_ma = 1.25\nva = 0.25\n"
    assert topbench.printed(text, ["idd_ma", "va"]) == {"idd_ma": 1.25, "va": 0.25}
    with pytest.raises(topbench.BenchError):
        topbench.printed(text, ["idd_ma", "vx"])
    with pytest.raises(topbench.BenchError):
        topbench.printed("idd_ma = 1.2.3\n", ["idd_ma"])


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


def test_run_deck_fails_on_an_ngspice_error(tmp_path):
    with pytest.raises(topbench.BenchError):
        topbench.run_deck("broken deck\nR1 a 0 1k\n.control\ntran 1n 10n\nfoo_no_command\n.endc\n.end\n",
                          str(tmp_path), "broken")


def test_main_without_the_sign_off_environment_fails(tmp_path):
    env = {k: v for k, v in os.environ.items() if not k.startswith("SIGNOFF_")}
    r = subprocess.run([sys.executable, "-m", "fujim.topbench"], capture_output=True, text=True, cwd=ROOT, env=env)
    assert r.returncode != 0 and "environment" in r.stderr
