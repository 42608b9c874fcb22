"""Applies each slip below to a copy of the project and runs the tests, which must fail on every
one except the listed misses.

    python3 tests/mutants.py      (make mutants; outside CI, about four minutes)
"""
import os
import shutil
import subprocess
import sys
import tempfile

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))

# Slips that the tests are known to let through, kept as listed misses: over a whole step of
# sampling phase, one shift of every sample by the lag changes only which samples sit at the
# ends of the counting window, which no synthetic case here resolves.
MISSES = {"the high comparator's lag left out of the bound"}

MUTANTS = [
    ("phase sweep removed", "fujim/top_post.py",
     "for d in np.arange(0.0, step, PHASE_GRID_S):", "for d in []:"),
    ("trip pinned to the block run without the runs' counts", "fujim/top_post.py",
     "pinned = pinned and lo - TRIP_SLACK <= thr <= hi + TRIP_SLACK", "pinned = True"),
    ("the high comparator's lag left out of the bound", "fujim/top_post.py",
     "a_hi = np.interp(ts + d - lag_hi, t, atb)", "a_hi = np.interp(ts + d, t, atb)"),
    ("VA worst from the self-test only", "fujim/top_post.py",
     'max(r1["va_err_worst"], r2["va_err_worst"])', 'r1["va_err_worst"]'),
    ("VA worst from the ramp only", "fujim/top_post.py",
     'max(r1["va_err_worst"], r2["va_err_worst"])', 'r2["va_err_worst"]'),
    ("VX worst from the self-test only", "fujim/top_post.py",
     'max(r1["vx_err_worst"], r2["vx_err_worst"])', 'r1["vx_err_worst"]'),
    ("VX worst from the ramp only", "fujim/top_post.py",
     'max(r1["vx_err_worst"], r2["vx_err_worst"])', 'r2["vx_err_worst"]'),
    ("VX error sign flipped", "fujim/top_post.py",
     "vx_err=1000.0 * (vx - vx_t)", "vx_err=1000.0 * (vx_t - vx)"),
    ("NoGo check forced true", "fujim/top_post.py",
     '"nogo": nogo_check(', '"nogo": True or nogo_check('),
    ("NoGo check without the fall", "fujim/top_post.py", "return ok and fell", "return ok"),
    ("NoGo check left out of the function", "fujim/top_post.py",
     "ok = all(checks.values())", "ok = all(v for k, v in checks.items() if k != 'nogo')"),
    ("err check forced true", "fujim/top_post.py", '"no_err": not any(', '"no_err": True or not any('),
    ("midpoint spread from the amplitudes", "fujim/top_post.py",
     "mids.append(0.5 * (v[sel].max() + v[sel].min()))", "mids.append(0.5 * (v[sel].max() - v[sel].min()))"),
    ("n1_min ignored", "rtl/fujim_seq.sv", "&& (n1 >= n1_min) ", ""),
    ("n2_max ignored", "rtl/fujim_seq.sv", "&& (n2 <= n2_max)", ""),
    ("N1 > 0 dropped", "rtl/fujim_seq.sv", "(n1 != 9'd0) && ", ""),
    ("SETTLE one cycle late", "rtl/fujim_seq.sv",
     "if (cnt == CW'(SETTLE - 1)) begin", "if (cnt == CW'(SETTLE)) begin"),
    ("count line's newline not required", "fujim/estimator.py",
     'if tail.split("#", 1)[0].strip():', "if False:"),
    ("window not held to the supply", "fujim/estimator.py",
     'check_window(c["vrp"], c["vrn"])', "pass"),
    ("make sim passes a missed row", "fujim/sim.py", "    if missed:\n", "    if False:\n"),
    ("make sim passes a monitor that did not do its job", "fujim/sim.py",
     'if not dict(rows)["function_ok"]:', "if False:"),
    ("binary count file read as text", "fujim/estimator.py",
     'with open(argv[0], encoding="ascii") as fh:', "with open(argv[0], errors='replace') as fh:"),
    ("flow hold slack read as setup", "fujim/flow_report.py",
     'worst_slack(read_text(fast_log), "min", "ff")', 'worst_slack(read_text(fast_log), "max", "ff")'),
    ("flow corner's process not checked", "fujim/flow_report.py",
     'if "__%s_" % process not in libraries[0]:', "if False:"),
    ("flow slack of no timed path accepted", "fujim/flow_report.py",
     "if not math.isfinite(slack):", "if False:"),
    ("flow timing log's errors ignored", "fujim/flow_report.py",
     'if re.search(r"^(Error|\\[ERROR)", text, re.MULTILINE):', "if False:"),
    ("flow DRC report not matched to the metrics", "fujim/flow_report.py",
     "if listed != count:", "if False:"),
]


def main():
    survived = 0
    for name, path, old, new in MUTANTS:
        with tempfile.TemporaryDirectory() as tmp:
            copy = os.path.join(tmp, "fujim")
            shutil.copytree(ROOT, copy, ignore=shutil.ignore_patterns("build", ".git", "__pycache__"))
            target = os.path.join(copy, path)
            text = open(target).read()
            if old not in text:
                print("not applied (the code has changed): %s" % name)
                survived += 1
                continue
            open(target, "w").write(text.replace(old, new, 1))
            r = subprocess.run([sys.executable, "-m", "pytest", "-q", "-x", "tests",
                                "--ignore=tests/mutants.py"], cwd=copy, capture_output=True, text=True)
            caught = r.returncode != 0
            listed = name in MISSES
            survived += not caught and not listed
            print("%-8s %s" % ("caught" if caught else "MISS" if listed else "SURVIVED", name))
    print("%d of %d mutants survived outside the listed misses (%d listed)" % (survived, len(MUTANTS), len(MISSES)))
    return 1 if survived else 0


if __name__ == "__main__":
    sys.exit(main())
