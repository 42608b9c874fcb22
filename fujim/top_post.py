"""Post-processing of the top bench: counts, truth, phase-swept errors and the function check.

Reads top.raw from $SIGNOFF_DIR and prints "name = value" figures (va_err_pct, vx_err_mv,
function_ok, mid_spread_mv and the per-run details).  Truth is (max - min)/2 and (max + min)/2
of v(atb) over the counting window.  The VA and VX errors are the worst over both runs and over
a whole equivalent-time phase step, through each comparator's effective trip level: the tap
plus the smallest offset that reproduces the sequencer's own count from the recorded bus.
"""
import math
import os
import sys

import numpy as np

from fujim.estimator import CountError, estimate
from fujim.rawfile import RawError, read_raw

N_SAMPLES = 256
T_CLK = 50e-9
M_SELFTEST = 27
M_RAMP = 23


class PostError(RuntimeError):
    """The record does not hold what the figures need."""


def crossings(t, v, level, rising=True):
    """Times where v crosses level (linear interpolation), rising or falling."""
    above = v > level
    idx = np.nonzero((~above[:-1] & above[1:]) if rising else (above[:-1] & ~above[1:]))[0]
    v0, v1 = v[idx], v[idx + 1]
    frac = (level - v0) / (v1 - v0)
    return t[idx] + frac * (t[idx + 1] - t[idx])


def word_at(raw, prefix, time, vdd, bits=9):
    """The integer on nodes prefix_8 .. prefix_0 at one time."""
    value = 0
    for b in range(bits - 1, -1, -1):
        key = "v(%s_%d)" % (prefix, b)
        if key not in raw:
            raise PostError("record lacks %s" % key)
        value = 2 * value + int(np.interp(time, raw["time"], raw[key]) > vdd / 2)
    return value


def level_at(raw, key, time, vdd):
    if key not in raw:
        raise PostError("record lacks %s" % key)
    return bool(np.interp(time, raw["time"], raw[key]) > vdd / 2)


def sample_instants(t_clk_rise, t_done, n=N_SAMPLES):
    """The n sampling edges whose decisions the sequencer counted before done rose."""
    before = t_clk_rise[t_clk_rise < t_done]
    if len(before) < n:
        raise PostError("only %d clock edges before done" % len(before))
    return before[-n:]


def truth(t, v, t0, t1):
    sel = (t >= t0) & (t <= t1)
    if np.count_nonzero(sel) < 10:
        raise PostError("too few points in the counting window")
    hi, lo = float(v[sel].max()), float(v[sel].min())
    return (hi - lo) / 2.0, (hi + lo) / 2.0


def wave_counts(t, atb, ts, vrp, vrn, off_hi=0.0, off_lo=0.0):
    """N1 and N2 from the recorded bus at the instants ts, through the trip levels."""
    a = np.interp(ts, t, atb)
    up = np.interp(ts, t, vrp) + off_hi
    dn = np.interp(ts, t, vrn) + off_lo
    return int(np.count_nonzero(a > up)), int(np.count_nonzero(a < dn))


def effective_offset(a, tap, count, above, span=0.02, step=5e-5):
    """Smallest |offset| of a trip level tap + offset that gives count samples beyond it."""
    offs = np.arange(-span, span + step / 2, step)
    order = np.argsort(np.abs(offs), kind="stable")
    best, best_miss = 0.0, None
    for o in offs[order]:
        c = np.count_nonzero(a > tap + o) if above else np.count_nonzero(a < tap + o)
        miss = abs(int(c) - count)
        if miss == 0:
            return float(o), 0
        if best_miss is None or miss < best_miss:
            best, best_miss = float(o), miss
    return best, best_miss


def run_figures(raw, t_done, m, vdd):
    """Figures of one counting run that ended at t_done, for a waveform at m/256 of clk."""
    t = raw["time"]
    for key in ("v(atb)", "v(xafe.clk_cmp)", "v(xafe.xcore.vrp)", "v(xafe.xcore.vrn)"):
        if key not in raw:
            raise PostError("record lacks %s" % key)
    atb, vrp, vrn = raw["v(atb)"], raw["v(xafe.xcore.vrp)"], raw["v(xafe.xcore.vrn)"]
    ts = sample_instants(crossings(t, raw["v(xafe.clk_cmp)"], vdd / 2), t_done)
    n1 = word_at(raw, "n1", t_done + 50e-9, vdd)
    n2 = word_at(raw, "n2", t_done + 50e-9, vdd)
    va_t, vx_t = truth(t, atb, ts[0], ts[-1])
    tap_p = float(np.mean(np.interp(ts, t, vrp)))
    tap_n = float(np.mean(np.interp(ts, t, vrn)))
    out = dict(n1=n1, n2=n2, va_true=va_t, vx_true=vx_t, vrp=tap_p, vrn=tap_n)
    out.update(t0=ts[0], t1=ts[-1])
    try:
        va, vx = estimate(N_SAMPLES, n1, n2, tap_p, tap_n)
    except CountError as exc:
        # a measured failure of the function: the counts are read, but give no VA or VX
        out["no_estimate"] = "counts %d, %d give no estimate: %s" % (n1, n2, exc)
        return out
    out.update(va=va, vx=vx, va_err=100.0 * (va - va_t) / va_t, vx_err=1000.0 * (vx - vx_t))
    a = np.interp(ts, t, atb)
    off_hi, miss_hi = effective_offset(a, np.interp(ts, t, vrp), n1, above=True)
    off_lo, miss_lo = effective_offset(a, np.interp(ts, t, vrn), n2, above=False)
    out.update(off_hi=off_hi, off_lo=off_lo, miss=miss_hi + miss_lo)
    step = N_SAMPLES * T_CLK / m / N_SAMPLES          # equivalent-time step of this waveform
    worst_va, worst_vx = abs(out["va_err"]), abs(out["vx_err"])
    for d in np.linspace(0.0, step, 41)[:-1]:
        c1, c2 = wave_counts(t, atb, ts + d, vrp, vrn, off_hi, off_lo)
        try:
            va_d, vx_d = estimate(N_SAMPLES, c1, c2, tap_p, tap_n)
        except CountError as exc:
            raise PostError("phase %.2f ns: %s" % (d * 1e9, exc)) from None
        worst_va = max(worst_va, abs(100.0 * (va_d - va_t) / va_t))
        worst_vx = max(worst_vx, abs(1000.0 * (vx_d - vx_t)))
    out.update(va_err_worst=worst_va, vx_err_worst=worst_vx)
    return out


def midpoint_spread(t, v, t0, t1, period):
    """Spread (max - min) of the midpoints (max + min)/2 of each whole period in [t0, t1]."""
    n = int((t1 - t0) // period)
    if n < 2:
        raise PostError("fewer than two whole periods in the counting window")
    mids = []
    for k in range(n):
        sel = (t >= t0 + k * period) & (t < t0 + (k + 1) * period)
        if np.count_nonzero(sel) < 10:
            raise PostError("too few points in period %d of the counting window" % k)
        mids.append(0.5 * (v[sel].max() + v[sel].min()))
    return float(max(mids) - min(mids))


def corner_step(t, v, t0, t1, period):
    """Mean outward step of a triangle's extremes beyond its straight lines, in volts.

    Each half period's line is fitted over the middle 60 % around its midpoint crossing; a
    corner's step is the waveform's extreme minus the two lines' intersection (troughs: the
    intersection minus the minimum).  Positive: outward step; negative: rounding."""
    sel = (t >= t0) & (t <= t1)
    ts, vs = t[sel], v[sel]
    mid = 0.5 * (vs.max() + vs.min())
    marks = sorted([(x, 1) for x in crossings(ts, vs, mid, True)] +
                   [(x, -1) for x in crossings(ts, vs, mid, False)])
    half = 0.3 * period / 2
    lines = []
    for x, sign in marks:
        w = (ts > x - half) & (ts < x + half)
        if np.count_nonzero(w) < 5 or x - half < ts[0] or x + half > ts[-1]:
            lines.append(None)
            continue
        k, c = np.polyfit(ts[w], vs[w], 1)
        lines.append((x, sign, k, c))
    steps = []
    for a, b in zip(lines, lines[1:]):
        if a is None or b is None or a[1] == b[1]:
            continue
        tc = (b[3] - a[3]) / (a[2] - b[2])
        w = (ts > a[0]) & (ts < b[0])
        vline = a[2] * tc + a[3]
        if a[1] > 0:        # rising then falling: a peak
            steps.append(vs[w].max() - vline)
        else:
            steps.append(vline - vs[w].min())
    if len(steps) < 4:
        raise PostError("too few corners to measure the corner step")
    return float(np.mean(steps))


def nogo_check(raw, t_narrow, t_step, nsteps, n1, n2, lim, vdd):
    """go at the middle of each narrowing step must equal the limits' verdict, and must fall."""
    fell, ok = False, True
    was_go = level_at(raw, "v(go)", t_narrow - 0.1e-6, vdd)
    for k in range(nsteps):
        tm = t_narrow + (k + 0.5) * t_step
        n1_max = word_at(raw, "n1_max", tm, vdd)
        want = lim["n1_min"] <= n1 <= n1_max and lim["n2_min"] <= n2 <= lim["n2_max"] and n1 > 0 and n2 > 0
        got = level_at(raw, "v(go)", tm, vdd)
        ok = ok and (got == want)
        fell = fell or (was_go and not got)
    return ok and fell


def figures(raw, vdd, timeline):
    """All figures of the top run, as a list of (name, value), and a list of notes."""
    t = raw["time"]
    if "v(done)" not in raw:
        raise PostError("record lacks v(done)")
    dones = crossings(t, raw["v(done)"], vdd / 2, True)
    if len(dones) < 2:
        raise PostError("%d of 2 runs reached done" % len(dones))
    r1 = run_figures(raw, dones[0], M_SELFTEST, vdd)
    r2 = run_figures(raw, dones[1], M_RAMP, vdd)
    period = N_SAMPLES * T_CLK / M_SELFTEST
    spread = midpoint_spread(t, raw["v(atb)"], r1["t0"], r1["t1"], period)
    try:
        step = corner_step(t, raw["v(atb)"], r1["t0"], r1["t1"], period)
    except PostError:
        step = None                 # informative only: a triangle with too few corners has none
    checks = {
        "go_selftest": level_at(raw, "v(go)", dones[0] + 50e-9, vdd),
        "go_ramp": level_at(raw, "v(go)", dones[1] + 50e-9, vdd),
        "sel_selftest": not level_at(raw, "v(sel_a)", 0.5 * (r1["t0"] + r1["t1"]), vdd),
        "sel_ramp": level_at(raw, "v(sel_a)", 0.5 * (r2["t0"] + r2["t1"]), vdd),
        "no_err": not any(level_at(raw, "v(err)", x + 50e-9, vdd) for x in dones),
        "fast_settle": level_at(raw, "v(fast_a)", timeline["t_start1"] + 0.1e-6, vdd)
        and not level_at(raw, "v(fast_a)", r1["t0"], vdd),
        "busy_settle": level_at(raw, "v(busy)", timeline["t_start1"] + 0.1e-6, vdd),
        "nogo": nogo_check(raw, timeline["t_narrow"], timeline["t_step"], timeline["nsteps"],
                           r2["n1"], r2["n2"], timeline["limits_ramp"], vdd),
    }
    checks["estimates"] = "no_estimate" not in r1 and "no_estimate" not in r2
    ok = all(checks.values())
    out = []
    if checks["estimates"]:         # VA and VX errors exist only where both runs give estimates
        out += [("va_err_pct", max(r1["va_err_worst"], r2["va_err_worst"])),
                ("vx_err_mv", max(r1["vx_err_worst"], r2["vx_err_worst"]))]
    out += [("function_ok", 1 if ok else 0), ("mid_spread_mv", 1000.0 * spread),
            ("tri_va_v", r1["va_true"]), ("tri_vx_v", r1["vx_true"])]
    if step is not None:
        out.append(("step_mv", 1000.0 * step))
    notes = []
    for tag, r in (("self", r1), ("ramp", r2)):
        out += [("n1_%s" % tag, r["n1"]), ("n2_%s" % tag, r["n2"]),
                ("va_true_%s_v" % tag, r["va_true"]), ("vx_true_%s_v" % tag, r["vx_true"])]
        if "no_estimate" in r:
            out.append(("no_estimate_%s" % tag, 1))
            notes.append("%s run: %s" % (tag, r["no_estimate"]))
            continue
        out += [("va_%s_v" % tag, r["va"]), ("vx_%s_v" % tag, r["vx"]),
                ("va_err_%s_pct" % tag, r["va_err"]), ("vx_err_%s_mv" % tag, r["vx_err"]),
                ("va_err_%s_phase_pct" % tag, r["va_err_worst"]),
                ("vx_err_%s_phase_mv" % tag, r["vx_err_worst"]),
                ("off_hi_%s_mv" % tag, 1000.0 * r["off_hi"]), ("off_lo_%s_mv" % tag, 1000.0 * r["off_lo"]),
                ("count_miss_%s" % tag, r["miss"])]
    out += [("chk_%s" % k, 1 if v else 0) for k, v in checks.items()]
    return out, notes


def load_timeline():
    """The stimulus times and limits, from the generator of the top bench's stimulus."""
    import importlib.util
    root = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
    spec = importlib.util.spec_from_file_location("gen_top_stim", os.path.join(root, "benches", "gen_top_stim.py"))
    g = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(g)
    return dict(t_start1=g.T_START1 * 1e-6, t_narrow=g.T_NARROW * 1e-6, t_step=g.STEP_US * 1e-6,
                nsteps=len(g.NARROW_N1_MAX), limits_ramp=g.LIMITS_RAMP)


def main(argv=None):
    run_dir = os.environ.get("SIGNOFF_DIR")
    vdd = os.environ.get("SIGNOFF_VDD")
    if not run_dir or not vdd:
        sys.stderr.write("top_post: SIGNOFF_DIR and SIGNOFF_VDD must be set\n")
        return 2
    try:
        raw = read_raw(os.path.join(run_dir, "top.raw"))
        rows, notes = figures(raw, float(vdd), load_timeline())
    except (OSError, RawError, PostError) as exc:
        sys.stderr.write("top_post: %s\n" % exc)
        print("function_ok = 0")
        return 1
    for note in notes:
        sys.stderr.write("top_post: %s\n" % note)
    for name, value in rows:
        if isinstance(value, float):
            print("%s = %.6g" % (name, value))
        else:
            print("%s = %d" % (name, value))
    return 0


if __name__ == "__main__":
    sys.exit(main())
