"""The datasheet's curves, drawn from finished runs: python3 doc/plots.py --help."""
import argparse
import csv
import io
import math
import os
import re
import sys
import tomllib

import numpy as np
import matplotlib
from PIL import Image

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)

from fujim import top_post  # noqa: E402
from fujim.rawfile import RawError, read_raw  # noqa: E402

LIMITS = os.path.join(ROOT, "signoff", "fujim.limits.toml")
WIDTH_IN, HEIGHT_IN, DPI = 8.0, 5.0, 100
BUS = "v(atb)"
CLOCK = "v(xafe.clk_cmp)"
TAP_HI = "v(xafe.xcore.vrp)"
TAP_LO = "v(xafe.xcore.vrn)"
DONE = "v(done)"
SAMPLE_FOLDER = re.compile(r"^(?P<corner>.+)_sample_(?P<index>\d+)$")
LOG_VALUE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$")


class PlotError(RuntimeError):
    """An input is missing or does not hold what its figure needs."""


def limit(row, bound):
    """A bound (min or max) of one row of the locked limits."""
    try:
        with open(LIMITS, "rb") as fh:
            specs = tomllib.load(fh).get("spec", [])
    except (OSError, tomllib.TOMLDecodeError) as exc:
        raise PlotError("limits: %s" % exc) from None
    for spec in specs:
        if spec.get("name") == row and bound in spec:
            return float(spec[bound])
    raise PlotError("limits: no %s of row %s in %s" % (bound, row, LIMITS))


def titled(text, source):
    return "%s (%s)" % (text, source) if source else text


def save(fig, path):
    """Writes the figure as a PNG of 64 colors, which keeps a curve's file at a fraction of its size."""
    fig.tight_layout()
    buffer = io.BytesIO()
    fig.savefig(buffer, format="png", dpi=DPI)
    plt.close(fig)
    buffer.seek(0)
    Image.open(buffer).convert("RGB").quantize(colors=64).save(path, optimize=True)
    return path


# ---- bus over the counting window

def read_bus(folder, vdd=None):
    """The bus, the taps and the sampling instants of the self-test's counting window."""
    path = os.path.join(folder, "top.raw")
    if not os.path.isfile(path):
        raise PlotError("%s: no such file" % path)
    try:
        raw = read_raw(path)
    except (OSError, RawError) as exc:
        raise PlotError(str(exc)) from None
    for key in ("time", BUS, CLOCK, TAP_HI, TAP_LO, DONE):
        if key not in raw:
            raise PlotError("%s: record lacks %s" % (path, key))
    t = raw["time"]

    # The record holds no supply: half the clock's high level stands in for half the supply.
    if vdd is None:
        vdd = float(np.percentile(raw[CLOCK], 99))
    dones = top_post.crossings(t, raw[DONE], vdd / 2, True)
    if len(dones) == 0:
        raise PlotError("%s: done never rose" % path)
    try:
        ts = top_post.sample_instants(top_post.crossings(t, raw[CLOCK], vdd / 2), dones[0])
    except top_post.PostError as exc:
        raise PlotError("%s: %s" % (path, exc)) from None

    window = (t >= ts[0]) & (t <= ts[-1])
    bus_at = np.interp(ts, t, raw[BUS])
    above = bus_at > np.interp(ts, t, raw[TAP_HI])
    below = bus_at < np.interp(ts, t, raw[TAP_LO])
    return dict(t=t[window], bus=raw[BUS][window], tap_hi=raw[TAP_HI][window],
                tap_lo=raw[TAP_LO][window], ts=ts, bus_at=bus_at, above=above, below=below)


def plot_bus(data, path, source=None):
    fig, ax = plt.subplots(figsize=(WIDTH_IN, HEIGHT_IN))
    t0 = data["ts"][0]

    def us(x):
        return (np.asarray(x) - t0) * 1e6

    ax.plot(us(data["t"]), data["bus"], color="0.25", lw=0.8, label="bus v(atb)")
    ax.plot(us(data["t"]), data["tap_hi"], color="tab:red", lw=0.8, label="tap VR+")
    ax.plot(us(data["t"]), data["tap_lo"], color="tab:blue", lw=0.8, label="tap VR-")
    for level in (top_post.VRP_NOM, top_post.VRN_NOM):
        ax.axhline(level, color="0.5", lw=0.8, ls="--")
    ax.plot([], [], color="0.5", lw=0.8, ls="--", label="window %.2f / %.2f V" % (top_post.VRP_NOM, top_post.VRN_NOM))
    ax.plot(us(data["ts"][data["above"]]), data["bus_at"][data["above"]], "^", color="tab:red", ms=3.5,
            label="above VR+ at a sampling edge (%d)" % np.count_nonzero(data["above"]))
    ax.plot(us(data["ts"][data["below"]]), data["bus_at"][data["below"]], "v", color="tab:blue", ms=3.5,
            label="below VR- at a sampling edge (%d)" % np.count_nonzero(data["below"]))
    ax.set_xlabel("time from the first counted edge (us)")
    ax.set_ylabel("voltage (V)")
    ax.set_title(titled("Bus over the self-test's %d samples" % len(data["ts"]), source))
    low, high = ax.get_ylim()
    ax.set_ylim(low, high + 0.3 * (high - low))
    ax.legend(loc="upper center", fontsize=7, ncol=3, framealpha=0.9)
    ax.grid(alpha=0.3)
    return save(fig, path)


# ---- comparator thresholds over mismatch

def log_values(path):
    values = {}
    with open(path, errors="replace") as fh:
        for line in fh:
            found = LOG_VALUE.match(line)
            if found:
                try:
                    values[found.group(1)] = float(found.group(2))
                except ValueError:
                    pass
    return values


def corner_order(corner):
    return (corner != "tt", corner)


def read_thresholds(folder):
    """Each sample's offsets of the upper and lower comparator's trip from their taps (mV), by corner."""
    if not os.path.isdir(folder):
        raise PlotError("%s: no such folder" % folder)
    found = {}
    for name in os.listdir(folder):
        match = SAMPLE_FOLDER.match(name)
        if not match:
            continue
        path = os.path.join(folder, name, "run.log")
        if not os.path.isfile(path):
            raise PlotError("%s: no such file" % path)
        values = log_values(path)
        missing = [k for k in ("thr_hi_v", "thr_lo_v", "vrp_tap_v", "vrn_tap_v") if k not in values]
        if missing:
            raise PlotError("%s: no %s" % (path, ", ".join(missing)))
        found.setdefault(match.group("corner"), []).append(
            (int(match.group("index")), 1000.0 * (values["thr_hi_v"] - values["vrp_tap_v"]),
             1000.0 * (values["thr_lo_v"] - values["vrn_tap_v"])))
    if not found:
        raise PlotError("%s: no CORNER_sample_N folders" % folder)
    return {corner: dict(sample=[s[0] for s in sorted(rows)], hi_mv=np.array([s[1] for s in sorted(rows)]),
                         lo_mv=np.array([s[2] for s in sorted(rows)]))
            for corner, rows in sorted(found.items(), key=lambda item: corner_order(item[0]))}


def plot_thresholds(data, path, source=None, bound=None):
    bound = limit("cmp_threshold", "max") if bound is None else bound
    fig, ax = plt.subplots(figsize=(WIDTH_IN, HEIGHT_IN))
    for k, (corner, rows) in enumerate(data.items()):
        n = len(rows["sample"])
        spread = np.linspace(-0.12, 0.12, n) if n > 1 else np.zeros(1)
        ax.plot(k - 0.18 + spread, rows["hi_mv"], "^", color="tab:red", ms=5,
                label="upper comparator (from VR+)" if k == 0 else None)
        ax.plot(k + 0.18 + spread, rows["lo_mv"], "v", color="tab:blue", ms=5,
                label="lower comparator (from VR-)" if k == 0 else None)
    for level in (bound, -bound):
        ax.axhline(level, color="tab:red", lw=1.0, ls="--")
    ax.plot([], [], color="tab:red", lw=1.0, ls="--", label="cmp_threshold limit ±%g mV" % bound)
    ax.axhline(0.0, color="0.6", lw=0.6)
    ax.set_xticks(range(len(data)))
    ax.set_xticklabels(["%s\n%d samples" % (c, len(r["sample"])) for c, r in data.items()])
    ax.set_xlim(-0.6, len(data) - 0.4)
    top = max(1.25 * bound, 1.1 * max(float(np.max(np.abs(np.r_[r["hi_mv"], r["lo_mv"]]))) for r in data.values()))
    ax.set_ylim(-top, top)
    ax.set_ylabel("trip offset from its tap (mV)")
    ax.set_title(titled("Comparator trip offsets over mismatch", source))
    ax.legend(loc="lower right", fontsize=8, framealpha=0.9)
    ax.grid(axis="y", alpha=0.3)
    return save(fig, path)


# ---- buffer loop gain

def read_loop_gain(folder):
    """Frequency (Hz), loop gain (dB) and phase (deg) of one corner, with its crossing and margin."""
    path = os.path.join(folder, "buf_ac_loop_gain.txt")
    if not os.path.isfile(path):
        raise PlotError("%s: no such file" % path)
    rows = []
    with open(path, errors="replace") as fh:
        for number, line in enumerate(fh, 1):
            if not line.strip():
                continue
            try:
                fields = [float(x) for x in line.split()]
            except ValueError:
                raise PlotError("%s:%d: not a row of numbers" % (path, number)) from None
            if len(fields) != 3:
                raise PlotError("%s:%d: %d columns, not 3" % (path, number, len(fields)))
            rows.append(fields)
    if len(rows) < 10:
        raise PlotError("%s: %d points" % (path, len(rows)))
    f, gain, phase = np.array(rows).T
    if not (np.all(np.isfinite(rows)) and np.all(f > 0) and np.all(np.diff(f) > 0)):
        raise PlotError("%s: frequencies not positive and rising, or values not finite" % path)

    # first fall through 0 dB, interpolated in log frequency
    falls = np.nonzero((gain[:-1] > 0) & (gain[1:] <= 0))[0]
    if len(falls) == 0:
        raise PlotError("%s: the loop gain never falls through 0 dB" % path)
    i = falls[0]
    frac = gain[i] / (gain[i] - gain[i + 1])
    log_ugb = math.log10(f[i]) + frac * (math.log10(f[i + 1]) - math.log10(f[i]))
    phase_ugb = phase[i] + frac * (phase[i + 1] - phase[i])
    return dict(label=os.path.basename(os.path.normpath(folder)), f=f, gain_db=gain, phase_deg=phase,
                ugb_hz=10 ** log_ugb, phase_ugb_deg=phase_ugb, pm_deg=180.0 + phase_ugb)


def plot_loop_gain(curves, path, source=None):
    fig, (top, bottom) = plt.subplots(2, 1, sharex=True, figsize=(WIDTH_IN, HEIGHT_IN))
    for k, c in enumerate(curves):
        color = "C%d" % k
        top.semilogx(c["f"], c["gain_db"], color=color, lw=1.0,
                     label="%s: %.1f MHz, PM %.1f deg" % (c["label"], c["ugb_hz"] / 1e6, c["pm_deg"]))
        bottom.semilogx(c["f"], c["phase_deg"], color=color, lw=1.0)
        top.plot(c["ugb_hz"], 0.0, "o", color=color, ms=4)
        bottom.plot(c["ugb_hz"], c["phase_ugb_deg"], "o", color=color, ms=4)
        bottom.vlines(c["ugb_hz"], -180.0, c["phase_ugb_deg"], color=color, lw=0.8, ls=":")
    top.axhline(0.0, color="0.5", lw=0.8)
    bottom.axhline(-180.0, color="0.5", lw=0.8)
    top.set_ylabel("loop gain (dB)")
    bottom.set_ylabel("phase (deg)")
    bottom.set_xlabel("frequency (Hz)")
    top.set_title(titled("Bus buffer loop gain at 0.5 V in", source))
    top.legend(loc="lower left", fontsize=8, framealpha=0.9)
    for ax in (top, bottom):
        ax.grid(alpha=0.3)
    return save(fig, path)


# ---- model sweep

def read_sweep(path):
    """VX (V) and the model's VA error (%) at every midpoint where both edges are crossed."""
    if not os.path.isfile(path):
        raise PlotError("%s: no such file" % path)
    vx, err = [], []
    with open(path, newline="", errors="replace") as fh:
        reader = csv.DictReader(fh)
        if not reader.fieldnames or not {"vx_lines_v", "crossed", "va_err_pct"} <= set(reader.fieldnames):
            raise PlotError("%s: no vx_lines_v, crossed and va_err_pct columns" % path)
        for number, row in enumerate(reader, 2):
            try:
                if int(row["crossed"]) != 1:
                    continue
                vx.append(float(row["vx_lines_v"]))
                err.append(float(row["va_err_pct"]))
            except (TypeError, ValueError):
                raise PlotError("%s:%d: garbled row" % (path, number)) from None
            if not (math.isfinite(vx[-1]) and math.isfinite(err[-1])):
                raise PlotError("%s:%d: a crossed row without a finite error" % (path, number))
    if len(vx) < 2:
        raise PlotError("%s: %d crossed rows" % (path, len(vx)))
    return dict(vx=np.array(vx), va_err_pct=np.array(err))


def worst_point(data):
    """Index of the largest VA error in magnitude."""
    return int(np.argmax(np.abs(data["va_err_pct"])))


def plot_sweep(data, path, source=None, bound=None):
    bound = limit("model_4096", "max") if bound is None else bound
    fig, ax = plt.subplots(figsize=(WIDTH_IN, HEIGHT_IN))
    ax.plot(data["vx"], data["va_err_pct"], ".-", color="0.2", lw=0.6, ms=2.5, label="VA error")
    for level in (bound, -bound):
        ax.axhline(level, color="tab:red", lw=1.0, ls="--")
    ax.plot([], [], color="tab:red", lw=1.0, ls="--", label="model_4096 limit ±%g %%" % bound)
    worst = worst_point(data)
    ax.plot(data["vx"][worst], data["va_err_pct"][worst], "o", mfc="none", color="tab:red", ms=7,
            label="worst %.3f %% at %.3f V" % (data["va_err_pct"][worst], data["vx"][worst]))
    top = max(1.25 * bound, 1.1 * float(np.max(np.abs(data["va_err_pct"]))))
    ax.set_ylim(-top, top)
    ax.set_xlabel("VX (V)")
    ax.set_ylabel("VA error (%)")
    ax.set_title(titled("VA error against VX, %d points" % len(data["vx"]), source))
    ax.legend(loc="lower right", fontsize=8, framealpha=0.9)
    ax.grid(alpha=0.3)
    return save(fig, path)


# ---- command line

def main(argv=None):
    parser = argparse.ArgumentParser(description="Draws the datasheet's curves from finished runs.")
    parser.add_argument("--top", metavar="DIR", help="a top run's folder, holding top.raw")
    parser.add_argument("--cmp-thr", metavar="DIR", help="cmp_thr's folder, holding CORNER_sample_N/run.log")
    parser.add_argument("--buf-ac", metavar="DIR", nargs="+", help="buf_ac's folders, one a corner")
    parser.add_argument("--model-sweep", metavar="CSV", help="model_sweep.csv")
    parser.add_argument("--vdd", type=float, help="supply of the top run (default: the clock's high level)")
    for name in ("top", "cmp-thr", "buf-ac", "model-sweep"):
        parser.add_argument("--%s-source" % name, metavar="TEXT", default="",
                            help="what the %s figure was simulated from, for its title" % name)
    parser.add_argument("--out", default=os.path.join(ROOT, "doc"), help="folder for the PNGs")
    args = parser.parse_args(argv)

    jobs = []
    if args.top is not None:
        jobs.append(("plot_bus.png", plot_bus, args.top_source, lambda: dict(data=read_bus(args.top, args.vdd))))
    if args.cmp_thr is not None:
        jobs.append(("plot_thresholds.png", plot_thresholds, args.cmp_thr_source,
                     lambda: dict(data=read_thresholds(args.cmp_thr), bound=limit("cmp_threshold", "max"))))
    if args.buf_ac is not None:
        jobs.append(("plot_loop_gain.png", plot_loop_gain, args.buf_ac_source,
                     lambda: dict(curves=[read_loop_gain(d) for d in args.buf_ac])))
    if args.model_sweep is not None:
        jobs.append(("plot_va_vs_vx.png", plot_sweep, args.model_sweep_source,
                     lambda: dict(data=read_sweep(args.model_sweep), bound=limit("model_4096", "max"))))
    if not jobs:
        parser.error("no input given")

    # every input is read before anything is drawn
    loaded, failed = [], []
    for name, draw, source, read in jobs:
        try:
            loaded.append((name, draw, source, read()))
        except PlotError as exc:
            failed.append("%s: %s" % (name, exc))
    if failed:
        for line in failed:
            sys.stderr.write("plots: %s\n" % line)
        sys.stderr.write("plots: nothing drawn\n")
        return 1

    os.makedirs(args.out, exist_ok=True)
    for name, draw, source, inputs in loaded:
        path = draw(path=os.path.join(args.out, name), source=source or None, **inputs)
        print("%s (%d bytes)" % (path, os.path.getsize(path)))
    return 0


if __name__ == "__main__":
    sys.exit(main())
