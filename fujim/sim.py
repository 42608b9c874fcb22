"""The main job: the whole monitor at one corner, with progress, then its result in plain words."""
import argparse
import os
import subprocess
import sys
import time
import tomllib

import re

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))


def corners():
    """Supply of each locked corner, by name."""
    with open(os.path.join(ROOT, "signoff", "fujim.limits.toml"), "rb") as fh:
        return {c["name"]: c["vdd"] for c in tomllib.load(fh)["corner"]}


def run_folder(corner):
    return os.path.join(ROOT, "build", "signoff", "fujim.sim.top", "spec", "top", corner)


def record(folder):
    """The figures and notes that the top bench printed in its run folder (command.log)."""
    path = os.path.join(folder, "command.log")
    with open(path, errors="replace") as fh:
        text = fh.read()
    rows, notes = [], []
    for line in text.splitlines():
        m = re.match(r"^([a-z_]\w*) = (\S+)$", line)
        if m:
            try:
                value = float(m.group(2))
            except ValueError:
                raise RecordError("%s: %s is not a number" % (path, line)) from None
            rows.append((m.group(1), int(value) if value.is_integer() and "." not in m.group(2) else value))
        elif line.startswith("topbench: "):
            notes.append(line[len("topbench: "):])
    if not any(name == "function_ok" for name, _ in rows):
        raise RecordError("%s holds no function_ok" % path)
    return rows, notes


class RecordError(ValueError):
    """The run folder holds no usable record of the top bench."""


ROW_LINE = re.compile(r"^row (\w+), ([a-z][a-z ]*?)(?: on (?:the )?([^:]+?))?: (.+?) \((.+)\) at (\w+)$")


def signoff_rows(path):
    """Each row that signoff sim judged, from its output: (row, figure, limit, verdict, netlist)."""
    with open(path, errors="replace") as fh:
        text = fh.read()
    rows = []
    for line in text.splitlines():
        if not line.startswith("row "):
            continue
        m = ROW_LINE.match(line)
        if not m:
            raise RecordError("%s: row line not understood: %s" % (path, line))
        rows.append((m.group(1), m.group(4), m.group(5), m.group(2), m.group(3)))
    if not rows:
        raise RecordError("%s holds no row judged by signoff" % path)
    return rows


def rows_table(rows):
    """signoff's verdict on each row beside its figure and limit."""
    table = [("row", "figure", "limit", "verdict")] + [(r[0], r[1], r[2], "%s (%s)" % (r[3], r[4]) if r[4] else r[3])
                                                   for r in rows]
    width = [max(len(t[i]) for t in table) for i in range(3)]
    return "\n".join("  %-*s  %-*s  %-*s  %s" % (width[0], t[0], width[1], t[1], width[2], t[2], t[3]) for t in table)


def progress_lines(log_path, seen):
    """New progress lines of the sequencer in the simulator's log."""
    try:
        with open(log_path, errors="replace") as fh:
            lines = [ln.rstrip() for ln in fh if ln.startswith("fujim_seq:")]
    except OSError:
        return []
    new = lines[seen[0]:]
    seen[0] = len(lines)
    return new


def simulate(corner, jobs, poll=5.0):
    """Run the top bench through signoff and echo its progress; return signoff's exit status."""
    cmd = ["signoff", "sim", "signoff/fujim.toml", "top", "--corner", corner, "-j", str(jobs)]
    print("running: %s" % " ".join(cmd), flush=True)
    log_path = os.path.join(run_folder(corner), "top.log")
    for stale in (log_path, os.path.join(run_folder(corner), "command.log")):
        if os.path.exists(stale):
            os.remove(stale)
    start = time.monotonic()
    with open(os.path.join(ROOT, "build", "sim_%s.log" % corner), "w") as out:
        proc = subprocess.Popen(cmd, cwd=ROOT, stdout=out, stderr=subprocess.STDOUT)
        seen, last_beat = [0], start
        while proc.poll() is None:
            time.sleep(poll)
            now = time.monotonic()
            for line in progress_lines(log_path, seen):
                print("  [%s] %s" % (elapsed(now - start), line), flush=True)
                last_beat = now
            if now - last_beat >= 60:
                print("  [%s] simulating" % elapsed(now - start), flush=True)
                last_beat = now
        for line in progress_lines(log_path, seen):
            print("  [%s] %s" % (elapsed(time.monotonic() - start), line), flush=True)
    print("simulation ended after %s" % elapsed(time.monotonic() - start), flush=True)
    return proc.returncode


def elapsed(seconds):
    return "%d min %02d s" % divmod(int(seconds), 60)


def report(rows, notes, corner, record):
    """The monitor's own result, one column a run."""
    f = dict(rows)
    lines = ["", "FUJIM at %s, record %s" % (corner, record), ""]
    table = [("", "self-test (own triangle)", "ramp (PWM ramp)")]

    def cell(tag, key, fmt):
        k = key % tag
        return fmt % f[k] if k in f else "no estimate"

    for label, key, fmt in (("N1, samples above VR+", "n1_%s", "%d"),
                            ("N2, samples below VR-", "n2_%s", "%d"),
                            ("VA from the counts", "va_%s_v", "%.4f V"),
                            ("VX from the counts", "vx_%s_v", "%.4f V"),
                            ("VA of the bus (max - min)/2", "va_true_%s_v", "%.4f V"),
                            ("VX of the bus (max + min)/2", "vx_true_%s_v", "%.4f V"),
                            ("VA error, own counts", "va_err_%s_pct", "%+.2f %%"),
                            ("VA error, worst phase", "va_err_%s_phase_pct", "%.2f %%"),
                            ("VX error, own counts", "vx_err_%s_mv", "%+.2f mV"),
                            ("VX error, worst phase", "vx_err_%s_phase_mv", "%.2f mV")):
        table.append((label, cell("self", key, fmt), cell("ramp", key, fmt)))
    table.append(("Go at done", "Go" if f.get("chk_go_selftest") else "NoGo",
                  "Go" if f.get("chk_go_ramp") else "NoGo"))
    width = [max(len(r[i]) for r in table) for i in range(3)]
    for r in table:
        lines.append("  %-*s  %-*s  %s" % (width[0], r[0], width[1], r[1], r[2]))
    lines.append("")
    lines.append("  go fell when the N1 limit was narrowed below N1: %s" % ("yes" if f.get("chk_nogo") else "no"))
    lines.append("  err stayed low: %s" % ("yes" if f.get("chk_no_err") else "no"))
    lines.append("  midpoint spread of the triangle over the count: %.1f mV" % f["mid_spread_mv"])
    if "va_err_pct" in f:
        lines.append("  worst of both runs over a phase step: VA error %.2f %%, VX error %.2f mV"
                     % (f["va_err_pct"], f["vx_err_mv"]))
    if "va_diff_pct" in f:
        lines.append("  the model's counts: N1 %d, N2 %d (self-test), N1 %d, N2 %d (ramp); its VA within "
                     "%.2f %% of the transistors'" % (f["n1_model_self"], f["n2_model_self"],
                                                     f["n1_model_ramp"], f["n2_model_ramp"], f["va_diff_pct"]))
    lines.append("  the monitor %s its job (function_ok = %d)" % ("did" if f["function_ok"] else "did not do", f["function_ok"]))
    lines += ["  note: %s" % n for n in notes]
    return "\n".join(lines)


def main(argv=None):
    ap = argparse.ArgumentParser(prog="python3 -m fujim.sim", description=__doc__)
    supply = corners()
    ap.add_argument("--corner", default="tt", choices=sorted(supply))
    ap.add_argument("--jobs", type=int, default=1)
    ap.add_argument("--report-only", action="store_true", help="read the last record, don't simulate")
    ap.add_argument("--record", help="the top bench's run folder (default: the corner's)")
    ap.add_argument("--signoff-log", help="signoff sim's output (default: build/sim_CORNER.log)")
    args = ap.parse_args(argv)
    record_folder = args.record or run_folder(args.corner)
    log = args.signoff_log or os.path.join(ROOT, "build", "sim_%s.log" % args.corner)
    status = 0
    if not args.report_only:
        status = simulate(args.corner, args.jobs)
    try:
        rows, notes = record(record_folder)
    except (OSError, RecordError) as exc:
        print("the run gave no usable record: %s (signoff's output: %s)" % (exc, log))
        return 1
    print(report(rows, notes, args.corner, record_folder))

    # signoff's own verdicts, and the exit status: any missed row, a failed signoff or a monitor
    # that did not do its job fails the job
    try:
        judged = signoff_rows(log)
    except (OSError, RecordError) as exc:
        print("\nsignoff's rows can't be read: %s" % exc)
        return 1
    print("\nsignoff's rows at %s:\n%s" % (args.corner, rows_table(judged)))
    missed = [r[0] for r in judged if r[3] != "met"]
    failed = []
    if status != 0:
        failed.append("signoff sim exited %d (its output: %s)" % (status, log))
    if missed:
        failed.append("rows missed: %s" % ", ".join(missed))
    if not dict(rows)["function_ok"]:
        failed.append("the monitor did not do its job")
    print("\n%s" % ("FAILED: " + "; ".join(failed) if failed else "every row met and the monitor did its job"))
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
