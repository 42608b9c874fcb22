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

The rows judge the nominal circuit.  Mismatch adds a random window error beside them, which carries
from corner to corner: each comparator's threshold (its preamplifier pair, the StrongARM pair over
the preamplifier's gain, the load resistors) and the ladder's units.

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

# mismatch: A_VT (mV um) of the kit's devices, the pairs as drawn (W, L in um, one device), the
# preamplifiers' gains at tt (cmp_tdec), the loads' share at the input; the ladder unit's sigma
# and the window's rms are those that the design review of the closed corners (F15, F16) read
# off the twelve tt mismatch samples of cmp_thr
AVT_LVT, AVT_PFET = 10.9, 5.9
PAIR_HI, PAIR_LO, PAIR_LATCH = (240.0, 0.5), (120.0, 0.25), (6.0, 0.5)
GAIN_HI, GAIN_LO = 7.9, 7.7
LOADS_MV = 0.2
LADDER_UNIT_SIGMA_PCT = 0.9
WINDOW_SIGMA_SEEN_MV = 2.3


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


def pair_sigma_mv(avt_mv_um, w_um, l_um):
    """Threshold sigma of a differential pair, both devices W x L, from Pelgrom's A_VT."""
    if min(avt_mv_um, w_um, l_um) <= 0:
        raise ValueError("need positive A_VT, W and L")
    return avt_mv_um * math.sqrt(2.0 / (w_um * l_um))


def threshold_sigma_mv(preamp_pair_mv, latch_pair_mv, gain, loads_mv):
    """One comparator's threshold sigma at its input: the preamplifier's pair, the StrongARM's
    pair divided by the preamplifier's gain, and the load resistors' share."""
    if gain <= 0:
        raise ValueError("need a positive preamplifier gain")
    return math.sqrt(preamp_pair_mv ** 2 + (latch_pair_mv / gain) ** 2 + loads_mv ** 2)


def ladder_window_sigma_pct(unit_sigma_pct, window_units=6, total_units=24):
    """Sigma of the ladder's window (VR+ - VR-) in % of itself, for independent units.

    W = vref S_w / S: each window unit moves W by (1/S_w - 1/S), each other unit by -1/S."""
    if not 0 < window_units < total_units:
        raise ValueError("need 0 < window_units < total_units")
    inner = window_units * (1.0 / window_units - 1.0 / total_units) ** 2
    outer = (total_units - window_units) * (1.0 / total_units) ** 2
    return unit_sigma_pct * math.sqrt(inner + outer)


def random_terms():
    """The random window error a sigma, as (name, mV, % of VA) rows and their total."""
    hi = threshold_sigma_mv(pair_sigma_mv(AVT_LVT, *PAIR_HI), pair_sigma_mv(AVT_PFET, *PAIR_LATCH),
                            GAIN_HI, LOADS_MV)
    lo = threshold_sigma_mv(pair_sigma_mv(AVT_PFET, *PAIR_LO), pair_sigma_mv(AVT_PFET, *PAIR_LATCH),
                            GAIN_LO, LOADS_MV)
    width_mv = 1000.0 * (VRP - VRN)
    ladder_mv = width_mv * ladder_window_sigma_pct(LADDER_UNIT_SIGMA_PCT) / 100.0
    rows = [("high comparator threshold", hi), ("low comparator threshold", lo),
            ("ladder window (units %.1f %% each)" % LADDER_UNIT_SIGMA_PCT, ladder_mv)]
    total = math.sqrt(sum(mv ** 2 for _, mv in rows))
    # the window's error moves VA by its share of the window
    return [(n, mv, 100.0 * mv / width_mv) for n, mv in rows], (total, 100.0 * total / width_mv)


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
    ("ladder", "taps within 0.08 % of the window; 2 pF on vrp and vrn, which recover from a "
     "preamplifier's kick in 50-75 ns, inside the 237 ns half period"),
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
    terms, (total_mv, total_pct) = random_terms()
    out.write("\nRandom window error, one sigma (beside the rows, which judge the nominal circuit)\n")
    for name, mv, pct in terms:
        out.write("%-56s %6.2f mV %6.2f %%\n" % (name, mv, pct))
    out.write("%-56s %6.2f mV %6.2f %%\n" % ("total", total_mv, total_pct))
    out.write("read off twelve tt samples: %.1f mV (%.2f %% of VA a sigma); an untrimmed monitor at two "
              "sigma adds about %.1f %% to VA's error\n"
              % (WINDOW_SIGMA_SEEN_MV, WINDOW_SIGMA_SEEN_MV / 3.0, 2 * WINDOW_SIGMA_SEEN_MV / 3.0))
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
