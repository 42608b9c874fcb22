"""The top bench: the model's block runs, the whole circuit, then the model on the same stimulus.

A sign-off command bench (cells from $SIGNOFF_NETLIST, corner from $SIGNOFF_HEADER, work in
$SIGNOFF_DIR).  The block runs and the whole-circuit run go side by side; the model's parameters
come from the block runs alone.  Prints the main figures of fujim.top_post, the supply current,
and va_diff_pct: the VA that the model reports from its own 256 counts against the VA that the
transistors report from theirs, both through the nominal window, worst of the two runs.
"""
import os
import re
import subprocess
import sys
import threading

from fujim import top_post
from fujim.estimator import CountError, estimate
from fujim.rawfile import RawError, read_raw

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
TOP_DECK = os.path.join(ROOT, "benches", "top.sp")
VALUE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$")
SPICE_ERROR = re.compile(r"^\s*(error|fatal)\b|simulation\(s\) aborted|interrupted due to error|"
                         r"timestep too small|no such command|unable to open", re.I | re.M)


class BenchError(RuntimeError):
    """A simulation of the bench failed or printed no usable figure."""


def subcircuits(netlist_text):
    return {m.lower() for m in re.findall(r"(?im)^\s*\.subckt\s+(\S+)", netlist_text)}


def command_deck(deck_text, header, netlist):
    """A deck for ngspice with the corner's header and the sign-off netlist included after its
    title line, its own includes made absolute, and those of cells the netlist holds dropped."""
    with open(netlist) as fh:
        held = subcircuits(fh.read())
    lines = deck_text.splitlines()
    out = [lines[0], ".include %s" % header, ".include %s" % netlist]
    for line in lines[1:]:
        m = re.match(r"(?i)^\s*\.include\s+\"?([^\"\s]+)\"?", line)
        if m:
            path = m.group(1)
            if os.path.splitext(os.path.basename(path))[0].lower() in held:
                continue
            if not os.path.isabs(path):
                line = ".include %s" % os.path.join(ROOT, path)
        out.append(line.replace("$ROOT", ROOT))
    return "\n".join(out) + "\n"


def run_deck(deck_text, folder, name):
    """Run one deck in folder with ngspice; return its log text.  Any error raises BenchError."""
    os.makedirs(folder, exist_ok=True)
    deck = os.path.join(folder, name + ".sp")
    log = os.path.join(folder, name + ".log")
    with open(deck, "w") as fh:
        fh.write(deck_text)
    with open(log, "w") as out:
        done = subprocess.run(["ngspice", "-b", deck], cwd=folder, stdout=out, stderr=subprocess.STDOUT)
    with open(log, errors="replace") as fh:
        text = fh.read()
    errors = SPICE_ERROR.findall(text)
    if done.returncode != 0 or errors:
        raise BenchError("ngspice on %s: exit %d, %s" % (deck, done.returncode, errors[:2] or "no error line"))
    return text


def printed(text, names):
    """The last value printed under each name ("name = number"); a missing or garbled one raises."""
    found = {}
    for line in text.splitlines():
        m = VALUE.match(line)
        if m and m.group(1) in names:
            try:
                found[m.group(1)] = float(m.group(2))
            except ValueError:
                raise BenchError("%s = %r is not a number" % (m.group(1), m.group(2))) from None
    missing = [n for n in names if n not in found]
    if missing:
        raise BenchError("the log lacks %s" % ", ".join(missing))
    return found


def va_diff(transistor, model):
    """|VA_model - VA_transistor| / VA_transistor in %, both from their own counts through the
    nominal window, for one run."""
    try:
        va_t, _ = estimate(top_post.N_SAMPLES, transistor[0], transistor[1], top_post.VRP_NOM, top_post.VRN_NOM)
        va_m, _ = estimate(top_post.N_SAMPLES, model[0], model[1], top_post.VRP_NOM, top_post.VRN_NOM)
    except CountError as exc:
        raise BenchError("counts give no VA: %s" % exc) from None
    return 100.0 * abs(va_m - va_t) / va_t


def model_rows(figures, sim):
    """The model's counts beside the transistors', each run's VA difference and the worse one."""
    rows, diffs = [], {}
    for tag in ("self", "ramp"):
        if tag not in sim:
            raise BenchError("the model gave no %s run" % tag)
        n1, n2 = sim[tag]["n1"], sim[tag]["n2"]
        diffs[tag] = va_diff((figures["n1_%s" % tag], figures["n2_%s" % tag]), (n1, n2))
        rows += [("n1_model_%s" % tag, n1), ("n2_model_%s" % tag, n2), ("va_diff_%s_pct" % tag, diffs[tag])]
    return rows + [("va_diff_pct", max(diffs.values()))]


def comparator_of(params):
    """The comparators' trip levels (V) and lags (s) that the post-processing needs."""
    try:
        return dict(thr_hi=params["thr_hi_v"], thr_lo=params["thr_lo_v"],
                    lag_hi=params["lag_hi_ns"] * 1e-9, lag_lo=params["lag_lo_ns"] * 1e-9)
    except KeyError as exc:
        raise BenchError("the block runs gave no %s" % exc) from None


def formatted(rows):
    """The figures as the bench prints them, one "name = value" a line."""
    return ["%s = %s" % (name, ("%.6g" % value) if isinstance(value, float) else "%d" % value)
            for name, value in rows]


def main():
    try:
        folder = os.environ["SIGNOFF_DIR"]
        header = os.environ["SIGNOFF_HEADER"]
        netlist = os.environ["SIGNOFF_NETLIST"]
        vdd = float(os.environ["SIGNOFF_VDD"])
    except (KeyError, ValueError) as exc:
        sys.stderr.write("topbench: sign-off's environment is incomplete: %s\n" % exc)
        return 2
    from fujim import model

    blocks = {}

    def measure():
        try:
            blocks["params"] = model.measure(header, netlist, os.path.join(folder, "blocks"))
        except Exception as exc:        # reported below, after the whole-circuit run
            blocks["error"] = exc

    worker = threading.Thread(target=measure)
    worker.start()
    try:
        with open(TOP_DECK) as fh:
            log = run_deck(command_deck(fh.read(), header, netlist), folder, "top")
        idd = printed(log, ["idd_ma"])["idd_ma"]
        raw = read_raw(os.path.join(folder, "top.raw"))
    except (OSError, RawError, BenchError) as exc:
        worker.join()
        sys.stderr.write("topbench: the whole circuit: %s\n" % exc)
        return 1
    worker.join()
    if "error" in blocks:
        sys.stderr.write("topbench: block runs: %s\n" % blocks["error"])
        return 1
    params = blocks["params"]
    try:
        rows, notes = top_post.figures(raw, vdd, top_post.load_timeline(), comparator_of(params))
        sim = model.simulate(params, os.path.join(folder, "model"))
        if dict(rows)["chk_estimates"]:     # a run without an estimate fails function, not this
            rows += model_rows(dict(rows), sim)
    except (OSError, BenchError, top_post.PostError) as exc:
        sys.stderr.write("topbench: %s\n" % exc)
        return 1
    rows.append(("idd_ma", idd))
    for note in notes:
        sys.stderr.write("topbench: %s\n" % note)
    print("\n".join(formatted(rows)))
    return 0


if __name__ == "__main__":
    sys.exit(main())
