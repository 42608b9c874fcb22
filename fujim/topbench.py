"""The top bench: the model's block runs, the whole circuit, then the model on the same stimulus.

A sign-off command bench (cells from $SIGNOFF_NETLIST, corner from $SIGNOFF_HEADER, work in
$SIGNOFF_DIR).  The block runs and the whole-circuit run go side by side; the model's parameters
come from the block runs alone.  Prints the main figures of fujim.top_post, the supply current,
and va_diff_pct: the VA that the model reports from its own 256 counts against the VA that the
transistors report from theirs, both through the nominal window, worst of the two runs.
"""
import os
import subprocess
import sys
import threading

from fujim import model, top_post
from fujim.estimator import CountError, estimate
from fujim.rawfile import RawError, read_raw

TOP_DECK = os.path.join(model.ROOT, "benches", "top.sp")


class BenchError(RuntimeError):
    """A simulation of the bench failed or printed no usable figure."""


def run_top(header, netlist, folder):
    """The whole circuit at the corner: returns its log's figures and the co-simulation's time
    reversals; top.raw is left in folder."""
    with open(TOP_DECK) as fh:
        text = model.prepare_deck(fh.read(), header, netlist)
    deck = os.path.join(folder, "top.sp")
    with open(deck, "w") as fh:
        fh.write(text + "\n")
    with open(os.path.join(folder, "top.log"), "w") as log:
        done = subprocess.run(["ngspice", "-b", deck], cwd=folder, env=model.spice_environment(folder),
                              stdout=log, stderr=subprocess.STDOUT)
    with open(os.path.join(folder, "top.log"), errors="replace") as fh:
        text = fh.read()
    count, largest = model.check_log("top", text, done.returncode)
    values = model.parse_values(text)
    values.update(cosim_reversals=count, cosim_reversal_max_ps=largest * 1e12)
    return values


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
    """The comparators' trip levels (V) and lags (s) at the triangle's slope, from the block run."""
    try:
        return dict(thr_hi=params["vrp_tap"] + params["cmp_hi_offset"],
                    thr_lo=params["vrn_tap"] + params["cmp_lo_offset"],
                    lag_hi=params["cmp_hi_lag"] * 1e-9, lag_lo=params["cmp_lo_lag"] * 1e-9)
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
    blocks = {}

    def measure():
        try:
            blocks["params"] = model.measure(header, netlist, os.path.join(folder, "blocks"))
        except Exception as exc:        # reported below, after the whole-circuit run
            blocks["error"] = exc

    worker = threading.Thread(target=measure)
    worker.start()
    try:
        top = run_top(header, netlist, folder)
        idd = model.need(top, "idd_ma", "top")
        raw = read_raw(os.path.join(folder, "top.raw"))
    except (OSError, RawError, model.ModelError) as exc:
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
    except (OSError, BenchError, model.ModelError, top_post.PostError) as exc:
        sys.stderr.write("topbench: %s\n" % exc)
        return 1
    rows += [("idd_ma", idd), ("cosim_reversals", top["cosim_reversals"]),
             ("cosim_reversal_max_ps", top["cosim_reversal_max_ps"])]
    for note in notes:
        sys.stderr.write("topbench: %s\n" % note)
    print("\n".join(formatted(rows)))
    return 0


if __name__ == "__main__":
    sys.exit(main())
