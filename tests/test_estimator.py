"""Estimator: the reference technique's table cases, refusals and bad count files."""
import os
import subprocess
import sys

import pytest

from fujim.estimator import CountError, estimate, parse_counts

CASES = os.path.join(os.path.dirname(__file__), "cases")
ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))


def run_cli(name):
    return subprocess.run([sys.executable, "-m", "fujim.estimator", os.path.join(CASES, name)],
                          capture_output=True, text=True, cwd=ROOT)


def from_file(name):
    """The equations alone on a count file: the reference technique's cases use its own window
    of -0.5 to 0.5 V, which the command refuses as outside this monitor's supply."""
    with open(os.path.join(CASES, name), encoding="ascii") as fh:
        c = parse_counts(fh.read())
    return estimate(c["n"], c["n1"], c["n2"], c["vrp"], c["vrn"])


def figures(stdout):
    return {k.strip(): float(v) for k, v in (ln.split("=") for ln in stdout.strip().splitlines())}


def test_reference_vx0():
    va, vx = from_file("ref_vx0.txt")
    assert abs(va - 0.9938) < 0.5e-3
    assert abs(vx - 0.0009) < 0.5e-3


def test_reference_vx02():
    va, vx = from_file("ref_vx02.txt")
    assert abs(va - 0.9948) < 0.5e-3
    assert abs(vx - 0.2228) < 0.5e-3


def test_reference_vx02_with_n1_n2_swapped_gives_the_mirror_midpoint():
    va, vx = from_file("ref_vx02_n1n2_swapped.txt")
    assert abs(vx + 0.2228) < 0.5e-3
    assert abs(va - 0.9948) < 0.5e-3


def test_command_on_the_nominal_window():
    r = run_cli("window_nominal.txt")
    assert r.returncode == 0, r.stderr
    f = figures(r.stdout)
    assert f["va"] == pytest.approx(256 * 0.3 / (2 * 154), abs=1e-6)
    assert f["vx"] == pytest.approx(0.35 + 77 * 0.3 / 154, abs=1e-6)


@pytest.mark.parametrize("name, words", [
    ("ref_case1.txt", "PL3 = 0"),
    ("ref_case3.txt", "PL1 = 0"),
    ("edges_swapped.txt", "swapped"),
])
def test_equations_refuse(name, words):
    with pytest.raises(CountError, match=words):
        from_file(name)


@pytest.mark.parametrize("name, words", [
    ("truncated.txt", "expected 5 fields"),
    ("truncated_fields.txt", "expected 5 fields"),
    ("garbled.txt", "not a number"),
    ("counts_exceed.txt", "do not add up"),
    ("empty.txt", "found 0 lines"),
    ("two_lines.txt", "found 2 lines"),
    ("no_such_file.txt", "cannot read"),
    ("binary_counts.bin", "not a text count file"),
    ("cut_last_number.txt", "no newline"),
    ("cut_inside_number.txt", "no newline"),
    ("window_in_mv.txt", "outside the supply"),
    ("ref_vx0.txt", "outside the supply"),
    ("count_fraction.txt", "not a whole count"),
])
def test_refused_with_message_and_nonzero_exit(name, words):
    r = run_cli(name)
    assert r.returncode != 0
    assert r.stdout == ""
    assert words in r.stderr


def test_window_edges_order_matters():
    va, vx = estimate(256, 51, 51, 0.65, 0.35)
    assert va == pytest.approx(0.25 * 256 * 0.3 / (2 * 154) / 0.25, rel=1e-12)
    with pytest.raises(CountError):
        estimate(256, 51, 51, 0.35, 0.65)


def test_known_triangle_counts():
    # VA 0.25 V, VX 0.5 V, window 0.35-0.65 V: PL1 = PL3 = 0.2, PL2 = 0.6 of 1000 samples
    va, vx = estimate(1000, 200, 200, 0.65, 0.35)
    assert va == pytest.approx(0.25, abs=1e-12)
    assert vx == pytest.approx(0.5, abs=1e-12)
    # off-centre: VX 0.46 V, VA 0.23 V ramp -> PL3 = 0.087, PL1 = 0.2609
    va, vx = estimate(100000, 8696, 26087, 0.65, 0.35)
    assert va == pytest.approx(0.23, abs=2e-4)
    assert vx == pytest.approx(0.46, abs=2e-4)


def test_parse_named_fields_in_any_order():
    c = parse_counts("vrn=0.35 vrp=0.65 n2=40 n1=60 n=256\n")
    assert c == {"n": 256, "n1": 60, "n2": 40, "vrp": 0.65, "vrn": 0.35}


def test_parse_refuses_fractional_count_and_repeated_field():
    with pytest.raises(CountError):
        parse_counts("n=256 n1=60.5 n2=40 vrp=0.65 vrn=0.35")
    with pytest.raises(CountError):
        parse_counts("n=256 n1=60 n1=40 vrp=0.65 vrn=0.35")
