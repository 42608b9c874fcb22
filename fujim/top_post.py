"""Post-processing of the top bench's record: counts, truth, the bounds of the errors, the function.

Truth is (max - min)/2 and (max + min)/2 of v(atb) over the counting window.  VA and VX are
estimated from the counts through the window a user has (0.65 V and 0.35 V), so that the ladder's
and the reference's errors are in them.  The VA and VX errors are bounds: the worst over both
runs, over a whole equivalent-time step of sampling phase, and over each comparator's trip level
as it is known (see trip_levels).
"""
import os

import numpy as np

from fujim.estimator import CountError, estimate

N_SAMPLES = 256
T_CLK = 50e-9
M_SELFTEST = 27
M_RAMP = 23
VRP_NOM, VRN_NOM = 0.65, 0.35   # the window a user has
PHASE_GRID_S = 0.01e-9          # phase step of the sweep (0.02 mV on the triangle)
EDGE_V = 1e-7                   # keeps a trip range's ends inside it
LAG_SLACK = 0.2e-9              # uncertainty of a comparator's lag from its block run
TRIP_SLACK = 0.2e-3             # uncertainty of a trip level from its block run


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


def trip_interval(a, count, above):
    """The trip levels that put exactly count of the sample values a beyond them, as (lowest, highest).

    Above: a > thr holds for count samples while s[n - count - 1] <= thr < s[n - count] (s sorted);
    below: a < thr while s[count - 1] < thr <= s[count].  A count of 0 or n leaves the trip
    unbounded on one side, which no figure can rest on."""
    s = np.sort(np.asarray(a, dtype=float))
    n = len(s)
    if not 0 < count < n:
        raise PostError("a count of %d of %d samples does not bound the trip level" % (count, n))
    if above:
        return float(s[n - count - 1]) + EDGE_V, float(s[n - count]) - EDGE_V
    return float(s[count - 1]) + EDGE_V, float(s[count]) - EDGE_V


def trip_levels(t, atb, runs, comparator):
    """Each comparator's trip levels for each run, and whether its block run pinned them.

    A comparator decides on the bus as it was `lag` before its clock edge.  Its block run finds
    its trip level at the triangle's slope by its own decisions (within 0.1 mV); where that level
    lies within TRIP_SLACK of the range that each run's count allows (its lag taken within
    LAG_SLACK), the trip is pinned to it within TRIP_SLACK.  Otherwise each run is bounded over
    every trip level that its own count allows."""
    found = {}
    for name, key, above in (("hi", "n1", True), ("lo", "n2", False)):
        thr, lag = comparator["thr_" + name], comparator["lag_" + name]
        own, pinned = [], True
        for r in runs:
            ranges = [trip_interval(np.interp(r["ts"] - lag - shift, t, atb), r[key], above)
                      for shift in (-LAG_SLACK, 0.0, LAG_SLACK)]
            own.append(ranges[1])
            lo, hi = min(x[0] for x in ranges), max(x[1] for x in ranges)
            pinned = pinned and lo - TRIP_SLACK <= thr <= hi + TRIP_SLACK
        levels = [(thr - TRIP_SLACK, thr + TRIP_SLACK)] * len(runs) if pinned else own
        found[name] = dict(levels=levels, pinned=pinned, own=own)
    return found


def phase_bound(t, atb, ts, step, trips_hi, trips_lo, lag_hi, lag_lo, va_true, vx_true):
    """Worst VA error (%) and VX error (mV) over one equivalent-time step of sampling phase and
    every trip level in trips_hi and trips_lo, through the nominal window.

    Both estimates are monotonic in each count, and each count in its trip level, so the ends
    of each trip range give the extremes at every phase."""
    worst_va = worst_vx = 0.0
    for d in np.arange(0.0, step, PHASE_GRID_S):
        a_hi = np.interp(ts + d - lag_hi, t, atb)
        a_lo = np.interp(ts + d - lag_lo, t, atb)
        for th in trips_hi:
            c1 = int(np.count_nonzero(a_hi > th))
            for tl in trips_lo:
                c2 = int(np.count_nonzero(a_lo < tl))
                try:
                    va, vx = estimate(N_SAMPLES, c1, c2, VRP_NOM, VRN_NOM)
                except CountError as exc:
                    raise PostError("phase %.2f ns: %s" % (d * 1e9, exc)) from None
                worst_va = max(worst_va, abs(100.0 * (va - va_true) / va_true))
                worst_vx = max(worst_vx, abs(1000.0 * (vx - vx_true)))
    return worst_va, worst_vx


def run_figures(raw, t_done, m, vdd):
    """The counts, truth and own estimate of one counting run that ended at t_done, for a
    waveform at m/256 of clk."""
    t = raw["time"]
    for key in ("v(atb)", "v(xafe.clk_cmp)", "v(xafe.xcore.vrp)", "v(xafe.xcore.vrn)"):
        if key not in raw:
            raise PostError("record lacks %s" % key)
    atb, vrp, vrn = raw["v(atb)"], raw["v(xafe.xcore.vrp)"], raw["v(xafe.xcore.vrn)"]
    ts = sample_instants(crossings(t, raw["v(xafe.clk_cmp)"], vdd / 2), t_done)
    n1 = word_at(raw, "n1", t_done + 50e-9, vdd)
    n2 = word_at(raw, "n2", t_done + 50e-9, vdd)
    va_t, vx_t = truth(t, atb, ts[0], ts[-1])
    out = dict(n1=n1, n2=n2, va_true=va_t, vx_true=vx_t, ts=ts, t0=ts[0], t1=ts[-1], step=T_CLK / m,
               vrp=float(np.mean(np.interp(ts, t, vrp))), vrn=float(np.mean(np.interp(ts, t, vrn))))
    try:
        va, vx = estimate(N_SAMPLES, n1, n2, VRP_NOM, VRN_NOM)
    except CountError as exc:
        # a measured failure of the function: the counts are read, but give no VA or VX
        out["no_estimate"] = "counts %d, %d give no estimate: %s" % (n1, n2, exc)
        return out
    out.update(va=va, vx=vx, va_err=100.0 * (va - va_t) / va_t, vx_err=1000.0 * (vx - vx_t))
    return out


def bound_runs(raw, runs, comparator):
    """Adds each run's bound (phase and trip levels swept) and the bound over every trip level
    that its count allows, and returns the trip levels found."""
    t, atb = raw["time"], raw["v(atb)"]
    lags = comparator["lag_hi"], comparator["lag_lo"]
    trips = trip_levels(t, atb, runs, comparator)
    for k, r in enumerate(runs):
        r["trip_hi"], r["trip_lo"] = trips["hi"]["levels"][k], trips["lo"]["levels"][k]
        r["va_err_worst"], r["vx_err_worst"] = phase_bound(
            t, atb, r["ts"], r["step"], r["trip_hi"], r["trip_lo"], *lags, r["va_true"], r["vx_true"])
        r["va_err_allowed"], _ = phase_bound(
            t, atb, r["ts"], r["step"], trips["hi"]["own"][k], trips["lo"]["own"][k], *lags,
            r["va_true"], r["vx_true"])
    return trips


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


def figures(raw, vdd, timeline, comparator):
    """All figures of the top run, as a list of (name, value), and a list of notes.

    comparator holds each comparator's trip level (thr_hi, thr_lo, V) and lag (lag_hi, lag_lo,
    s) at the triangle's slope, from its block run."""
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
    out, notes = [], []
    if checks["estimates"]:         # VA and VX errors exist only where both runs give estimates
        trips = bound_runs(raw, [r1, r2], comparator)
        out += [("va_err_pct", max(r1["va_err_worst"], r2["va_err_worst"])),
                ("vx_err_mv", max(r1["vx_err_worst"], r2["vx_err_worst"])),
                ("va_err_allowed_pct", max(r1["va_err_allowed"], r2["va_err_allowed"]))]
        for name in ("hi", "lo"):
            out += [("trip_%s_pinned" % name, 1 if trips[name]["pinned"] else 0),
                    ("thr_%s_block_v" % name, comparator["thr_" + name])]
            if not trips[name]["pinned"]:
                notes.append("the %s comparator's block-run trip lies outside what the runs' counts "
                             "allow: each run is bounded over every trip level its count allows" % name)
    out += [("function_ok", 1 if ok else 0), ("mid_spread_mv", 1000.0 * spread),
            ("tri_va_v", r1["va_true"]), ("tri_vx_v", r1["vx_true"]),
            ("vrp_v", r1["vrp"]), ("vrn_v", r1["vrn"])]
    if step is not None:
        out.append(("step_mv", 1000.0 * step))
    for tag, r in (("self", r1), ("ramp", r2)):
        out += [("n1_%s" % tag, r["n1"]), ("n2_%s" % tag, r["n2"]),
                ("va_true_%s_v" % tag, r["va_true"]), ("vx_true_%s_v" % tag, r["vx_true"])]
        if "no_estimate" in r:
            out.append(("no_estimate_%s" % tag, 1))
            notes.append("%s run: %s" % (tag, r["no_estimate"]))
            continue
        out += [("va_%s_v" % tag, r["va"]), ("vx_%s_v" % tag, r["vx"]),
                ("va_err_%s_pct" % tag, r["va_err"]), ("vx_err_%s_mv" % tag, r["vx_err"])]
        if "va_err_worst" in r:
            out += [("va_err_%s_phase_pct" % tag, r["va_err_worst"]),
                    ("vx_err_%s_phase_mv" % tag, r["vx_err_worst"])]
            for name, tap in (("hi", r["vrp"]), ("lo", r["vrn"])):
                lo, hi = r["trip_%s" % name]
                out += [("trip_%s_%s_v" % (name, tag), 0.5 * (lo + hi)),
                        ("trip_%s_%s_span_mv" % (name, tag), 1000.0 * (hi - lo)),
                        ("off_%s_%s_mv" % (name, tag), 1000.0 * (0.5 * (lo + hi) - tap))]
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
