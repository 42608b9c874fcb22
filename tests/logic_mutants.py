"""Slips in the sequencer, each in a copy of the project through the bench named beside it
(python3 tests/logic_mutants.py [NAME ...]; make logic-mutants, outside CI, about a minute a slip)."""
import os
import re
import shutil
import subprocess
import sys
import tempfile

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
RTL = "rtl/fujim_seq.sv"

# Slips that the benches are known to let through, each with its reason.
MISSES = {
    "pend_mode reset to 1": "pend_mode is read only after a start has written it, so its reset value never shows",
}

MUTANTS = [
    # go and done
    ("go = !err without done", "logic", "assign go     = done && !err &&", "assign go     = !err &&"),
    ("go ignores err", "logic", "assign go     = done && !err &&", "assign go     = done &&"),
    ("N2 > 0 dropped", "logic", "&& (n2 != 9'd0)", ""),
    ("n2_min compared with N1", "logic", "(n2 >= n2_min)", "(n1 >= n2_min)"),
    ("n1_max strict", "logic", "(n1 <= n1_max)", "(n1 < n1_max)"),
    # starts and sources
    ("start in SETTLE's last cycle lost", "logic", "if (pend || start) begin", "if (pend) begin"),
    ("start in SETTLE's last cycle run with the latched mode", "logic",
     "sel   <= start ? mode : pend_mode;", "sel   <= pend_mode;"),
    ("latched start run with the mode at SETTLE's end", "logic",
     "sel   <= start ? mode : pend_mode;", "sel   <= mode;"),
    ("start while counting restarts the run", "logic",
     "                S_COUNT: begin\n",
     "                S_COUNT: if (start) begin\n                    sel   <= mode;\n"
     "                    cnt   <= '0;\n                    state <= S_WAIT;\n                end else begin\n"),
    # timing of the run
    ("WAIT halved", "logic", "parameter int WAIT         = 64,", "parameter int WAIT         = 32,"),
    ("SETTLE one cycle late", "logic", "if (cnt == CW'(SETTLE - 1)) begin", "if (cnt == CW'(SETTLE)) begin"),
    ("one sample short", "logic", "if (cnt == CW'(NSAMP - 1)) begin", "if (cnt == CW'(NSAMP - 2)) begin"),
    ("samples registered on the rising edge", "logic",
     "    always_ff @(negedge clk or negedge rst_n) begin\n        if (!rst_n) begin\n            state",
     "    always_ff @(posedge clk or negedge rst_n) begin\n        if (!rst_n) begin\n            state"),
    # counts
    ("hi and lo swapped", "logic", "n1 <= n1 + {8'd0, hi};\n                    n2 <= n2 + {8'd0, lo};",
     "n1 <= n1 + {8'd0, lo};\n                    n2 <= n2 + {8'd0, hi};"),
    ("N1 counted in eight bits", "logic", "n1 <= n1 + {8'd0, hi};", "n1 <= {1'b0, n1[7:0] + {7'd0, hi}};"),
    ("counts not cleared for a run", "logic", "                        n1    <= '0;\n", ""),
    # outputs
    ("bus switch closed during SETTLE", "logic", "assign drv_en = (state == S_WAIT)",
     "assign drv_en = (state == S_SETTLE) || (state == S_WAIT)"),
    ("busy low in WAIT", "logic", "(state == S_SETTLE) || (state == S_WAIT) || (state == S_COUNT)",
     "(state == S_SETTLE) || (state == S_COUNT)"),
    # tclk watch
    ("err a cycle late", "logic", "tidle == 6'(TCLK_TIMEOUT - 1)", "tidle == 6'(TCLK_TIMEOUT)"),
    ("one-flop synchroniser on tclk", "logic", "tedge = tsync[2] ^ tsync[1];", "tedge = tsync[1] ^ tsync[0];"),
    ("err cleared by a tclk edge", "logic", "                err <= 1'b1;\n",
     "                err <= 1'b1;\n            else if (tedge)\n                err <= 1'b0;\n"),
    # reset values
    ("sel reset to 1", "logic", "sel       <= 1'b0;", "sel       <= 1'b1;"),
    ("err set by reset", "logic", "err   <= 1'b0;", "err   <= 1'b1;"),
    ("pend set by reset", "logic", "pend      <= 1'b0;", "pend      <= 1'b1;"),
    ("pend_mode reset to 1", "logic", "pend_mode <= 1'b0;", "pend_mode <= 1'b1;"),
    ("reset into IDLE", "logic", "state     <= S_SETTLE;", "state     <= S_IDLE;"),
    ("N1 reset to 1", "logic", "n1        <= '0;", "n1        <= 9'd1;"),
    ("N1 left out of reset", "logic_reset", "            n1        <= '0;\n", ""),
    ("tclk watch left out of reset", "logic_reset",
     "            tsync <= '0;\n            tidle <= '0;\n            err   <= 1'b0;\n", ""),
]

BENCHES = {"logic": ("fujim.logicbench", r"^failures = (\d+)$"),
           "logic_reset": ("fujim.logic_reset", r"^unknown_outputs = (\d+)$")}


def run_mutant(name, bench, old, new):
    """'caught', 'missed', or a reason that the bench could not judge it."""
    with tempfile.TemporaryDirectory() as tmp:
        copy = os.path.join(tmp, "fujim")
        shutil.copytree(ROOT, copy, ignore=shutil.ignore_patterns("build", ".git", "__pycache__"))
        target = os.path.join(copy, RTL)
        with open(target) as fh:
            text = fh.read()
        if text.count(old) != 1:
            return "not applied (the RTL has changed)"
        with open(target, "w") as fh:
            fh.write(text.replace(old, new, 1))
        module, pattern = BENCHES[bench]
        env = dict(os.environ, SIGNOFF_DIR=os.path.join(copy, "build", bench))
        done = subprocess.run([sys.executable, "-m", module], cwd=copy, env=env, capture_output=True, text=True)
        found = re.findall(pattern, done.stdout, re.M)
        if done.returncode != 0 or len(found) != 1:
            lines = [ln for ln in (done.stdout + done.stderr).split("\n") if ln.strip()]
            return "the bench did not run: %s" % " / ".join(lines[-2:])
        return "caught" if int(found[0]) > 0 else "missed"


def main(argv):
    chosen = [m for m in MUTANTS if not argv or m[0] in argv]
    caught = survived = errors = 0
    for name, bench, old, new in chosen:
        result = run_mutant(name, bench, old, new)
        if result == "caught":
            caught += 1
            print("caught   %-12s %s" % (bench, name), flush=True)
        elif result == "missed" and name in MISSES:
            print("MISS     %-12s %s (listed: %s)" % (bench, name, MISSES[name]), flush=True)
        elif result == "missed":
            survived += 1
            print("SURVIVED %-12s %s" % (bench, name), flush=True)
        else:
            errors += 1
            print("ERROR    %-12s %s: %s" % (bench, name, result), flush=True)
    print("%d of %d mutants caught, %d survived outside the listed misses, %d could not be judged (%d listed)"
          % (caught, len(chosen), survived, errors, len(MISSES)))
    return 1 if survived or errors else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
