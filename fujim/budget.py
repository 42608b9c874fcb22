"""FUJIM error budget: how the VA and VX errors split among their sources.

The monitor counts, over N coherent samples, how many fall above VR+ (N1) and below VR- (N2);
VA = N (VR+ - VR-) / (2 (N - N1 - N2)).  Its error against the bus extremes has these parts:

- quantization: with N samples at M/N of the clock (M odd) the samples fall on N distinct phases.
  With the window centred the two in-window runs of the triangle are N/2 phases apart, so both
  hold n or n + 1 samples, where x = N (VR+ - VR-) / (4 VA) is the run's length in phase steps
  (n = floor(x)); the count is 2n or 2(n + 1), and VA_est = N (VR+ - VR-) / (4 n).
- rounding of the corners by the bus low-pass: the extremes of the waveform fall below the
  straight lines that the counts see by slope x (mean absolute deviation of the impulse response
  about its median); a single pole of time constant tau gives ln 2 x slope x tau = 0.69 slope tau.
- the integrator's corner step Io/Gm, left after Rz, and the comparator, ladder and curvature terms.

Run `python3 -m fujim.budget` to print the budget table.
"""
import math
import sys

import numpy as np

N_SAMPLES = 256
M_TRI = 27               # triangle clock = 27/256 of the sample clock
F_CLK = 20e6
VRP, VRN = 0.65, 0.35
VA_NOM = 0.25


def run_length(va, vrp=VRP, vrn=VRN, n=N_SAMPLES):
    """Length, in phase steps, of one in-window run of a centred triangle of amplitude va."""
    if va <= 0 or vrp <= vrn:
        raise ValueError("need va > 0 and vrp > vrn")
    return n * (vrp - vrn) / (4.0 * va)


def quant_worst_pct(va, vrp=VRP, vrn=VRN, n=N_SAMPLES):
    """Worst VA error (% of va) from quantization alone, over every sampling phase.

    A closed run of length x holds floor(x) or floor(x) + 1 samples, whichever the phase gives."""
    x = run_length(va, vrp, vrn, n)
    lo = math.floor(x)
    worst = 0.0
    for k in (lo, lo + 1):
        if k > 0:
            worst = max(worst, abs(x / k - 1.0))
    return 100.0 * worst


def quant_band_pct(va0=VA_NOM, rel=0.02, step_v=1e-4, **kw):
    """Worst quantization error over va0 (1 +- rel), va swept in steps of step_v.

    As step_v shrinks the figure tends to the supremum 100/floor(x_min) (1.33 % near 0.25 V)."""
    count = int(round(2 * rel * va0 / step_v))
    vas = va0 * (1 - rel) + step_v * np.arange(count + 1)
    return max(quant_worst_pct(float(v), **kw) for v in vas)


def pole_rounding_v(slope, tau):
    """Drop of a corner below the straight lines after a single pole of time constant tau."""
    return math.log(2.0) * slope * tau


def follower_mad_s(ugb_hz, pm_deg):
    """Mean absolute deviation about the median of a two-pole follower's impulse response.

    Loop gain L(s) = K / (s (1 + s/p2)), with |L| = 1 at 2 pi ugb and phase margin pm_deg."""
    if ugb_hz <= 0 or not 0 < pm_deg < 90:
        raise ValueError("need ugb > 0 and 0 < pm < 90")
    wu = 2 * math.pi * ugb_hz
    p2 = wu * math.tan(math.radians(pm_deg))
    a0 = wu * math.hypot(wu, p2)          # closed loop a0 / (s^2 + p2 s + a0)
    sigma = p2 / 2.0
    t = np.linspace(0.0, 40.0 / sigma, 400001)
    disc = a0 - sigma * sigma
    if disc > 0:
        wd = math.sqrt(disc)
        h = a0 / wd * np.exp(-sigma * t) * np.sin(wd * t)
    else:
        r = math.sqrt(-disc)
        h = a0 / (2 * r) * (np.exp((-sigma + r) * t) - np.exp((-sigma - r) * t))
    dt = t[1] - t[0]
    h = h / (h.sum() * dt)
    cdf = np.cumsum(h) * dt
    median = t[np.searchsorted(cdf, 0.5)]
    return float(np.sum(np.abs(t - median) * h) * dt)


def rounding_pct(ugb_hz, pm_deg, va=VA_NOM, f_tri=F_CLK * M_TRI / N_SAMPLES):
    """Corner rounding of a triangle of amplitude va through the follower, in % of va."""
    slope = 4.0 * va * f_tri
    return 100.0 * slope * follower_mad_s(ugb_hz, pm_deg) / va


def va_budget():
    """Rows of the VA budget: (source, tt triangle, tt ramp, every corner), in % of VA."""
    q_tt = quant_band_pct()
    rows = [
        ("quantization, 256 samples", q_tt, 0.9, q_tt),
        ("rounding and corner step after Rz", 0.15, 0.5, 0.5),
        ("comparator offsets, systematic (<= 0.5 mV / 300 mV)", 0.17, 0.17, 0.3),
        ("buffer offset (moves VX, not VA)", 0.0, 0.0, 0.0),
        ("ladder and reference", 0.08, 0.08, 0.1),
        ("slope curvature (OTA gain, source, injection, ripple)", 0.1, 0.1, 0.2),
    ]
    total = tuple(sum(r[i] for r in rows) for i in (1, 2, 3))
    return rows, total


VX_BUDGET_MV = [
    ("quantization", 2.0),
    ("systematic offsets (comparators 0.5 mV, buffer 1.5 mV)", 2.0),
    ("sawtooth flyback rounding", 5.0),
    ("ladder", 1.0),
    ("servo residue", 2.0),
]

BLOCK_FIGURES = [
    ("comparators", "systematic threshold difference <= 0.5 mV; mismatch sigma <= 2.3 mV (row 10 mV)"),
    ("buffer", "UGB >= 60 MHz tt, >= 40 MHz ss_hot, PM 55-62 deg: rounding %.2f %% at 60 MHz / 55 deg"
     % rounding_pct(60e6, 55)),
    ("triangle", "corner step after Rz + buffer rounding <= 0.15 %% of VA tt (%.2f mV), <= 0.5 %% at corners"
     % (0.0015 * VA_NOM * 1e3)),
    ("ladder", "taps within 0.08 % of the window; >= 10 pF on vrp, vrn"),
    ("servo", "midpoint residue <= 2 mV; ripple and curvature <= 0.1 % of VA"),
]


def main(argv=None):
    rows, total = va_budget()
    out = sys.stdout
    out.write("VA error budget (% of VA; rows: specification 2 % at tt, 3 % at every corner)\n")
    out.write("%-56s %8s %8s %8s\n" % ("source", "tt tri", "tt ramp", "corners"))
    for name, a, b, c in rows:
        out.write("%-56s %8.2f %8.2f %8.2f\n" % (name, a, b, c))
    out.write("%-56s %8.2f %8.2f %8.2f\n" % ("total", *total))
    out.write("\nquantization: %.2f %% at VA = 0.25 V, %.2f %% within +-2 %% (0.1 mV steps), "
              "%.2f %% at 0.30 V\n" % (quant_worst_pct(0.25), quant_band_pct(), quant_worst_pct(0.30)))
    out.write("single-pole rounding: 0.69 slope tau; follower at 55 deg: "
              "%.2f %% at 20 MHz, %.2f %% at 40 MHz, %.2f %% at 80 MHz\n"
              % tuple(rounding_pct(u * 1e6, 55) for u in (20, 40, 80)))
    out.write("\nVX error budget (row 20 mV)\n")
    for name, mv in VX_BUDGET_MV:
        out.write("%-56s %8.1f mV\n" % (name, mv))
    out.write("%-56s %8.1f mV\n" % ("total", sum(mv for _, mv in VX_BUDGET_MV)))
    out.write("\nFigures each block must meet\n")
    for block, fig in BLOCK_FIGURES:
        out.write("  %-12s %s\n" % (block, fig))
    return 0


if __name__ == "__main__":
    sys.exit(main())
