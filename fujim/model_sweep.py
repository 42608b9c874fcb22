"""model_sweep, a command bench: the model's VA and VX errors over 4096 samples, VX swept."""
import csv
import math
import os
import shutil
import subprocess
import sys
import time

from fujim.estimator import CountError, estimate
from fujim.model import ROOT, ModelError, measure, parse_values, plusargs

N = 4096
M = 433
CLK_PERIOD_NS = 50.0
VRP, VRN = 0.65, 0.35
STEP_V = 0.001
SOURCES = ("model/fujim_model_pkg.sv", "model/fujim_model_tri.sv", "model/fujim_model_ramp.sv",
           "model/fujim_model_mux.sv", "model/fujim_model_buf.sv", "model/fujim_model_ladder.sv",
           "model/fujim_model_cmp.sv", "model/fujim_model_afe.sv", "model/fujim_model_sweep_tb.sv")


def build(workdir, root=ROOT):
    """Verilator build of the sweep's testbench; the runs are many, so it pays for its build."""
    if shutil.which("verilator") is None:
        raise ModelError("Verilator is not installed")
    out = os.path.join(workdir, "sweep_build")
    shutil.rmtree(out, ignore_errors=True)
    cmd = ["verilator", "--binary", "--timing", "-Wno-fatal", "-Wno-lint", "-Wno-style",
           "-I" + os.path.join(root, "model"), "--top-module", "fujim_model_sweep_tb",
           "-Mdir", out, "-o", "sweep", "--build-jobs", "1"] + [os.path.join(root, s) for s in SOURCES]
    done = subprocess.run(cmd, capture_output=True, text=True, timeout=1800)
    binary = os.path.join(out, "sweep")
    if done.returncode != 0 or not os.path.isfile(binary):
        lines = [ln for ln in (done.stdout + done.stderr).split("\n") if "%Error" in ln]
        raise ModelError("verilator: %s" % (" / ".join(lines[:3]) or "exit %d" % done.returncode))
    return binary


def triangle_lines(params):
    """VA and the midpoint offset (bus less tri_mid) of the model's triangle at M/N of the clock."""
    period = N * CLK_PERIOD_NS / M
    up = 0.5 * period + params["tri_delay_fall"] - params["tri_delay_rise"]
    down = period - up
    return 0.5 * params["tri_slope_sum"] * up * down / period, params["buf_offset"]


def run_point(binary, params, mid):
    args = plusargs(dict(params, tri_mid=mid))
    try:
        done = subprocess.run([binary] + args, capture_output=True, text=True, timeout=300)
    except subprocess.TimeoutExpired:
        raise ModelError("the sweep's run at tri_mid = %.4f V passed 300 s" % mid) from None
    text = done.stdout + done.stderr
    values = parse_values(text)
    names = ("n", "n1", "n2", "bus_max_v", "bus_min_v")
    if done.returncode != 0 or "%Error" in text or any(not math.isfinite(values.get(k, math.nan)) for k in names):
        raise ModelError("the sweep's run at tri_mid = %.4f V failed: %s" % (mid, text.strip().split("\n")[-1]))
    if values["n"] != N:
        raise ModelError("the sweep's testbench counted %g samples, not %d" % (values["n"], N))
    return int(values["n1"]), int(values["n2"]), values["bus_max_v"], values["bus_min_v"]


def point_errors(n1, n2, vmax, vmin):
    """(VA, VX, true VA, true VX, VA error %, VX error mV), or None where an edge is not crossed."""
    va_t, vx_t = 0.5 * (vmax - vmin), 0.5 * (vmax + vmin)
    try:
        va, vx = estimate(N, n1, n2, VRP, VRN)
    except CountError:
        return None
    return va, vx, va_t, vx_t, 100.0 * (va - va_t) / va_t, 1000.0 * (vx - vx_t)


def sweep(binary, params, step=STEP_V):
    """Rows over every bus midpoint, in steps, at which both edges are crossed."""
    va, shift = triangle_lines(params)
    if not VRP - va < VRN + va:
        raise ModelError("the triangle's VA of %.4f V cannot cross both window edges" % va)
    rows = []
    k = int(math.floor((VRP - va - 0.01) / step))
    while k * step <= VRN + va + 0.01:
        vx_bus = k * step
        n1, n2, vmax, vmin = run_point(binary, params, vx_bus - shift)
        found = point_errors(n1, n2, vmax, vmin)
        rows.append(dict(vx_lines_v=vx_bus, n1=n1, n2=n2, bus_max_v=vmax, bus_min_v=vmin,
                         va_v=found[0] if found else math.nan, vx_v=found[1] if found else math.nan,
                         va_true_v=found[2] if found else 0.5 * (vmax - vmin),
                         vx_true_v=found[3] if found else 0.5 * (vmax + vmin),
                         va_err_pct=found[4] if found else math.nan,
                         vx_err_mv=found[5] if found else math.nan, crossed=1 if found else 0))
        k += 1
    crossed = [r for r in rows if r["crossed"]]
    if len(crossed) < 10:
        raise ModelError("only %d midpoints cross both window edges" % len(crossed))
    return rows


def worst(rows):
    crossed = [r for r in rows if r["crossed"]]
    va = max(crossed, key=lambda r: abs(r["va_err_pct"]))
    vx = max(crossed, key=lambda r: abs(r["vx_err_mv"]))
    return abs(va["va_err_pct"]), va["vx_lines_v"], abs(vx["vx_err_mv"]), vx["vx_lines_v"], len(crossed)


def write_csv(path, rows):
    fields = ["vx_lines_v", "crossed", "n1", "n2", "va_v", "vx_v", "va_true_v", "vx_true_v",
              "va_err_pct", "vx_err_mv", "bus_max_v", "bus_min_v"]
    with open(path, "w", newline="") as fh:
        out = csv.DictWriter(fh, fieldnames=fields)
        out.writeheader()
        for row in rows:
            out.writerow({k: ("%.6g" % row[k] if isinstance(row[k], float) else row[k]) for k in fields})


def main(argv=None):
    """Measures the model's parameters at the corner from the block decks, through $SIGNOFF_HEADER
    and $SIGNOFF_NETLIST in $SIGNOFF_DIR, then runs the model's macro at a triangle clock of 433/4096
    of the sample clock, with the triangle's own VA and its midpoint in 1 mV steps wherever both
    window edges are crossed.  The counts give VA and VX through the nominal window, the model's own
    bus extremes over the samples counted give the truth."""
    header = os.environ.get("SIGNOFF_HEADER")
    netlist = os.environ.get("SIGNOFF_NETLIST")
    workdir = os.environ.get("SIGNOFF_DIR")
    if not header or not netlist or not workdir:
        sys.stderr.write("model_sweep: SIGNOFF_HEADER, SIGNOFF_NETLIST and SIGNOFF_DIR must be set\n")
        return 2
    try:
        start = time.process_time()
        params = measure(header, netlist, workdir)
        binary = build(workdir)
        rows = sweep(binary, params)
        write_csv(os.path.join(workdir, "model_sweep.csv"), rows)
        va_err, va_at, vx_err, vx_at, points = worst(rows)
    except (ModelError, OSError) as exc:
        sys.stderr.write("model_sweep: %s\n" % exc)
        return 1
    print("va_err_pct = %.6g" % va_err)
    print("vx_err_mv = %.6g" % vx_err)
    print("va_err_worst_at_vx_v = %.4f" % va_at)
    print("vx_err_worst_at_vx_v = %.4f" % vx_at)
    print("sweep_points = %d" % points)
    print("sweep_python_cpu_s = %.1f" % (time.process_time() - start))
    return 0


if __name__ == "__main__":
    sys.exit(main())
