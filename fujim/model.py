"""The FUJIM model (model/): its parameters from block decks, and its runs."""
import json
import math
import os
import re
import shutil
import subprocess
import time

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
LEAF_CELLS = ("fujim_bias", "fujim_tgate", "fujim_core")
DECKS = (("model_tri", "benches/model_tri.sp"), ("cmp_thr", "benches/cmp_thr.sp"),
         ("model_ramp", "benches/model_ramp.sp"))
DECK_MINUTES = 40
PARALLEL = 1
MODEL_SOURCES = ("model/fujim_model_pkg.sv", "model/fujim_model_tri.sv", "model/fujim_model_ramp.sv",
                 "model/fujim_model_mux.sv", "model/fujim_model_buf.sv", "model/fujim_model_ladder.sv",
                 "model/fujim_model_cmp.sv", "model/fujim_model_afe.sv", "model/fujim_model.sv",
                 "rtl/fujim_seq.sv")
# The model's parameters, its plusargs, in volts and nanoseconds:
#
# | parameter | meaning | deck |
# |---|---|---|
# | tri_slope_sum | sum of the triangle's two slopes, 2 Io / C (V/ns) | model_tri |
# | tri_delay_rise, tri_delay_fall | tclk edge to the triangle's reversal | model_tri |
# | tri_mid | midpoint of the triangle's lines: vcm plus the servo's residue | model_tri |
# | tri_jump_peak, tri_jump_trough, tri_jump_tau | outward jump at each reversal, and its decay | model_tri |
# | mux_tau | the multiplexer's lag behind the triangle | model_tri |
# | buf_offset, buf_tau | the buffer's offset and closed-loop lag to the bus | model_tri |
# | clk_delay | clk at the macro's pin to the core's clock pin | model_tri |
# | ramp_tau, ramp_offset | the ramp's lag through its 1 kohm source, and its own offset | model_ramp |
# | buf_slew_rise, buf_slew_fall | the bus's slew rates (V/ns) | model_ramp |
# | vrp_tap, vrn_tap | the ladder's taps | cmp_thr |
# | cmp_hi_offset, cmp_lo_offset | trip level less tap | cmp_thr |
# | cmp_hi_lag, cmp_lo_lag | age of the bus that each comparator decides on | cmp_thr |
# | cmp_hi_tdec, cmp_lo_tdec | decision delay | cmp_thr |
PARAMETERS = ("tri_slope_sum", "tri_delay_rise", "tri_delay_fall", "tri_mid", "tri_jump_peak",
              "tri_jump_trough", "tri_jump_tau", "mux_tau", "buf_offset", "buf_tau", "clk_delay",
              "ramp_tau", "ramp_offset", "buf_slew_rise", "buf_slew_fall", "vrp_tap", "vrn_tap",
              "cmp_hi_offset", "cmp_lo_offset", "cmp_hi_lag", "cmp_lo_lag", "cmp_hi_tdec",
              "cmp_lo_tdec")
# The switching glitch at each reversal of the triangle lasted about 6 ns at the OTA's output at
# tt; the model's corner jump dies away with this time constant, so that it has about its area.
JUMP_TAU_NS = 4.0
TRI_PERIODS = 3
RAMP_PERIODS = 2
ERROR = re.compile(r"^\s*((Error|ERROR|Fatal|FATAL)\b(?!\s*=)|error:)|simulation\(s\) aborted|"
                   r"interrupted due to error|Timestep too small|no such command|"
                   r"is not a valid .* line, ignored|^Undefined parameter|Unable to open input file|"
                   r"^Too (few|many) parameters for subcircuit|failed!|no such vector|"
                   r"^Warning from checkvalid|IC on non-existent node", re.M)


# When ngspice backs off a rejected step, d_cosim's Icarus shim can't take Icarus back and prints
# "Error: time reversal (icarus->spice) in Icarus Shim VPI!" (1.2 and 1.9 ps seen).  We accept up
# to 10 ps ahead, a 5,000th of the clock, as the sequencer registers hi and lo 15 ns or more from
# their changes.
REVERSAL = re.compile(r"^Error: time reversal \(([^()\s]+)->([^()\s]+)\) in Icarus Shim VPI!\s*$", re.M)
REVERSAL_MAX_S = 10e-12


class ModelError(RuntimeError):
    """A deck, a parameter or a model run failed."""


# ---- closed-form waveforms, as in model/fujim_model_pkg.sv

class Form:
    """v(t) = a + s (t - t0) + sum c exp(-(t - t0) / tau), times in ns."""

    def __init__(self, t0, a, s, terms=()):
        self.t0, self.a, self.s = float(t0), float(a), float(s)
        self.terms = [(float(c), float(tau)) for c, tau in terms if c != 0.0]

    def value(self, t):
        u = np.asarray(t, dtype=float) - self.t0
        v = self.a + self.s * u
        for c, tau in self.terms:
            v = v + c * np.exp(-u / tau)
        return v

    def rebase(self, t):
        u = t - self.t0
        return Form(t, self.a + self.s * u, self.s,
                    [(c * math.exp(-u / tau), tau) for c, tau in self.terms])

    def lag(self, offset, tau, y0, t):
        """The output of dy/dt = (x + offset - y) / tau from time t, where y = y0."""
        x = self.rebase(t)
        a = x.a + offset - x.s * tau
        terms, rest = [], y0 - a
        for c, tk in x.terms:
            if abs(tk - tau) < 1e-4 * tau:
                tk = tau * 1.0001
            terms.append((c * tk / (tk - tau), tk))
            rest -= c * tk / (tk - tau)
        terms.append((rest, tau))
        return Form(t, a, x.s, terms)


def cascade(pieces, stages, y0=None):
    """Pieces [(t_start, Form)] of a source through first-order stages [(tau, offset)]."""
    for tau, offset in stages:
        out, y = [], (pieces[0][1].value(pieces[0][0]) + offset if y0 is None else y0)
        for t_start, form in pieces:
            if out:
                y = out[-1][1].value(t_start)
            out.append((t_start, form.lag(offset, tau, y, t_start)))
        pieces = out
    return pieces


def evaluate(pieces, t):
    t = np.asarray(t, dtype=float)
    starts = np.array([p[0] for p in pieces])
    index = np.clip(np.searchsorted(starts, t, side="right") - 1, 0, len(pieces) - 1)
    v = np.empty_like(t)
    for i in np.unique(index):
        sel = index == i
        v[sel] = pieces[i][1].value(t[sel])
    return v


def crossing(t, v, level, rising, after):
    """First time after `after` at which v crosses level, rising or falling (linear interpolation)."""
    above = v > level
    idx = np.nonzero((~above[:-1] & above[1:]) if rising else (above[:-1] & ~above[1:]))[0]
    idx = idx[t[idx] >= after]
    if not len(idx):
        raise ModelError("no %s crossing of %.3f V after %.1f ns" % ("rising" if rising else "falling", level, after))
    i = idx[0]
    return t[i] + (level - v[i]) / (v[i + 1] - v[i]) * (t[i + 1] - t[i])


def intersect(t1, v1, s1, t2, v2, s2):
    """Intersection (time, level) of the lines through (t1, v1) with slope s1 and (t2, v2), s2."""
    if s1 == s2:
        raise ModelError("parallel lines have no corner")
    tx = (v2 - v1 + s1 * t1 - s2 * t2) / (s1 - s2)
    return tx, v1 + s1 * (tx - t1)


# ---- decks

def prepare_deck(text, header, netlist, root=ROOT):
    """A block deck as a command bench runs it: the header and the netlist after the title line,
    the deck's own files by absolute path, and the leaf cells' own files left out."""
    lines = text.split("\n")
    if not lines or not lines[0].strip() or lines[0].lstrip().startswith("."):
        raise ModelError("a deck begins with its title line")
    out = [lines[0], ".include %s" % header, ".include %s" % netlist]
    for line in lines[1:]:
        m = re.match(r"(?i)(\s*\.include\s+)(['\"]?)((?:ip|benches)/[^'\"\s]+)\2\s*$", line)
        if m:
            if os.path.splitext(os.path.basename(m.group(3)))[0] in LEAF_CELLS:
                continue
            line = "%s%s" % (m.group(1), os.path.join(root, m.group(3)))
        m = re.match(r"(?i)(\s*source\s+)(benches/\S+)\s*$", line)
        if m:
            line = "%s%s" % (m.group(1), os.path.join(root, m.group(2)))
        out.append(line.replace("$ROOT", root))
    return "\n".join(out)


def parse_values(log):
    """{name: value} of the "name = number" lines of a log; a name printed twice keeps its last."""
    values = {}
    for m in re.finditer(r"(?m)^\s*([A-Za-z_]\w*)\s*=\s*(\S+)", log):
        try:
            values[m.group(1).lower()] = float(m.group(2))
        except ValueError:
            values[m.group(1).lower()] = math.nan
    return values


def cosim_reversals(name, log):
    """Number of the Icarus shim's time reversals and the largest (s); a larger one, or one that
    can't be read, fails."""
    count, largest = 0, 0.0
    for m in REVERSAL.finditer(log):
        try:
            ahead = float(m.group(1)) - float(m.group(2))
        except ValueError:
            raise ModelError("%s: unreadable %r" % (name, m.group(0))) from None
        if not 0.0 < ahead <= REVERSAL_MAX_S:
            raise ModelError("%s: Icarus ran %.3g ps ahead of ngspice: %s" % (name, ahead * 1e12, m.group(0)))
        count += 1
        largest = max(largest, ahead)
    return count, largest


def check_log(name, log, returncode):
    """Fails on any error in an ngspice log but the shim's time reversals within REVERSAL_MAX_S;
    returns those reversals as cosim_reversals gives them."""
    reversals = cosim_reversals(name, log)
    errors = [m.group(0).strip() for m in ERROR.finditer(REVERSAL.sub("", log))]
    if errors:
        raise ModelError("%s: ngspice: %s" % (name, "; ".join(errors[:3])))
    if returncode != 0:
        raise ModelError("%s: ngspice exited with %d" % (name, returncode))
    return reversals


def spice_environment(workdir):
    """ngspice's start-up file: sign-off's own where a bench runs under sign-off, else ours."""
    env = dict(os.environ)
    if not env.get("SPICE_USERINIT_DIR"):
        folder = os.path.join(workdir, "spice")
        os.makedirs(folder, exist_ok=True)
        with open(os.path.join(folder, ".spiceinit"), "w") as fh:
            fh.write("set num_threads=1\nset ng_nomodcheck\nset ngbehavior=hsa\n")
        env["SPICE_USERINIT_DIR"] = folder
    env["OMP_NUM_THREADS"] = "1"
    return env


def run_decks(header, netlist, workdir, decks=DECKS, root=ROOT, parallel=PARALLEL):
    """Runs each deck, at most `parallel` at once; returns ({name: values}, {name: CPU seconds})."""
    for path in (header, netlist):
        if not os.path.isfile(path):
            raise ModelError("no file %s" % path)
    env = spice_environment(workdir)
    waiting, running, figures, cpu = list(decks), {}, {}, {}
    try:
        while waiting or running:
            while waiting and len(running) < parallel:
                name, deck = waiting.pop(0)
                try:
                    with open(os.path.join(root, deck)) as fh:
                        text = prepare_deck(fh.read(), os.path.abspath(header), os.path.abspath(netlist), root)
                except OSError as exc:
                    raise ModelError("cannot read %s: %s" % (deck, exc.strerror)) from None
                deck_path = os.path.join(workdir, name + ".sp")
                with open(deck_path, "w") as fh:
                    fh.write(text + "\n")
                with open(os.path.join(workdir, name + ".log"), "w") as log:
                    proc = subprocess.Popen(["ngspice", "-b", deck_path], cwd=workdir, env=env,
                                            stdout=log, stderr=subprocess.STDOUT)
                running[name] = (proc, time.monotonic())
            time.sleep(0.2)
            for name, (proc, started) in list(running.items()):
                pid, status, usage = os.wait4(proc.pid, os.WNOHANG)
                if pid == 0:
                    if time.monotonic() - started > 60 * DECK_MINUTES:
                        raise ModelError("%s: no result within %d minutes" % (name, DECK_MINUTES))
                    continue
                proc.returncode = os.waitstatus_to_exitcode(status)
                del running[name]
                cpu[name] = usage.ru_utime + usage.ru_stime
                with open(os.path.join(workdir, name + ".log"), errors="replace") as fh:
                    text = fh.read()
                check_log(name, text, proc.returncode)
                figures[name] = parse_values(text)
    finally:
        for proc, _ in running.values():
            proc.kill()
            proc.wait()
    return figures, cpu


# ---- parameters from the decks' figures

def need(values, name, deck):
    if name not in values:
        raise ModelError("%s printed no %s" % (deck, name))
    v = values[name]
    if not math.isfinite(v):
        raise ModelError("%s printed %s that is not a number" % (deck, name))
    return v


def segment_lines(values, node, deck, periods, lo, hi, last_rise_full=True):
    """Each rising and falling segment's line (time of the lo crossing, slope) at one node, ns.
    Without last_rise_full, the last rising segment has only its lo crossing, and the slope of
    the one before."""
    rising, falling = [], []
    for p in range(periods + 1):
        r_lo = need(values, "%s_r35_%d" % (node, p), deck) * 1e9
        if p == periods and not last_rise_full:
            rising.append((r_lo, rising[-1][1]))
            break
        r_hi = need(values, "%s_r65_%d" % (node, p), deck) * 1e9
        if r_hi <= r_lo:
            raise ModelError("%s: %s rises through 0.65 V before 0.35 V in period %d" % (deck, node, p))
        rising.append((r_lo, (hi - lo) / (r_hi - r_lo)))
        if p < periods:
            f_hi = need(values, "%s_f65_%d" % (node, p), deck) * 1e9
            f_lo = need(values, "%s_f35_%d" % (node, p), deck) * 1e9
            if not r_hi < f_hi < f_lo:
                raise ModelError("%s: %s's crossings in period %d are out of order" % (deck, node, p))
            falling.append((f_lo, -(hi - lo) / (f_lo - f_hi)))
    return rising, falling


def corners(rising, falling, lo):
    """Apexes and troughs (time, level) of the lines: apex p between rising p and falling p,
    trough p between falling p and rising p + 1."""
    apexes = [intersect(r[0], lo, r[1], f[0], lo, f[1]) for r, f in zip(rising, falling)]
    troughs = [intersect(f[0], lo, f[1], r[0], lo, r[1]) for f, r in zip(falling, rising[1:])]
    return apexes, troughs


def lag_and_offset(values, deck, node_in, node_out, periods, lo, hi):
    """Delay and offset of node_out behind node_in, from the same crossings of both.

    A lag tau and offset o move a rising line later by tau - o/s_rise and a falling one by
    tau + o/|s_fall|."""
    rin, fin = segment_lines(values, node_in, deck, periods, lo, hi)
    rout, fout = segment_lines(values, node_out, deck, periods, lo, hi)
    d_rise = np.mean([b[0] - a[0] for a, b in zip(rin, rout)])
    d_fall = np.mean([b[0] - a[0] for a, b in zip(fin, fout)])
    s_rise = np.mean([a[1] for a in rin])
    s_fall = -np.mean([a[1] for a in fin])
    offset = (d_fall - d_rise) / (1.0 / s_rise + 1.0 / s_fall)
    return d_rise + offset / s_rise, offset


def triangle_response(p, period, apex_time, trough_time, periods=4, t_step=0.02):
    """The model's bus behind a steady triangle of the given period, as the SystemVerilog model
    makes it, with the source reversing at trough_time + k T and apex_time + k T (ns).
    Returns (t, bus) over `periods` periods."""
    up = (apex_time - trough_time) % period
    down = period - up
    swing = p["tri_slope_sum"] * up * down / period
    s_up, s_down = p["tri_slope_sum"] * down / period, -p["tri_slope_sum"] * up / period
    pieces, terms = [], []
    t = trough_time
    for k in range(periods):
        for rising in (True, False):
            start = t if rising else t + up
            form = Form(start, p["tri_mid"] + (-0.5 if rising else 0.5) * swing, s_up if rising else s_down)
            if pieces:
                old = pieces[-1][1].rebase(start)
                form.terms = [(c, tau) for c, tau in old.terms]
            jump = -p["tri_jump_trough"] if rising else p["tri_jump_peak"]
            form.terms.append((jump, p["tri_jump_tau"]))
            pieces.append((start, form))
        t += period
    out = cascade(pieces, [(p["mux_tau"], 0.0), (p["buf_tau"], p["buf_offset"])])
    times = np.arange(trough_time, trough_time + periods * period, t_step)
    return times, evaluate(out, times)


def bus_steps(times, bus, lo, hi, period):
    """Mean outward step of the bus's extremes beyond its lines, apexes and troughs apart, from
    the last two periods: (apex step, trough step)."""
    start = times[0] + (len(times) * (times[1] - times[0]) / period - 2.2) * period
    r_lo = crossing(times, bus, lo, True, start)
    r_hi = crossing(times, bus, hi, True, r_lo)
    f_hi = crossing(times, bus, hi, False, r_hi)
    f_lo = crossing(times, bus, lo, False, f_hi)
    r2_lo = crossing(times, bus, lo, True, f_lo)
    r2_hi = crossing(times, bus, hi, True, r2_lo)
    s_r, s_f, s_r2 = (hi - lo) / (r_hi - r_lo), -(hi - lo) / (f_lo - f_hi), (hi - lo) / (r2_hi - r2_lo)
    _, apex = intersect(r_lo, lo, s_r, f_lo, lo, s_f)
    _, trough = intersect(f_lo, lo, s_f, r2_lo, lo, s_r2)
    top = bus[(times > r_hi) & (times < f_hi)].max()
    bottom = bus[(times > f_lo) & (times < r2_lo)].min()
    return top - apex, trough - bottom


def solve_monotonic(function, target, lo, hi, iterations=40):
    """x in [lo, hi] where an increasing function reaches target."""
    f_lo, f_hi = function(lo) - target, function(hi) - target
    if f_lo > 0 or f_hi < 0:
        raise ModelError("no corner jump in [%g, %g] V gives the measured step" % (lo, hi))
    for _ in range(iterations):
        mid = 0.5 * (lo + hi)
        if function(mid) < target:
            lo = mid
        else:
            hi = mid
    return 0.5 * (lo + hi)


def triangle_parameters(values, deck="model_tri"):
    """The triangle, multiplexer, buffer and clock parameters from model_tri's figures."""
    lo, hi = need(values, "level_lo_v", deck), need(values, "level_hi_v", deck)
    if not 0.0 < lo < hi < 1.0:
        raise ModelError("%s: levels %g and %g V are not a window" % (deck, lo, hi))
    n = TRI_PERIODS
    rising, falling = segment_lines(values, "atb", deck, n, lo, hi)
    apexes, troughs = corners(rising, falling, lo)
    rise_edges = [need(values, "tclk_rise_%d" % p, deck) * 1e9 for p in range(n + 1)]
    fall_edges = [need(values, "tclk_fall_%d" % p, deck) * 1e9 for p in range(n)]
    period = float(np.mean(np.diff(rise_edges)))
    if not 100.0 < period < 2000.0:
        raise ModelError("%s: tclk period of %.1f ns" % (deck, period))
    mux_tau, mux_offset = lag_and_offset(values, deck, "tri", "buf_in", n, lo, hi)
    buf_tau, buf_offset = lag_and_offset(values, deck, "buf_in", "atb", n, lo, hi)
    if not (0.0 < mux_tau < 20.0 and 0.0 < buf_tau < 50.0):
        raise ModelError("%s: lags of %.3f and %.3f ns are not a follower's" % (deck, mux_tau, buf_tau))
    offset = mux_offset + buf_offset
    lag_total = mux_tau + buf_tau
    slope_sum = float(np.mean([r[1] for r in rising]) - np.mean([f[1] for f in falling]))
    p = {
        "tri_slope_sum": slope_sum,
        "tri_delay_rise": float(np.mean([t - e for (t, _), e in zip(troughs, rise_edges[1:])])) - lag_total,
        "tri_delay_fall": float(np.mean([t - e for (t, _), e in zip(apexes, fall_edges)])) - lag_total,
        "tri_mid": float(np.mean([v for _, v in apexes] + [v for _, v in troughs])) - offset,
        "tri_jump_tau": JUMP_TAU_NS,
        "mux_tau": mux_tau,
        "buf_offset": offset,
        "buf_tau": buf_tau,
        "clk_delay": need(values, "clk_delay_ns", deck),
    }
    if not (0.0 < p["tri_delay_rise"] < 100.0 and 0.0 < p["tri_delay_fall"] < 100.0):
        raise ModelError("%s: reversal delays %.2f and %.2f ns" % (deck, p["tri_delay_rise"], p["tri_delay_fall"]))

    # corner jumps: the model's own bus must step beyond its lines as the measured bus does
    step_apex = float(np.mean([need(values, "atb_max_%d" % k, deck) - v for k, (_, v) in enumerate(apexes)]))
    step_trough = float(np.mean([v - need(values, "atb_min_%d" % k, deck) for k, (_, v) in enumerate(troughs)]))
    trial = dict(p, tri_jump_peak=0.0, tri_jump_trough=0.0)
    trough_at = p["tri_delay_rise"]
    apex_at = (fall_edges[0] - rise_edges[0]) + p["tri_delay_fall"]

    def apex_step(jump):
        response = triangle_response(dict(trial, tri_jump_peak=jump), period, apex_at, trough_at)
        return bus_steps(*response, lo, hi, period)[0]

    def trough_step(jump):
        response = triangle_response(dict(trial, tri_jump_trough=jump), period, apex_at, trough_at)
        return bus_steps(*response, lo, hi, period)[1]

    p["tri_jump_peak"] = solve_monotonic(apex_step, step_apex, -0.05, 0.05)
    p["tri_jump_trough"] = solve_monotonic(trough_step, step_trough, -0.05, 0.05)
    p["_measured"] = {"bus_step_apex_v": step_apex, "bus_step_trough_v": step_trough,
                      "bus_va_lines_v": float(np.mean([a[1] for a in apexes]) - np.mean([t[1] for t in troughs])) / 2,
                      "tclk_period_ns": period}
    return p


# the smallest lag the ramp's fit gives, 1 ps: far below the self-test's 0.2 ns phase step
LOG_TAU_FLOOR = math.log(1e-3)


def ramp_parameters(values, tri, deck="model_ramp"):
    """The ramp path's lag and offset and the bus's slew rates from model_ramp's figures, given
    the multiplexer's and the buffer's from the triangle."""
    lo, hi = need(values, "level_lo_v", deck), need(values, "level_hi_v", deck)
    t35, t65 = need(values, "step_rise_35", deck), need(values, "step_rise_65", deck)
    f65, f35 = need(values, "step_fall_65", deck), need(values, "step_fall_35", deck)
    high, low = need(values, "step_high", deck), need(values, "step_low", deck)
    if abs(high - 0.75) > 0.02 or abs(low - 0.25) > 0.02:
        raise ModelError("%s: the bus settled at %.3f and %.3f V, not near 0.75 and 0.25 V" % (deck, high, low))
    if not (t65 > t35 and f35 > f65):
        raise ModelError("%s: the step crossings are out of order" % deck)
    slew_rise = 0.15 / ((t65 - t35) * 1e9)
    slew_fall = 0.15 / ((f35 - f65) * 1e9)

    # the source's sawtooth from its own crossings, and the bus's crossings to match
    n = RAMP_PERIODS
    src_r, src_f = segment_lines(values, "ramp_s", deck, n, lo, hi, last_rise_full=False)
    bus_r, bus_f = segment_lines(values, "atb", deck, n, lo, hi, last_rise_full=False)
    apexes, troughs = corners(src_r, src_f, lo)
    pieces = []
    for k in range(n):
        pieces.append((troughs[k - 1][0] if k else src_r[0][0] - 300.0,
                       Form(src_r[k][0], lo, src_r[k][1])))
        pieces.append((apexes[k][0], Form(src_f[k][0], lo, src_f[k][1])))
    pieces.append((troughs[n - 1][0], Form(src_r[n][0], lo, src_r[n][1])))
    measured = np.array([[r[0], r[0] + (hi - lo) / r[1], f[0] + (hi - lo) / f[1], f[0]]
                         for r, f in zip(bus_r[:n], bus_f)]).ravel()
    times = np.arange(src_r[0][0] - 100.0, src_r[n][0] + 20.0, 0.02)

    def crossings(tau, offset):
        out = cascade(pieces, [(tau, offset), (tri["mux_tau"], 0.0), (tri["buf_tau"], tri["buf_offset"])])
        bus = evaluate(out, times)
        got = []
        for k in range(n):
            t_lo = crossing(times, bus, lo, True, src_r[k][0] - 20.0)
            t_hi = crossing(times, bus, hi, True, t_lo)
            t_fhi = crossing(times, bus, hi, False, src_f[k][0] - 60.0)
            got += [t_lo, t_hi, t_fhi, crossing(times, bus, lo, False, t_fhi)]
        return np.array(got)

    # Gauss-Newton in ln(tau): a lag is positive, and once the ramp's own lag is a few ps (the
    # 1 kohm source into the multiplexer's input alone) a step in tau itself overshoots below 0
    log_tau, offset = 0.0, 0.0
    for _ in range(40):
        tau = math.exp(log_tau)
        r = crossings(tau, offset) - measured
        d_log = (crossings(tau * math.exp(1e-3), offset) - measured - r) / 1e-3
        d_off = (crossings(tau, offset + 1e-5) - measured - r) / 1e-5
        jac = np.column_stack([d_log, d_off])
        step, *_ = np.linalg.lstsq(jac, -r, rcond=None)
        step[0] = max(-2.0, min(2.0, step[0]))
        log_tau, offset = max(LOG_TAU_FLOOR, log_tau + step[0]), offset + step[1]
        if abs(step[0]) * math.exp(log_tau) < 1e-6 and abs(step[1]) < 1e-9:
            break
    tau = math.exp(log_tau)
    # a crossing missed by half the self-test's equivalent-time step could move a count
    residual = float(np.max(np.abs(crossings(tau, offset) - measured)))
    if not 0.0 < tau < 50.0 or residual > 0.9:
        raise ModelError("%s: no lag fits the ramp's crossings (lag %.3f ns, worst miss %.3f ns)" % (deck, tau, residual))
    return {"ramp_tau": float(tau), "ramp_offset": float(offset), "buf_slew_rise": slew_rise,
            "buf_slew_fall": slew_fall, "_measured": {"ramp_fit_miss_ns": residual}}


def comparator_parameters(values, deck="cmp_thr"):
    """Taps, offsets, lags and decision delays of the two comparators from cmp_thr's figures."""
    vrp, vrn = need(values, "vrp_tap_v", deck), need(values, "vrn_tap_v", deck)
    if not 0.0 < vrn < vrp < 1.0:
        raise ModelError("%s: taps %g and %g V are not a window" % (deck, vrn, vrp))
    p = {"vrp_tap": vrp, "vrn_tap": vrn,
         "cmp_hi_offset": need(values, "thr_hi_v", deck) - vrp,
         "cmp_lo_offset": need(values, "thr_lo_v", deck) - vrn,
         "cmp_hi_lag": need(values, "lag_hi_ns", deck),
         "cmp_lo_lag": need(values, "lag_lo_ns", deck),
         "cmp_hi_tdec": need(values, "tdec_hi_ns", deck),
         "cmp_lo_tdec": need(values, "tdec_lo_ns", deck)}
    for name in ("cmp_hi_offset", "cmp_lo_offset"):
        if abs(p[name]) > 0.03:
            raise ModelError("%s: %s of %.1f mV" % (deck, name, 1e3 * p[name]))
    for name in ("cmp_hi_tdec", "cmp_lo_tdec"):
        if not 0.0 < p[name] < 25.0:
            raise ModelError("%s: %s of %.2f ns" % (deck, name, p[name]))
    return p


def parameters(figures):
    """The model's parameters from the figures of each deck: {deck name: values}."""
    for name, _ in DECKS:
        if name not in figures:
            raise ModelError("no figures of %s" % name)
    tri = triangle_parameters(figures["model_tri"])
    ramp = ramp_parameters(figures["model_ramp"], tri)
    cmp_ = comparator_parameters(figures["cmp_thr"])
    out = {k: v for k, v in tri.items() if not k.startswith("_")}
    out.update({k: v for k, v in ramp.items() if not k.startswith("_")})
    out.update(cmp_)
    missing = [k for k in PARAMETERS if k not in out]
    if missing:
        raise ModelError("parameters missing: %s" % ", ".join(missing))
    return {k: float(out[k]) for k in PARAMETERS}


def measure(header, netlist, workdir):
    """Runs the block decks at the corner of the header and netlist, writes
    workdir/model_params.json and returns the parameters."""
    os.makedirs(workdir, exist_ok=True)
    figures, cpu = run_decks(header, netlist, workdir)
    with open(os.path.join(workdir, "model_decks_cpu.json"), "w") as fh:
        json.dump(cpu, fh, indent=1, sort_keys=True)
    params = parameters(figures)
    with open(os.path.join(workdir, "model_params.json"), "w") as fh:
        json.dump(params, fh, indent=1, sort_keys=True)
    return params


# ---- runs of the model

def plusargs(params):
    missing = [k for k in PARAMETERS if k not in params]
    if missing:
        raise ModelError("parameters missing: %s" % ", ".join(missing))
    args = []
    for k in PARAMETERS:
        v = float(params[k])
        if not math.isfinite(v):
            raise ModelError("parameter %s is not a number" % k)
        args.append("+%s=%.12g" % (k, v))
    return args


def compile_model(workdir, testbench, extra=(), root=ROOT):
    """Icarus build of the model with one testbench; returns the vvp file."""
    if shutil.which("iverilog") is None or shutil.which("vvp") is None:
        raise ModelError("Icarus Verilog (iverilog, vvp) is not installed")
    os.makedirs(workdir, exist_ok=True)
    out = os.path.join(workdir, os.path.splitext(os.path.basename(testbench))[0] + ".vvp")
    sources = [os.path.join(root, s) for s in MODEL_SOURCES + tuple(extra) + (testbench,)]
    done = subprocess.run(["iverilog", "-g2012", "-I", os.path.join(root, "model"), "-o", out] + sources,
                          capture_output=True, text=True, timeout=300)
    if done.returncode != 0:
        raise ModelError("iverilog: %s" % (done.stderr.strip() or done.stdout.strip()))
    return out


def run_model(vvp, args, timeout=600):
    try:
        done = subprocess.run(["vvp", "-n", vvp] + list(args), capture_output=True, text=True, timeout=timeout)
    except subprocess.TimeoutExpired:
        raise ModelError("the model ran past %d s" % timeout) from None
    text = done.stdout + done.stderr
    if done.returncode != 0 or re.search(r"(?m)^(FATAL|ERROR|Error)|\$fatal", text):
        lines = [ln for ln in text.split("\n") if ln.strip()]
        raise ModelError("the model failed: %s" % " / ".join(lines[-3:]))
    return text


RUN_FIELDS = (("n1", int), ("n2", int), ("go", int), ("done_s", float), ("first_sample_s", float),
              ("last_sample_s", float), ("bus_max_v", float), ("bus_min_v", float))


def read_runs(text):
    """{"self": {...}, "ramp": {...}} from the testbench's lines; raises on anything missing."""
    values = parse_values(text)
    if values.get("runs") != 2:
        raise ModelError("the model's testbench saw %s runs reach done, not 2" % values.get("runs", "no"))
    out = {}
    for tag in ("self", "ramp"):
        run = {}
        for name, kind in RUN_FIELDS:
            key = "%s_%s" % (tag, name)
            if key not in values or not math.isfinite(values[key]):
                raise ModelError("the model's testbench printed no %s" % key)
            run[name] = kind(values[key])
        out[tag] = run
    return out


def simulate(params, workdir):
    """Runs the model on the top bench's stimulus; returns for the self-test and the ramp run the
    counts, go, the time done rose (s) and the bus extremes over the samples counted."""
    vvp = compile_model(workdir, "model/fujim_model_tb.sv")
    text = run_model(vvp, plusargs(params))
    with open(os.path.join(workdir, "model_run.log"), "w") as fh:
        fh.write(text)
    return read_runs(text)
