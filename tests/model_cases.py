"""Synthetic figures of the model's block decks, from a known circuit, for tests/test_model.py.

The waveforms are stepped numerically (a first-order lag each stage, exact for a sampled input),
independently of the closed forms in fujim/model.py, and read the way the decks read them."""
import numpy as np

DT = 0.01           # ns
LO, HI = 0.35, 0.65


def lag(x, tau, offset, dt=DT):
    """dy/dt = (x + offset - y) / tau, exact for an input that is straight between samples."""
    a = float(np.exp(-dt / tau))
    b = (1.0 - a) * tau / dt
    x = (np.asarray(x, dtype=float) + offset).tolist()
    y = [x[0]]
    for i in range(1, len(x)):
        y.append(a * y[-1] + x[i] - a * x[i - 1] - b * (x[i] - x[i - 1]))
    return np.array(y)


def crossings(t, v, level, rising):
    above = v > level
    idx = np.nonzero((~above[:-1] & above[1:]) if rising else (above[:-1] & ~above[1:]))[0]
    return t[idx] + (level - v[idx]) / (v[idx + 1] - v[idx]) * (t[idx + 1] - t[idx])


def first_after(times, t):
    later = times[times > t]
    return later[0]


KNOWN_TRIANGLE = dict(slope_sum=4.09e-3, period=474.0741, high=237.037, delay_rise=10.3,
                      delay_fall=9.4, mid=0.503, jump_peak=0.004, jump_trough=0.006, jump_tau=4.0,
                      mux_tau=0.25, buf_tau=1.6, offset=-0.0006, clk_delay=0.18)


def triangle_source(t, k):
    """The known triangle at the OTA: lines between fixed levels, reversing a delay after each
    tclk edge, with an outward jump at each reversal that dies away."""
    period, high = k["period"], k["high"]
    up = high + k["delay_fall"] - k["delay_rise"]
    down = period - up
    swing = k["slope_sum"] * up * down / period
    s_up, s_down = k["slope_sum"] * down / period, k["slope_sum"] * up / period
    phase = (t - k["delay_rise"]) % period
    rising = phase < up
    v = np.where(rising, k["mid"] - swing / 2 + s_up * phase, k["mid"] + swing / 2 - s_down * (phase - up))
    v = v + np.where(rising, -k["jump_trough"] * np.exp(-phase / k["jump_tau"]),
                     k["jump_peak"] * np.exp(-(phase - up) / k["jump_tau"]))
    # the previous corner's jump, still alive at the start of the next segment
    v = v + np.where(rising, k["jump_peak"] * np.exp(-(phase + down) / k["jump_tau"]),
                     -k["jump_trough"] * np.exp(-phase / k["jump_tau"]))
    return v


def triangle_figures(k=KNOWN_TRIANGLE, periods=3, first=6):
    """model_tri's figures for the known triangle; tclk's rising edges at 0, T, 2T ... (ns),
    printed in seconds from a start of 1 us."""
    t0 = 1000.0
    t = np.arange(0.0, (first + periods + 2) * k["period"], DT)
    tri = triangle_source(t, k)
    buf_in = lag(tri, k["mux_tau"], 0.0)
    atb = lag(buf_in, k["buf_tau"], k["offset"])
    out = {"level_lo_v": LO, "level_hi_v": HI, "clk_delay_ns": k["clk_delay"]}
    for p in range(periods + 1):
        edge = (first + p) * k["period"]
        out["tclk_rise_%d" % p] = (t0 + edge) * 1e-9
        if p < periods:
            out["tclk_fall_%d" % p] = (t0 + edge + k["high"]) * 1e-9
        for name, v in (("tri", tri), ("buf_in", buf_in), ("atb", atb)):
            r35 = first_after(crossings(t, v, LO, True), edge)
            out["%s_r35_%d" % (name, p)] = (t0 + r35) * 1e-9
            out["%s_r65_%d" % (name, p)] = (t0 + first_after(crossings(t, v, HI, True), r35)) * 1e-9
            if p < periods:
                f65 = first_after(crossings(t, v, HI, False), r35)
                out["%s_f65_%d" % (name, p)] = (t0 + f65) * 1e-9
                out["%s_f35_%d" % (name, p)] = (t0 + first_after(crossings(t, v, LO, False), f65)) * 1e-9
    for p in range(periods):
        a, b = out["atb_r65_%d" % p] * 1e9 - t0, out["atb_f65_%d" % p] * 1e9 - t0
        out["atb_max_%d" % p] = float(atb[(t > a) & (t < b)].max())
        a, b = out["atb_f35_%d" % p] * 1e9 - t0, out["atb_r35_%d" % (p + 1)] * 1e9 - t0
        out["atb_min_%d" % p] = float(atb[(t > a) & (t < b)].min())
    return out


KNOWN_RAMP = dict(low=0.23, high=0.69, rise=516.5207, fall=40.0, start=200.0, ramp_tau=1.4,
                  ramp_offset=0.0007, mux_tau=0.25, buf_tau=1.6, buf_offset=-0.0006,
                  slew_rise=0.046, slew_fall=0.076)


def ramp_figures(k=KNOWN_RAMP, periods=2):
    period = k["rise"] + k["fall"] + 0.001
    t = np.arange(0.0, k["start"] + (periods + 1) * period, DT)
    u = np.clip(t - k["start"], 0.0, None) % period
    src = np.where(u < k["rise"], k["low"] + (k["high"] - k["low"]) * u / k["rise"],
                   np.where(u < k["rise"] + 0.001, k["high"],
                            k["high"] - (k["high"] - k["low"]) * (u - k["rise"] - 0.001) / k["fall"]))
    src = np.where(t < k["start"], k["low"], src)
    ramp_in = lag(src, k["ramp_tau"], k["ramp_offset"])
    buf_in = lag(ramp_in, k["mux_tau"], 0.0)
    atb = lag(buf_in, k["buf_tau"], k["buf_offset"])
    t0 = 4000.0
    out = {"level_lo_v": LO, "level_hi_v": HI,
           "step_rise_35": 1e-9 * t0, "step_rise_65": 1e-9 * (t0 + 0.15 / k["slew_rise"]),
           "step_fall_65": 1e-9 * (t0 + 300.0), "step_fall_35": 1e-9 * (t0 + 300.0 + 0.15 / k["slew_fall"]),
           "step_high": 0.7499, "step_low": 0.2501}
    shift = 4600.0 - k["start"]
    for p in range(periods + 1):
        begin = k["start"] + p * period
        for name, v in (("ramp_s", src), ("buf_in", buf_in), ("atb", atb)):
            r35 = first_after(crossings(t, v, LO, True), begin)
            out["%s_r35_%d" % (name, p)] = (shift + r35) * 1e-9
            if p < periods:
                out["%s_r65_%d" % (name, p)] = (shift + first_after(crossings(t, v, HI, True), r35)) * 1e-9
                f65 = first_after(crossings(t, v, HI, False), r35)
                out["%s_f65_%d" % (name, p)] = (shift + f65) * 1e-9
                out["%s_f35_%d" % (name, p)] = (shift + first_after(crossings(t, v, LO, False), f65)) * 1e-9
    for p in range(periods):
        a, b = out["atb_r65_%d" % p] * 1e9 - shift, out["atb_f35_%d" % p] * 1e9 - shift
        out["atb_max_%d" % p] = float(atb[(t > a) & (t < b)].max())
        a, b = out["atb_f35_%d" % p] * 1e9 - shift, out["atb_r35_%d" % (p + 1)] * 1e9 - shift
        out["atb_min_%d" % p] = float(atb[(t > a) & (t < b)].min())
    return out


CMP_THR = dict(vrp_tap_v=0.64945, vrn_tap_v=0.34972, thr_hi_v=0.65101, thr_lo_v=0.34890,
               lag_hi_ns=1.9, lag_lo_ns=2.3, tdec_hi_ns=2.0, tdec_lo_ns=1.7, err_mv=1.6)
