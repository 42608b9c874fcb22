"""The logic bench's and the reset test's scripts: parsers, exits and Icarus runs on the RTL."""
import os
import shutil

import pytest

from fujim import logic_reset, logicbench
from fujim.logicbench import LogicBenchError

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
needs_icarus = pytest.mark.skipif(shutil.which("iverilog") is None, reason="Icarus Verilog is not installed")


def case(name):
    with open(os.path.join(ROOT, "tests", "cases", name)) as fh:
        return fh.read()


# ---- the logic bench's output

def test_parse_passing_run():
    assert logicbench.parse(case("logic_tb_pass.txt")) == (0, [])


def test_parse_failed_case():
    failed, cases = logicbench.parse(case("logic_tb_one_failed.txt"))
    assert failed == 1
    assert cases == ["Go, n1_max = N1: go 0 with N1 = 96, N2 = 32, limits 1..96 and 1..511 (at 26206.0 ns)"]


@pytest.mark.parametrize("name, message", [
    ("logic_tb_garbled.txt", "no summary"),
    ("logic_tb_unfinished.txt", "no summary"),
    ("empty.txt", "no summary"),
])
def test_parse_refuses_output_without_its_summary(name, message):
    with pytest.raises(LogicBenchError, match=message):
        logicbench.parse(case(name))


def test_parse_refuses_a_run_with_checks_left_out():
    text = case("logic_tb_pass.txt").replace("101 checks", "57 checks")
    with pytest.raises(LogicBenchError, match="57 checks ran"):
        logicbench.parse(text)


def test_parse_refuses_a_count_that_its_lines_do_not_show():
    text = case("logic_tb_one_failed.txt").replace("1 failed", "2 failed")
    with pytest.raises(LogicBenchError, match="counts 2 failed"):
        logicbench.parse(text)
    text = case("logic_tb_one_failed.txt").replace("1 failed", "0 failed")
    with pytest.raises(LogicBenchError, match="counts 0 failed"):
        logicbench.parse(text)


def test_parse_refuses_two_summaries():
    with pytest.raises(LogicBenchError, match="2 summary lines"):
        logicbench.parse(case("logic_tb_pass.txt") * 2)


# ---- the logic bench's figure: the sum over both tools

def test_figure_is_the_sum_of_both_tools(monkeypatch, capsys, tmp_path):
    results = {"verilator": (2, ["a", "b"]), "icarus": (1, ["c"])}
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setattr(logicbench, "run", lambda tool, workdir: results[tool])
    assert logicbench.main([]) == 0
    out = capsys.readouterr().out.split("\n")
    assert "failures = 3" in out
    assert "failed: verilator: a" in out and "failed: icarus: c" in out


@pytest.mark.parametrize("broken", ["verilator", "icarus"])
def test_a_tool_that_fails_gives_no_figure(monkeypatch, capsys, tmp_path, broken):
    def run(tool, workdir):
        if tool == broken:
            raise LogicBenchError("crashed")
        return 0, []
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setattr(logicbench, "run", run)
    assert logicbench.main([]) != 0
    out = capsys.readouterr()
    assert "failures" not in out.out
    assert "%s: crashed" % broken in out.err


@pytest.mark.parametrize("tool", ["verilator", "icarus"])
def test_missing_tool_fails(monkeypatch, tmp_path, tool):
    monkeypatch.setattr(shutil, "which", lambda name: None)
    with pytest.raises(LogicBenchError, match="not installed"):
        logicbench.build(tool, str(tmp_path))


def test_run_that_crashes_fails(monkeypatch, tmp_path):
    script = "echo 'logic_tb: 101 checks, 0 failed'; exit 3"
    monkeypatch.setattr(logicbench, "build", lambda tool, workdir, root: ["sh", "-c", script])
    with pytest.raises(LogicBenchError, match="exit 3"):
        logicbench.run("icarus", str(tmp_path))


def test_run_without_summary_fails(monkeypatch, tmp_path):
    monkeypatch.setattr(logicbench, "build", lambda tool, workdir, root: ["sh", "-c", "echo started"])
    with pytest.raises(LogicBenchError, match="no summary"):
        logicbench.run("icarus", str(tmp_path))


def test_model_stopped_by_its_own_check_fails(monkeypatch, tmp_path):
    script = "printf 'fujim_model: parameter +buf_tau=... missing\\nlogic_tb: 101 checks, 0 failed\\n'"
    monkeypatch.setattr(logicbench, "build", lambda tool, workdir, root: ["sh", "-c", script])
    with pytest.raises(LogicBenchError, match="run failed"):
        logicbench.run("icarus", str(tmp_path))


@needs_icarus
def test_icarus_run_on_the_rtl(tmp_path):
    assert logicbench.run("icarus", str(tmp_path)) == (0, [])


# ---- the reset test's output

def test_reset_parse_clean():
    assert logic_reset.parse(case("logic_reset_clean.txt")) == (0, [])


def test_reset_parse_unknown_bits():
    unknown, names = logic_reset.parse(case("logic_reset_unknown.txt"))
    assert unknown == 10
    assert names == ["sel"] + ["n1[%d]" % i for i in range(8, -1, -1)]


@pytest.mark.parametrize("text, message", [
    (case("logic_reset_garbled.txt"), "not a count"),
    ("", "checkpoints line missing"),
    (case("logic_reset_clean.txt").replace("unknown_outputs = 0\n", ""), "unknown_outputs line missing"),
    (case("logic_reset_clean.txt").replace("checkpoints = 14", "checkpoints = 9"), "looked 9 times"),
    (case("logic_reset_unknown.txt").replace("unknown: sel\n", ""), "with 9 bits named"),
    (case("logic_reset_clean.txt") + "unknown_outputs = 0\n", "repeated"),
])
def test_reset_parse_refuses(text, message):
    with pytest.raises(LogicBenchError, match=message):
        logic_reset.parse(text)


def test_reset_test_without_icarus_fails(monkeypatch, capsys, tmp_path):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setattr(shutil, "which", lambda name: None)
    assert logic_reset.main([]) != 0
    assert "unknown_outputs" not in capsys.readouterr().out


@needs_icarus
def test_reset_test_on_the_rtl(tmp_path):
    assert logic_reset.run(str(tmp_path)) == (0, [])
