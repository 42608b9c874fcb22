# FUJIM run record

Runs made on this project's machine (8 cores), each named by its command and start time. All
figures are from the schematic: transistor-level netlists with junction areas and estimated
wire loads; no layout is drawn yet.

## signoff run signoff/fujim.toml, 2026-12-23 23:04 UTC

Whole run: 11 min 23 s (83.7 CPU-minutes). Verdict: SIGNOFF OPEN (everything that failed
stands on signoff/pending). One top-bench run at ss_hot took 8 min 52 s of wall time within this
run (23:04:47 to 23:13:39, while the other benches ran beside it); a top run at tt alone took
9 min 20 s (`signoff sim signoff/fujim.toml top --corner tt`).

| figure | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|
| top.va_err_pct | 13.50 | no value (self-test N1 = 0) | 32.69 | 2.89 |
| top.vx_err_mv | 6.84 | no value | 23.79 | 2.78 |
| top.function_ok | 1 | 0 | 0 | 1 |
| top.idd_ma | 1.155 | | | |
| top.tri_va_v (triangle at the bus, self-test window) | 0.2825 | | 0.3852 | 0.2599 |
| top.step_mv (corner step at the bus) | -0.20 | | 5.61 | 0.60 |
| top counts N1/N2 self-test | 46/54 | 0/227 | 75/33 | 49/56 |
| top counts N1/N2 ramp | 22/67 | | 21/67 | 21/68 |
| top VA error of the ramp, own counts / worst phase (%) | 0.90 / 1.51 | | 0.68 / 1.28 | -0.07 / 0.66 |
| cmp_thr.err_mv (worst of 12 samples) | 3.97 | 3.74 | 4.30 | 5.71 |
| cmp_tdec.tdec_ns | 1.12 | 4.82 | 1.50 | 0.62 |
| buf_ac.ugb_mhz | 85.05 | 101.37 | 68.19 | 73.48 |
| buf_ac.pm_deg | 66.32 | 72.97 | 69.02 | 57.89 |
| tri_loop.ota_pm_deg | 80.13 | 79.08 | 80.75 | 82.33 |
| tri_loop.servo_pm_deg | 53.21 | no value | no value | 56.65 |
| bias_loop.pm_deg | 59.40 | 66.17 | 67.03 | 53.52 |
| bias_start.t_start_us | 4.39 | 21.85 | 4.69 | 2.99 |

At ss_cold the self-test's counts give no estimate (no sample above VR+). In this run the
post-processing of the top bench then exited non-zero, so va_err, vx_err and function had no
figure at that corner. The post-processing now treats such counts as a measured failure
(function_ok = 0, no VA or VX error printed); run by hand on this run's ss_cold record
(`SIGNOFF_DIR=build/signoff/fujim/spec/top/ss_cold SIGNOFF_VDD=1.71 python3 -m fujim.top_post`)
it gives function_ok = 0, self-test N1 = 0 and N2 = 227, ramp N1 = 23 and N2 = 66 with a VA
error of 1.33 % (1.94 % over the phase step) and a VX error of -1.1 mV.

## Earlier runs (superseded)

- `signoff run signoff/fujim.toml`, 2026-12-23 22:27 UTC, 13 min 23 s: before the 1 pF on the
  buffer's input and before the servo bench's validity check. va_err 35.3 % at tt, function met
  at tt and ff_hot; tri_servo_pm printed 163° and 148° at ss_cold and ss_hot from a loop gain
  near 1 at 10 kHz (no regulating loop), which the bench now refuses.
