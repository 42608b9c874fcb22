"""A synthetic top-bench record with a known answer, for the tests of fujim.top_post.

Ideal comparators at 0.65 V and 0.35 V sample a triangle (27/256 of clk, VA 0.25 V, VX 0.5 V)
and then a sawtooth (23/256, 0.23-0.69 V) on the rising clock edges; the sequencer's counts,
done, go, sel and the narrowed N1 limit are written the way the deck records them."""
import numpy as np

VDD = 1.8
T = 50e-9
DT = 0.5e-9


def tri(t, va=0.25, vx=0.5, m=27, step=0.0):
    per = 256 * T / m
    p = (t / per) % 1.0
    v = np.where(p < 0.5, vx - va + 4 * va * p, vx + va - 4 * va * (p - 0.5))
    return v + step * np.where(p < 0.5, 1.0, -1.0)


def saw(t, lo=0.23, hi=0.69, m=23, fly=40e-9, dip=0.0):
    """dip: an undershoot of that depth in the first 5 ns after each flyback."""
    per = 256 * T / m
    tt = t % per
    rise = per - fly
    v = np.where(tt < rise, lo + (hi - lo) * tt / rise, hi - (hi - lo) * (tt - rise) / fly)
    return v - dip * (tt < 5e-9)


def build(step=0.0, swap_counts=False, drop_second_done=False, go_stuck=False, vx_self=0.5,
          drift=0.0, off_hi=0.0, off_lo=0.0, err_rises=False, narrow=None, ramp_hi=0.69, tap_hi=0.65, dip=0.0):
    s1 = 120           # first counted edge index of each run
    s2 = s1 + 256 + 40
    n_cyc = s2 + 256 + 10 + 60
    t = np.arange(0, n_cyc * T, DT)
    rises = np.arange(n_cyc) * T + 1e-9
    clk = np.where(((t - 1e-9) % T) < T / 2, VDD, 0.0)
    t_switch = (s1 + 256 + 20) * T
    atb = np.where(t < t_switch, tri(t, vx=vx_self, step=step) + drift * t, saw(t, hi=ramp_hi, dip=dip))
    rec = {"time": t, "v(atb)": atb, "v(xafe.clk_cmp)": clk,
           "v(xafe.xcore.vrp)": np.full_like(t, tap_hi), "v(xafe.xcore.vrn)": np.full_like(t, 0.35)}
    lim_self = dict(n1_min=35, n1_max=70, n2_min=35, n2_max=70)
    lim_ramp = dict(n1_min=8, n1_max=40, n2_min=50, n2_max=90)
    dones, counts = [], []
    for s in (s1, s2):
        ts = rises[s:s + 256]
        a = np.interp(ts, t, atb)
        counts.append((int(np.count_nonzero(a > tap_hi + off_hi)), int(np.count_nonzero(a < 0.35 + off_lo))))
        dones.append(ts[-1] + T / 2 + 1e-9)
    t_narrow, t_step = dones[1] + 0.3e-6, 0.2e-6
    steps = [36, 30, 26, 24, 23, 22, 21, 20, 19, 18, 16, 12] if narrow is None else narrow
    done = np.zeros_like(t)
    done[(t >= dones[0]) & (t < dones[0] + 10 * T)] = VDD
    if not drop_second_done:
        done[t >= dones[1]] = VDD
    rec["v(done)"] = done
    n1w, n2w = np.zeros_like(t, dtype=int), np.zeros_like(t, dtype=int)
    for d, (c1, c2) in zip(dones, counts):
        if swap_counts:
            c1, c2 = c2, c1
        n1w[t >= d] = c1
        n2w[t >= d] = c2
    n1max = np.where(t < dones[0] + 10 * T, lim_self["n1_max"], lim_ramp["n1_max"])
    for k, m in enumerate(steps):
        n1max[t >= t_narrow + k * t_step] = m
    n1min = np.where(t < dones[0] + 10 * T, lim_self["n1_min"], lim_ramp["n1_min"])
    n2min = np.where(t < dones[0] + 10 * T, lim_self["n2_min"], lim_ramp["n2_min"])
    n2max = np.where(t < dones[0] + 10 * T, lim_self["n2_max"], lim_ramp["n2_max"])
    go = (done > 0) & (n1w >= n1min) & (n1w <= n1max) & (n2w >= n2min) & (n2w <= n2max) & (n1w > 0) & (n2w > 0)
    if go_stuck:
        go = done > 0
    rec["v(go)"] = VDD * go
    rec["v(err)"] = VDD * (err_rises & (t > dones[1] - 20 * T))
    rec["v(sel_a)"] = VDD * (t > t_switch)
    rec["v(fast_a)"] = VDD * (t < (s1 - 66) * T)
    rec["v(busy)"] = VDD * ((t < dones[0]) | ((t > t_switch) & (t < dones[1])))
    for b in range(9):
        rec["v(n1_%d)" % b] = VDD * ((n1w >> b) & 1)
        rec["v(n2_%d)" % b] = VDD * ((n2w >> b) & 1)
        rec["v(n1_max_%d)" % b] = VDD * ((n1max >> b) & 1)
    timeline = dict(t_start1=(s1 - 90) * T, t_narrow=t_narrow, t_step=t_step, nsteps=len(steps),
                    limits_ramp=lim_ramp)
    return rec, timeline, counts


def comparator(off_hi=0.0, off_lo=0.0, tap_hi=0.65, **_ignored):
    """The block-run parameters of the ideal comparators that build() uses."""
    return dict(thr_hi=tap_hi + off_hi, thr_lo=0.35 + off_lo, lag_hi=0.0, lag_lo=0.0)
