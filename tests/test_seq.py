"""The sequencer RTL in Icarus: a short self-checking bench (tests/seq_tb.sv)."""
import os
import re
import shutil
import subprocess

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))


def test_sequencer_bench(tmp_path):
    if shutil.which("iverilog") is None or shutil.which("vvp") is None:
        pytest.fail("iverilog or vvp is missing: the sequencer bench can't run")
    out = tmp_path / "seq_tb.vvp"
    subprocess.run(["iverilog", "-g2012", "-o", str(out), os.path.join(ROOT, "rtl", "fujim_seq.sv"),
                    os.path.join(ROOT, "tests", "seq_tb.sv")], check=True)
    r = subprocess.run(["vvp", "-n", str(out)], capture_output=True, text=True, timeout=120)
    m = re.search(r"^(\d+) passed, (\d+) failed$", r.stdout, re.M)
    assert m, r.stdout + r.stderr
    assert int(m.group(2)) == 0, r.stdout
    assert int(m.group(1)) == 29, r.stdout      # every check of the bench ran
