"""The main job's report, read from synthetic records."""
import os
import subprocess
import sys

from fujim import sim, top_post, topbench
from tests.synth_top import VDD, build, comparator

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))


def report_of(**kwargs):
    rec, tl, counts = build(**kwargs)
    rows, notes = top_post.figures(rec, VDD, tl, comparator(**kwargs))
    return sim.report(rows, notes, "tt", "synthetic"), counts


def row(out, label):
    return next(ln for ln in out.splitlines() if ln.strip().startswith(label)).split()


def test_report_gives_counts_estimates_and_go():
    out, counts = report_of()
    assert row(out, "N1, samples above VR+")[-2:] == [str(counts[0][0]), str(counts[1][0])]
    assert row(out, "N2, samples below VR-")[-2:] == [str(counts[0][1]), str(counts[1][1])]
    va = row(out, "VA from the counts")
    assert abs(float(va[-4]) - 0.25) < 0.005 and abs(float(va[-2]) - 0.23) < 0.005
    vx = row(out, "VX from the counts")
    assert abs(float(vx[-4]) - 0.50) < 0.005 and abs(float(vx[-2]) - 0.46) < 0.005
    assert row(out, "Go at done")[-2:] == ["Go", "Go"]
    assert "the monitor did its job (function_ok = 1)" in out


def test_report_of_a_self_test_that_misses_an_edge():
    out, _ = report_of(vx_self=0.3)
    assert row(out, "VA from the counts")[-4:-2] == ["no", "estimate"]
    assert row(out, "Go at done")[-2:] == ["NoGo", "Go"]
    assert "did not do its job" in out and "PL3 = 0" in out


ROWS_MET = """top tt: va_err_pct=1.673, function_ok=1
row va_err_tt, met on the extracted layout: 1.673 % (at most 2) at tt
row idd, met on the schematic: 1.198 mA (at most 1.5) at tt
"""


def cli(folder, signoff_log=None):
    extra = ["--signoff-log", str(signoff_log)] if signoff_log else []
    return subprocess.run([sys.executable, "-m", "fujim.sim", "--report-only", "--corner", "tt",
                           "--record", str(folder)] + extra, capture_output=True, text=True, cwd=ROOT)


def write_record(folder, **kwargs):
    rec, tl, counts = build(**kwargs)
    rows, notes = top_post.figures(rec, VDD, tl, comparator(**kwargs))
    log = topbench.formatted(rows) + ["topbench: %s" % n for n in notes]
    (folder / "command.log").write_text("\n".join(log) + "\n")
    return counts


def test_command_line_reads_a_record(tmp_path):
    counts = write_record(tmp_path)
    (tmp_path / "sim.log").write_text(ROWS_MET)
    r = cli(tmp_path, tmp_path / "sim.log")
    assert r.returncode == 0, r.stdout + r.stderr
    assert row(r.stdout, "N1, samples above VR+")[-2] == str(counts[0][0])
    assert row(r.stdout, "va_err_tt") == ["va_err_tt", "1.673", "%", "at", "most", "2", "met", "(extracted", "layout)"]
    assert "every row met" in r.stdout


def test_a_missed_row_fails_the_job(tmp_path):
    write_record(tmp_path)
    (tmp_path / "sim.log").write_text(ROWS_MET.replace("met on the schematic: 1.198", "missed on the schematic: 1.598"))
    r = cli(tmp_path, tmp_path / "sim.log")
    assert r.returncode == 1 and "rows missed: idd" in r.stdout


def test_a_monitor_that_did_not_do_its_job_fails_even_with_rows_met(tmp_path):
    write_record(tmp_path, vx_self=0.3)
    (tmp_path / "sim.log").write_text(ROWS_MET)
    r = cli(tmp_path, tmp_path / "sim.log")
    assert r.returncode == 1 and "the monitor did not do its job" in r.stdout


def test_signoff_output_without_rows_or_garbled_fails(tmp_path):
    write_record(tmp_path)
    r = cli(tmp_path, tmp_path / "no_such.log")
    assert r.returncode == 1 and "rows can't be read" in r.stdout
    (tmp_path / "sim.log").write_text("top tt: ngspice crashed\n")
    r = cli(tmp_path, tmp_path / "sim.log")
    assert r.returncode == 1 and "no row judged" in r.stdout
    (tmp_path / "sim.log").write_text("row va_err_tt, met on the extracted layout\n")
    r = cli(tmp_path, tmp_path / "sim.log")
    assert r.returncode == 1 and "not understood" in r.stdout


def test_missing_or_garbled_record_fails(tmp_path):
    r = cli(tmp_path)
    assert r.returncode == 1 and "no usable record" in r.stdout
    (tmp_path / "command.log").write_text("va_err_pct = 1.2\nn1_self = 5x\nfunction_ok = 1\n")
    r = cli(tmp_path)
    assert r.returncode == 1 and "no usable record" in r.stdout
    (tmp_path / "command.log").write_text("va_err_pct = 1.2\n")
    r = cli(tmp_path)
    assert r.returncode == 1 and "no usable record" in r.stdout
