# FUJIM run record

Runs made on this project's machine (8 cores), each named by its command and start time (UTC).
Figures of the top bench and of cmp_tdec and cmp_thr stand on the extracted comparator core
(build/gds/fujim_core.gds extracted by sign-off, capacitances only) with every other block on
its schematic; every other bench is schematic only. The CI job's own `signoff run` repeats every
row on the landed commit.

## CI job, 2026-12-26 (morning)

`.ci/run` on a clean clone of commit 0f9b256 beside the shared folder (an empty HOME, the
environment cleared but for PATH, PDK_ROOT, PDK and FLOW_HOME, CI=true), from 09:28 to 09:56
UTC, exit 0: `make test took 1657 s`; the whole job took 27 minutes 50 s and 193 CPU-minutes
(`time` around it: 192.2 minutes user, 1.3 system). pytest: 204 passed; the centroid check
passed. `signoff run signoff/fujim.toml`: SIGNOFF PASS, lock 2 of 2, spec 23 of 23 items in
1513 s (model_4096 noted as missed, 0.523 %), faults 3 of 3 in 120 s. `signoff run
signoff/fujim_core.toml`: SIGNOFF PASS, lock, pex, lvs, drc, spec 2 of 2 and faults 1 of 1,
area 16448 um2. Every row's figure equals the record of section "Record and mismatch for the
datasheet, 2026-12-25 (evening)" to the printed digit; ip/ differs from that record's only in the
buffer's comments.

## The buffer at the crossings, 2026-12-26

buf_ac through crossings/fujim_crossings.toml (buffer, multiplexer, switch and bias on their
schematics, the comparator core extracted on atb), one run folder a crossing, the crossings side
by side. The buffer as it stands (commit e044135: Miller capacitor 0.8 pF, nulling resistor
l = 11), `make crossings CROSSINGS="ss_cold_lowrc ss_hot_lowrc" CROSSING_BENCHES=buf_ac` in a
clean clone from 08:12 UTC; these rows stay as the fault's record (design failure 65, open):

| figure | ss_cold_lowrc | ss_hot_lowrc |
|---|---|---|
| phase margin at 0.2 / 0.35 / 0.5 / 0.65 / 0.8 V in (deg) | 59.8 / 58.9 / 58.4 / 57.6 / 54.8 | 57.7 / 55.3 / 54.5 / 53.5 / 51.7 |
| buf_pm (deg, at least 55) | 54.8, missed | 51.7, missed |
| buf_ugb (MHz) | 115.0 | 75.8 |
| buf_follow (mV) | 1.24 | 0.85 |

The three attempts at a fix, each in a clean clone with the buffer's XRZ and XCC lines changed
(none is kept). Attempt 2, `make crossings CROSSING_BENCHES=buf_ac` from 08:07, and `make record
JOBS=4` beside `make mismatch JOBS=3` from 08:05, both stopped at 09:05 once the top bench at tt
had missed va_err_tt. Attempt 3, from 09:07: `signoff sim signoff/fujim.toml top --corner tt -j 1`
and `model_sweep --corner tt`, and buf_ac at each corner and crossing, for l = 16 and l = 17 side
by side; the top bench at tt on e044135 beside them gave its figures of the evening CI job again
(va_err 1.897 %, vx_err 2.10 mV, idd 1.208 mA). Phase margin is the worst of 0.2 to 0.8 V in.
The figures of e044135 at the four corners are those of the record of 2026-12-25 (evening);
its other crossings', and attempt 1's, come from the scratch runs of the next section;
attempt 2's at the corners from its stopped `make record`, whose buf_ac had ended.

| figure | e044135 | 1: l = 18 | 2: 0.88 pF, l = 14 | 3: l = 16 | 3: l = 17 |
|---|---|---|---|---|---|
| buf_pm at ss_hot_lowrc / ss_cold_lowrc (deg) | 51.7 / 54.8 | 57.8 / 58.7 | 58.8 / 61.7 | 56.5 / 58.6 | 57.2 / 58.8 |
| buf_pm at ff_hot_lowv / ff_cold_highrc / ff_hot_highrc (deg) | 55.4 / 73.3 / 68.5 | | 62.5 / 79.2 / 76.1 | 60.2 / 73.8 / 73.6 | 60.9 / 72.3 / 74.1 |
| buf_pm at tt / ss_cold / ss_hot / ff_hot (deg) | 63.8 / 68.3 / 64.1 / 56.6 | 67.7 / / / 62.3 | 70.9 / 74.8 / 71.6 / 63.7 | 67.7 / 70.7 / 69.3 / 61.2 | 67.8 / 70.1 / 69.9 / 61.8 |
| buf_ugb, worst of the corners and crossings (MHz) | 31.7 (ff_hot_highrc) | | 30.1 (ff_hot_highrc) | 33.2 (ff_hot_highrc) | 33.6 (ff_hot_highrc) |
| model_4096 at tt (%, a tenth worse is 0.575) | 0.523 | 0.606 | 0.551 | 0.558 | 0.582 |
| top at tt: va_err (%, at most 2) | 1.897 | not run | 2.297 | 2.174 | 1.626 |
| top at tt: self-test's / ramp's bound (%) | 1.897 / 1.673 | | 1.366 / 2.297 | 1.461 / 2.174 | 1.393 / 1.626 |
| top at tt: ramp's true VA (V), bus's trough (V) | 0.2289, 0.2307 | | 0.2275, 0.2333 | 0.2278, 0.2329 | 0.2276, 0.2332 |
| top at tt: vx_err (mV) / idd (mA) | 2.10 / 1.208 | | 3.03 / 1.208 | 2.89 / 1.208 | 3.04 / 1.208 |

buf_follow is the same in every attempt (1.24 and 0.85 mV at the two crossings). Attempt 2's
stopped `make mismatch` had given va_err of 2.03 % (ss_cold), 2.24 % (ss_hot) and 1.00 %
(ff_hot) in the nominal runs, each but ff_hot's the ramp's, and 4.11 % in ss_hot's sample 2
against 3 %. The bus's trough is read from the top bench's record of atb over the ramp's
counting window (a scratch script on fujim.rawfile); the ramp's source runs from 0.23 V.

## Scratch runs of the buffer's compensation, 2026-12-26 (early morning)

Scratch copies of commit e044135 with the buffer's XRZ and XCC lines changed, each run with
`signoff sim` from the copy: buf_ac at the crossings named (a copy of the bench with its
transient removed, the AC part as in the bench) and `signoff sim signoff/fujim.toml model_sweep
--corner tt`. Their output folders were lost when the machine was shut down; the figures are
those noted as each run ended. Phase margin is the worst of 0.2 to 0.8 V in.

| change | ss_hot_lowrc (deg) | ss_cold_lowrc (deg) | model_4096 at tt (%) |
|---|---|---|---|
| none (0.8 pF, l = 11; ff_hot_lowv 55.4, ff_cold_highrc 73.3, ff_hot_highrc 68.5 deg, buf_ugb 31.7 MHz there) | 51.7 | 54.8 | 0.523 |
| l = 13 | 53.8 | | |
| l = 15 | 55.7 | | 0.530 |
| l = 16 | 56.5 | | |
| l = 18 (attempt 1; tt 67.7, ff_hot 62.3 deg) | 57.8 | 58.7 | 0.606 |
| l = 19 | 58.2 | | |
| l = 20 | | 57.1 | |
| l = 24 | | 49.9 | |
| 0.96 pF (20 x 24 um), l = 11 (tt 71.4 deg) | 59.0 | | 0.643 |
| second stage at 1.25 x its current | 54.4 | | |
| 0.88 pF (20 x 22 um), l = 14 (attempt 2) | 58.8 | 61.7 | 0.551 |

With l = 18 the model's corner jumps at tt fell from 6.19 to 3.95 mV (peak) and from 8.89 to
6.22 mV (trough), and its VA error over the sweep moved from -0.48 % to +0.01 % at mid-range
and rose to +0.57 to 0.61 % at the sweep's edges.

## CI job, 2026-12-25 (evening)

`.ci/run` on a clean clone of commit 7718990 beside the shared folder (an empty HOME, the
environment cleared but for PATH, PDK_ROOT, PDK and FLOW_HOME, CI=true), from 20:18 to 20:45
UTC, exit 0: `make test took 1620 s` (27 minutes); the whole job took 27 minutes 4 s and 190
CPU-minutes (`time` around it: 188.7 minutes user, 1.2 system). pytest: 204 passed; the
centroid check passed. `signoff run signoff/fujim.toml`: SIGNOFF PASS, lock 2 of 2, spec 23 of
23 items in 1487 s (the stretch row model_4096 noted as missed, 0.523 %), faults 3 of 3 in
111 s. `signoff run signoff/fujim_core.toml`: SIGNOFF PASS, lock, pex, lvs, drc, spec 2 of 2
and faults 1 of 1, area 16448 um2. The top benches took 17 to 19 minutes a corner, against 36
to 38 in the late-afternoon job; the cause was not traced. Every figure equals the record of
the section below to the printed digit (its table holds them).

## Record and mismatch for the datasheet, 2026-12-25 (evening)

Two runs side by side in one clean clone of commit 6e2d6c4, from 18:15 UTC: `make mismatch
JOBS=3` (the top bench at each corner, nominal and four fixed-seed samples, to 19:30) and `make
record JOBS=4` (every other bench of signoff/fujim.toml at its rows' corners and samples, and
`signoff run signoff/fujim_core.toml`, to 19:21). The comparator core is extracted in the top
bench, cmp_thr and cmp_tdec. signoff/fujim_core.toml: SIGNOFF PASS, area 16448 um2.

| row | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|
| va_err (%), nominal | 1.897 | 1.611 | 1.490 | 1.384 |
| vx_err (mV), nominal | 2.095 | 3.189 | 2.215 | 2.348 |
| VA error over every trip level the decisions allow (%) | 1.897 | 2.850 | 1.702 | 2.012 |
| function | 1 | 1 | 1 | 1 |
| idd (mA) | 1.208 | | | |
| model_match (%) | 0.629 | 0.606 | 0.641 | 0.599 |
| cmp_threshold, worst of 12 samples (mV) | 2.27 | 2.18 | 2.40 | 2.58 |
| cmp_decision (ns) | 2.12 | 5.63 | 2.41 | 1.24 |
| buf_ugb (MHz) | 80.5 | 83.6 | 54.0 | 46.6 |
| buf_pm (deg) | 63.8 | 68.3 | 64.1 | 56.6 |
| buf_follow (mV) | | 1.04 | | |
| bus_switch_r (ohm) | 15.8 | 28.5 | 33.9 | 14.4 |
| tri_ota_pm (deg) | 75.3 | 76.5 | 76.6 | 73.6 |
| tri_servo_pm (deg) | 54.0 | 51.4 | 62.1 | 54.7 |
| bias_pm (deg) | 71.9 | 73.8 | 71.2 | 67.3 |
| bias_startup (us) | 2.01 | 3.01 | 3.46 | 1.56 |
| bias_restart (us) | 0 | 0 | 0 | 0 |
| model_4096, stretch (%) | 0.523 | | | |

logic_bench 0 failures, logic_reset 0 unknown outputs, flow_setup 10.02 ns, flow_hold 0.226 ns,
flow_route 0.

Against the late-afternoon CI job, va_err at tt went from 1.673 to 1.897 %: the worst is now
the self-test's, and the ramp's stays 1.673 %; the self-test's change was not traced. idd rose
by 10 uA, the replica gr's. cmp_threshold's worst at each corner fell from between 4.06 and
4.89 mV to between 2.18 and 2.58 mV; these are probably other draws of the same seeds, as
cmp_thr's deck instantiates the bias generator, which gained two devices, ahead of the core
(not checked device by device). model_4096 went from 0.509 to 0.523 % with the block runs'
parameters.

The mismatch samples (VA error %, VX error mV, function):

| corner | sample 1 | sample 2 | sample 3 | sample 4 |
|---|---|---|---|---|
| tt | 1.646, 2.62, 1 | 2.277, 4.05, 1 | 1.952, 1.83, 1 | 1.685, 2.50, 1 |
| ss_cold | failed | 2.219, 3.81, 1 | 1.646, 3.28, 1 | 1.632, 2.70, 1 |
| ss_hot | 2.662, 2.48, 1 | 2.700, 2.31, 1 | 1.113, 2.71, 1 | 1.491, 2.22, 1 |
| ff_hot | 1.880, 2.56, 1 | 1.741, 4.77, 1 | failed | 1.018, 2.66, 1 |

ss_cold sample 1 failed in its block runs (design failure 62) and ff_hot sample 3 on the
co-simulation's time reversal (design failure 63); both whole-circuit simulations had run to
their end. After the two fixes, `make mismatch MISMATCH_CORNERS="ss_cold ff_hot" JOBS=5` in a
clean clone of commit f534466, from 19:40 to 20:15 UTC: the nominal runs and every sample that
had figures give them again to the printed digit. ff_hot sample 3 gives 2.583 %, 2.81 mV,
function 1, with two time reversals of at most 1.89 ps. ss_cold sample 1 gets its crossings
but fails further on: "block runs: no corner jump in [-0.05, 0.05] V gives the measured step"
(design failure 64, open). The record of build/mismatch.csv, both runs together:

| corner | sample 1 | sample 2 | sample 3 | sample 4 |
|---|---|---|---|---|
| tt | 1.646, 2.62, 1 | 2.277, 4.05, 1 | 1.952, 1.83, 1 | 1.685, 2.50, 1 |
| ss_cold | failed | 2.219, 3.81, 1 | 1.646, 3.28, 1 | 1.632, 2.70, 1 |
| ss_hot | 2.662, 2.48, 1 | 2.700, 2.31, 1 | 1.113, 2.71, 1 | 1.491, 2.22, 1 |
| ff_hot | 1.880, 2.56, 1 | 1.741, 4.77, 1 | 2.583, 2.81, 1 | 1.018, 2.66, 1 |

The datasheet's curves were drawn by `make plots` from the first clone's runs.

## Restart, the buffer's range and the core's script, 2026-12-25 (evening)

Scratch runs on the circuit of the commit that moved CGS onto the replica gr (design failure
59), each `signoff sim signoff/fujim.toml BENCH --corner C -j 1`, the four corners side by side
beside a CI job; blocks on their schematics, the comparator core extracted where a bench holds
it.

| figure | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|
| bias_restart: amplifiers' bias, largest move during the 20 us gap (%) | 0.043 | 0.022 | 0.034 | 0.048 |
| bias_restart: t_restart_us, back within 1 % after the restart | 0 | 0 | 0 | 0 |
| bias_restart: io_wait_pct, Io's mean at the end of the 64-cycle wait | -76.9 | -100.0 | -96.5 | +4.2 |
| bias_restart: io_end_pct, Io's mean 15 to 20 us after the restart | -0.002 | +0.002 | +0.002 | -0.012 |
| bias_start: t_start_us | 2.01 | 3.01 | 3.46 | 1.56 |
| bias_loop: pm_deg (row bias_pm) | 71.9 | 73.8 | 71.2 | 67.3 |
| buf_ac: pm_deg, worst of 0.2 to 0.8 V with the core on atb (row buf_pm) | 63.8 | 68.3 | 64.1 | 56.6 |
| buf_ac: phase margin at 0.2 / 0.5 / 0.8 V in (deg) | 66.9 / 65.5 / 63.8 | 72.9 / 71.7 / 68.3 | 69.2 / 66.8 / 64.1 | 71.3 / 57.9 / 56.6 |
| buf_ac: ugb_mhz, worst of 0.2 to 0.8 V (row buf_ugb) | 80.5 | 83.6 | 54.0 | 46.6 |
| buf_ac: follow_err_mv (row buf_follow at ss_cold) | 0.50 | 1.04 | 1.21 | 7.84 |

Before the change, bias_restart moved ib_buf, ib_hi and ib_lo by 10.0 / 10.1 / 12.7 % during
the gap (tt / ss_hot / ff_hot) and held them out of 1 % for 5.5 / 6.3 / 3.8 us after the
restart; at ss_cold they were still 7.9 % off 10 us after it. bias_start gave 1.93 / 2.92 /
3.12 / 1.47 us and bias_loop 62.4 / 68.9 / 66.1 / 57.4 deg (CI job of 2026-12-25, midday).
Without the bias pre-roll the comparator benches read cmp_tdec 2.1175 ns at tt and 5.6313 ns
at ss_cold (5.61 ns in the afternoon's CI job), and cmp_thr's nominal run at tt trips at
0.649867 and 0.349683 V against taps of 0.64946 and 0.34971 V (err_mv 0.41).

The rewritten layout script draws the same core: a flattened, per-layer XOR of its GDS against
the old script's shows no differing polygon on any layer, the only additions being eight labels
on the input pairs' gate nets that the centroid check reads; the extracted netlist is the same
byte for byte. `make layout-check` on it: every pair's centroids (+0.000, +0.000) um apart, end
dummies on every row, 0.3 s. `signoff run signoff/fujim_core.toml -j 2` in a scratch copy:
SIGNOFF PASS, cmp_tdec 5.6147 ns worst at ss_cold, the layout fault (the StrongARM's second
input island copied rather than mirrored) caught by the check, "strongarm: centroids apart by
(-0.790, +0.000) um", while DRC and LVS pass it; 2 min 12 s.

## CI job, 2026-12-25 (late afternoon)

`.ci/run` on a clean clone of commit a5f88df (an empty HOME, the environment cleared but for
PATH, PDK_ROOT and PDK), exit 0: `make test took 2528 s` (42 minutes), on a machine running
nothing else. The top benches took 36 to 38 minutes a corner. `signoff run
signoff/fujim_core.toml`: SIGNOFF PASS, fujim_core.area_um2 16448. `signoff run
signoff/fujim.toml`: SIGNOFF OPEN, spec 17 of 22 items passed, the five failed items being the
logic's and the flow's rows on signoff/pending; faults 2 of 2 caught. Every figure equals the
afternoon job's below to the printed digit (va_err 1.673 / 1.610 / 1.490 / 1.369 %, vx_err
1.968 / 3.168 / 2.217 / 2.346 mV at tt / ss_cold / ss_hot / ff_hot, function 1 at each corner,
idd 1.198 mA, model_match 0.633 / 0 / 0 / 0.599 %), as the circuit and benches are the same.
The CPU time of this job was not recorded.

## CI job, 2026-12-25 (afternoon)

`.ci/run` on a clean clone of commit a30b557 (CI=true, an empty HOME), from 14:40 to 15:52 UTC,
exit 0: `make test took 4263 s` (71 minutes; 514 CPU-minutes in all), over the hour that the
pending list's ci_time row holds. pytest: 106 passed. The two configurations ran side by side.

`signoff run signoff/fujim_core.toml`: SIGNOFF PASS (pex, lvs, drc, spec 2 of 2 in 495 s, the
layout fault caught), fujim_core.area_um2 16448. `signoff run signoff/fujim.toml`: SIGNOFF OPEN,
spec 17 of 22 items passed in 4203 s, the five failed items being the logic's and the flow's
rows on signoff/pending; faults PASS, 2 of 2 (bus_switch's width slip and the buffer's Miller
slip), 35 s. Every figure of the whole circuit equals the scratch runs of the midday section
below to the printed digit (va_err 1.673 / 1.610 / 1.490 / 1.369 %, vx_err 1.968 / 3.168 /
2.217 / 2.346 mV, function 1 at each corner, idd 1.198 mA, model_match 0.633 / 0 / 0 / 0.599 %
at tt / ss_cold / ss_hot / ff_hot), and every other row equals that section's CI job's
(model_4096, a stretch row, 0.509 %). The top benches took 54 to 59 minutes a corner, under
their 100-minute time-out.

## CI job, 2026-12-25 (midday), and the top bench's time

`.ci/run` on a clean clone of commit 48d9d0a (CI=true, an empty HOME), from 11:48 UTC, on a
machine that had restarted since the morning's runs. pytest: 105 passed in 16.9 s. The spec
phase of `signoff run signoff/fujim.toml` took 5040 s and ended in errors: the top bench had
not finished after its 60 minutes at any corner (each whole-circuit ngspice run had used about
52 CPU-minutes by then), so va_err_tt, va_err, vx_err, function_tt, function, idd and
model_match have no figure from it. At ss_cold the model's ramp fit had also diverged (design
failure 58). The job was stopped at 13:29 in the faults phase (the servo fault's four tri_loop
runs); fujim_core.toml did not run. Every other row was measured (the job's
build/signoff/fujim/spec/values.csv):

| row | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|
| cmp_threshold, worst of 12 samples (mV) | 4.15 | 4.06 | 4.46 | 4.89 |
| cmp_decision (ns) | 2.12 | 5.61 | 2.42 | 1.24 |
| buf_ugb (MHz) | 86.0 | 90.3 | 58.9 | 80.7 |
| buf_pm (deg) | 66.4 | 72.6 | 67.7 | 58.7 |
| buf_follow (mV) | | 1.04 | | |
| bus_switch_r (ohm) | 15.8 | 28.5 | 33.9 | 14.4 |
| tri_ota_pm (deg) | 75.3 | 76.5 | 76.6 | 73.6 |
| tri_servo_pm (deg) | 53.1 | 51.4 | 62.9 | 53.7 |
| bias_pm (deg) | 62.4 | 68.9 | 66.1 | 57.4 |
| bias_startup (us) | 1.93 | 2.92 | 3.12 | 1.47 |
| model_4096, stretch (%) | 0.509 | | | |

Wall times of single runs in that job, from each run folder's first and last file (the job ran
up to 16 simulations at once on the 8 cores: four top benches with their block runs beside
cmp_thr's samples): cmp_thr 370 to 470 s a sample at tt (88 s in the morning's runs, five or six
side by side), tri_loop 1371 s at tt (396 s in the morning), cmp_tdec 361 s, bias_loop 427 s,
model_sweep 732 s. The 48 cmp_thr samples held four of the eight slots for 57 minutes.

The whole circuit's cost, from scratch copies of the tt top deck of that job stopped at 8 us
(`ngspice -b`, one thread, `rusage all`), four side by side with other runs:

| variant | time points | CPU s |
|---|---|---|
| as in the bench (ngspice's trtol cut to 1 by the XSPICE bridges, steps at most 0.5 ns) | 36455 | 518 |
| steps at most 1 ns | 30158 | 487 |
| `set xtrtol=7` (the default trtol kept) | 22282 | 334 |
| `set xtrtol=7`, steps at most 2 ns | 11764 | 243 |

About 72 % of the time is the devices' load, 14 % the factorisation. The same deck to 3 us took
90 s alone and 136 to 148 s each with eight copies side by side: the cores slow one another by
about half again. The whole top bench with `set xtrtol=7` at tt (signoff sim, 38 min) gave a
midpoint spread of 8.25 mV during the count against 1.38 mV with the bench as it is, counts
51 / 45 against 50 / 47, and a VA error of 3.78 %, with neither comparator's trip allowed by the
block run: the looser step control changes the servo's sampled midpoint, so the whole circuit
keeps trtol at 1.
With `set xtrtol=2` the whole bench at tt took 46 min 31 s against 49 min 31 s as it is (each
beside five or six other runs): VA error 1.673 % as before, but a midpoint spread of 2.08 mV and
counts 49 / 48; with 3, 42 min 15 s, 2.29 %, 2.35 mV, 49 / 48 and the high trip outside what the
block run allows. Neither saves enough to be worth a whole circuit that reads differently.

Changes made for CI's time: the configurations run side by side (the core's short runs fill
the cores that the long benches' last runs leave idle); the circuit fault that sign-off
reruns at every corner is aimed at bus_switch (a second a corner) and the servo's fault runs
outside CI (`make fault-servo`); the top bench's time-out is 100 minutes.
`make fault-servo` (the servo's slip in a copy, tri_loop at tt): tri_servo_pm not measured
under the fault, no servo_pm_deg printed ("not a regulating loop"), 17 min 19 s.

The top bench on that job's commit with the model's ramp fit of failure 58, in a scratch copy,
`signoff sim signoff/fujim.toml top --corner C -j 1`, tt first and the three other corners
side by side with two more top runs (comparator core extracted, every other block on its
schematic), 48 to 51 minutes each:

| figure | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|
| va_err_pct (the bound) | 1.673 | 1.611 | 1.490 | 1.369 |
| va_err_allowed_pct (every trip the counts allow) | 2.351 | 2.850 | 1.490 | 1.997 |
| trips pinned by the block run, high / low | yes / yes | yes / yes | no / yes | yes / yes |
| trip offsets from the taps, self-test, high / low (mV) | +0.38 / +0.03 | +0.33 / +0.17 | +1.51 / +0.05 | +0.20 / -0.24 |
| vx_err_mv | 1.968 | 3.168 | 2.217 | 2.347 |
| function | 1 | 1 | 1 | 1 |
| counts N1 / N2, self-test | 50 / 47 | 49 / 42 | 48 / 50 | 49 / 52 |
| mid_spread_mv | 1.38 | 1.44 | 1.47 | 1.60 |
| step_mv | 1.67 | 1.13 | -0.62 | 1.30 |
| idd (mA) | 1.198 | 1.037 | 1.070 | 1.410 |
| va_diff_pct (row model_match) | 0.633 | 0 | 0 | 0.599 |
| taps vrp / vrn (V) | 0.64949 / 0.34970 | 0.64953 / 0.34974 | 0.64961 / 0.34977 | 0.64947 / 0.34969 |

At ss_hot the high comparator's block-run trip (0.65000 V) lies outside what the run's counts
allow, so its figure is the worst over every trip they allow. The tt run repeats the morning's
figures to the printed digit.

## Benches made shorter, and the top command bench, 2026-12-25 (late morning)

On commit 7153fcc's circuit (failure 57's triangle: no capacitor on the buffer's input, 2 pF on
the OTA's output; the comparator core as drawn after failure 51), each run
`signoff sim signoff/fujim.toml BENCH --corner tt -j 1` in its own folder, five to six runs
side by side on the 8 cores, comparator core extracted, every other block on its schematic.
Times are wall-clock, each run one thread.

cmp_thr, the new deck (each crossing bracketed by its known lag, one crossing before the period
it reads) against the deck of commit 6a78460 on the same circuit, the kit's fixed seeds:

| figure | sample 1, old deck | sample 1, new deck | sample 2, old deck | sample 2, new deck |
|---|---|---|---|---|
| trip_hi_rise_v | 0.656676 | 0.656666 | 0.655492 | 0.655483 |
| trip_hi_fall_v | 0.644462 | 0.644472 | 0.642833 | 0.642842 |
| trip_lo_rise_v | 0.355498 | 0.355582 | 0.354225 | 0.354311 |
| trip_lo_fall_v | 0.343388 | 0.343404 | 0.341862 | 0.341862 |
| lag_hi_ns / lag_lo_ns | 2.895 / 2.870 | 2.890 / 2.887 | 3.001 / 2.930 | 2.996 / 2.951 |
| err_mv | 1.062 | 1.057 | 1.254 | 1.214 |

Every trip agrees within 0.09 mV (the search's resolution is 0.094 mV). The old deck took
5 min 54 s for the two samples (177 s a sample), the new one 17 min 42 s for all 12 (88 s a
sample): cmp_threshold at tt 4.15 mV worst (sample 8), 0.77 to 4.15 mV over the 12 samples;
the new deck also prints the decision delay of an ordinary decision, tdec_hi_ns 1.06 to 1.11
and tdec_lo_ns 1.06 to 1.11 over the samples.

tri_loop, the new deck (one instance set up by parameters for each run, the twin in a run of
its own, tones from 11.5 us) against the deck of commit 6a78460, at tt:

| figure | old deck | new deck |
|---|---|---|
| ota_pm_deg | 75.30 | 75.30 |
| io_ua / ota_branch_io | 8.253 / 3.089 | 8.252 / 3.089 |
| tri_va_v / tri_vx_v | 0.2464 / 0.5002 | 0.2454 / 0.5006 |
| servo_pm at 50 / 45 / 55 % duty (deg) | 54.11 / 54.17 / 55.03 | 53.10 / 53.80 / 54.07 |
| servo crossover at 50 % (kHz) | 141.3 | 142.3 |
| servo_share at 50 % | 0.494 | 0.499 |
| wall time | 19 min 2 s | 6 min 36 s |

The new deck reads the servo's margin 0.4 to 1.0 deg lower, with its tones from 11.5 us
rather than 16 us, while the midpoint still moves by a few tenths of a mV. The servo fault
(tests/faults/servo_hold_cap_tenfold.patch applied to a copy) through the new deck at tt:
every duty "not a regulating loop" (loop gain 1.6 to 1.9 at the lowest tone), no
servo_pm_deg printed, row tri_servo_pm not measured, as with the old deck; 7 min 4 s.

top, the command bench (the model's block runs beside the whole circuit, then the model), at
tt, 17 min 46 s (21 CPU-minutes): va_err_pct 1.673 (the ramp; the self-test 1.123), the worst
over every trip level each run's counts allow 2.351 %, both comparators pinned by the block
run (thr_hi 0.649866 V, thr_lo 0.349727 V, offsets from the taps +0.38 and +0.03 mV),
vx_err_mv 1.968, function 1, step_mv 1.67, mid_spread_mv 1.38, idd 1.198 mA; counts 50 / 47
(self-test) and 22 / 67 (ramp), the model's 53 / 45 and 22 / 67: va_diff_pct 0.633 (the
self-test; 0 for the ramp). The block runs took 92 s (cmp_thr), 123 s (model_tri) and 20 s
(model_ramp) of CPU. A first launch of this run without build/rtl/fujim_seq.vvp ran its 17
minutes and then failed, as it should, on ngspice's "Unable to open input file".

model_sweep at tt, 4 min 13 s: va_err_pct 0.509 (worst at VX 0.592 V) against model_4096's
stretch limit of 0.5 %, vx_err_mv 1.31 (worst at VX 0.409 V), 186 sweep points.

## Scratch runs of the ramp path, the drawn core and the model, 2026-12-25 (morning)

Made before the machine restarted; their folders were lost with it, and the figures here are
those written down when each run ended. The whole circuit, schematic but for the comparator
core as drawn before failure 51, through the top post-processing of commit 1c541aa (the bound
with the trips pinned by cmp_thr's nominal run):

| circuit | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|
| 1 pF on the buffer's input, 1 pF on the OTA's output: va_err bound (%) | 2.12 | 2.57 | | |
| the buffer's input capacitor removed, the OTA's raised to 2 pF: va_err bound (%) | 1.68 | 2.23 | 1.49 | 1.26 |
| the same: step_mv | 1.7 | 1.1 | -0.6 | 1.3 |

With the buffer's input capacitor removed alone the triangle's corner step at the bus was
13 mV at tt. tri_loop (deck of commit 6a78460) with 2 pF on the OTA's output at ff_hot:
ota_pm_deg 73.6, servo_pm_deg 54.95. The drawn core after failure 51 (the layout's own runs,
signoff/fujim_core.toml and cmp_tdec on the extracted and the schematic core): static trips at
tt 0.649463 and 0.349678 V extracted against 0.649502 and 0.349678 V schematic; summed drain
areas in the extraction equal to the drawn ones (hi d1 and d2 46.40 um2, lo 29.00 um2);
core_decision 2.116 / 5.615 / 2.421 / 1.242 ns at tt / ss_cold / ss_hot / ff_hot; preamp
bandwidth at tt 51.4 MHz (high) and 53.3 MHz (low); the core's box 176.33 x 93.28 um.

The model (on the circuit before failure 57): va_diff at tt -0.63 % (self-test) and +0.61 %
(ramp) as signed differences, at ss_cold +0.61 % and 0.00 % with a decision delay standing in
for cmp_thr's; model_sweep at tt 0.67 % (worst at VX 0.591 V), vx 1.11 mV. The buffer's planted
fault (tests/faults/buf_miller_cap_on_gate.patch): buf_pm 44.4 / 46.8 / 45.9 / 41.0 deg against
66.4 / 72.6 / 67.7 / 58.7 clean, and the model's parameters moved under it at tt: the
triangle's corner jump at the peak 5.2 to 11.9 mV and at the trough 8.3 to 15.8 mV, the ramp
path's lag 1.09 to 1.26 ns, model_sweep's VA error 0.67 to 1.61 %.

## CI job, 2026-12-25 (early morning)

`.ci/run` on a clean clone of commit 5163600 (CI=true, an empty HOME), from 02:09 to 03:27
UTC; `make test took 4659 s`, exit 0. pytest: 56 passed. The comparator core is the one
build/gds/fujim_core.gds that the job drew, extracted by sign-off (Magic, capacitances only);
the top, cmp_tdec and cmp_thr decks simulate it, every other block its schematic (sign-off's
table labels these rows "met on the schematic", as the bias, the bus switch and the standard
cells have no layout).

`signoff run signoff/fujim.toml`: SIGNOFF OPEN, spec 16 of 22 items passed (3164 s), the six
failed items being the rows on signoff/pending (model_match, logic_bench, logic_reset,
flow_setup, flow_hold, flow_route: not built); faults PASS, 1 of 1 (1377 s). Figures from
build/signoff/fujim/spec/values.csv:

| row | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|
| va_err_tt (%) | 1.44 | | | |
| va_err (%) | 1.44 | 1.88 | 1.83 | 1.22 |
| vx_err (mV) | 2.45 | 2.76 | 1.89 | 1.93 |
| function | 1 | 1 | 1 | 1 |
| idd (mA) | 1.197 | | | |
| cmp_threshold, worst of 12 samples (mV) | 3.41 | 3.06 | 3.74 | 4.71 |
| cmp_decision (ns) | 1.99 | 5.38 | 2.29 | 1.16 |
| buf_ugb (MHz) | 86.0 | 90.3 | 58.9 | 80.7 |
| buf_pm (deg) | 66.4 | 72.6 | 67.7 | 58.7 |
| buf_follow (mV) | | 1.04 | | |
| bus_switch_r (ohm) | 15.8 | 28.5 | 33.9 | 14.4 |
| tri_ota_pm (deg) | 63.9 | 66.3 | 66.2 | 61.1 |
| tri_servo_pm (deg) | 54.3 | 52.6 | 62.9 | 55.0 |
| bias_pm (deg) | 62.4 | 68.9 | 66.1 | 57.4 |
| bias_startup (us) | 1.93 | 2.92 | 3.12 | 1.47 |

`signoff run signoff/fujim_core.toml`: SIGNOFF PASS; drc, lvs and pex passed, core_decision
1.99 / 5.38 / 2.29 / 1.16 ns (tt / ss_cold / ss_hot / ff_hot) on the extracted core, the
planted layout fault caught, fujim_core.area_um2 15693. Neither run compared the lock: the
clone had no locked copy beside it. `signoff lock` in the checkout at 03:29: LOCK PASS, 0 of 2
locked files missing or changed.

## Mismatch-hardened servo and sampling windows, 2026-12-24 (night)

On the circuit of FUJIM design failures, 48 (the integral pair regular-Vt and large, the
closing ramps long, the share later), with cmp_tdec and cmp_thr taking the bias pre-roll from
benches/bias_preroll.inc and .ngs. Each run `signoff sim signoff/fujim.toml BENCH --corner C`,
in its own folder (--out), comparator core extracted, every other block on its schematic.

A first launch at 23:03 put 21 simulations on the 8 cores (the runs below, the five
crossings and `make mismatch JOBS=4`); sign-off's 60-minute time-out ended every one of them
before it finished, and none gave a row. They were started again as follows.

`cmp_tdec --corner tt -j 1` at 23:04, beside the first launch: tdec_ns 1.99 (1.99 before the
pre-roll moved into its own file).

`tri_loop -j 1` at the four corners side by side from 00:10, beside the two `top` runs below
and `make mismatch JOBS=2`, schematic:

| figure | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|
| tri_loop.ota_pm_deg | 63.9 | 66.3 | 66.2 | 61.1 |
| tri_loop.servo_pm_deg (worst of 45, 50, 55 % duty) | 54.3 | 52.6 | 62.9 | 55.0 |
| servo_pm at 45 / 50 / 55 % duty (deg) | 54.4 / 54.3 / 55.2 | 52.6 / 53.0 / 55.3 | 63.3 / 62.9 / 63.5 | 55.3 / 55.0 / 55.6 |
| servo crossover at 50 % (kHz) | 142 | 154 | 108 | 128 |
| servo_share at 45 / 50 / 55 % duty | 0.27 / 0.50 / 0.71 | 0.27 / 0.49 / 0.68 | 0.26 / 0.50 / 0.76 | 0.27 / 0.47 / 0.70 |
| ota_branch_io | 3.09 | 1.83 | 2.62 | 5.28 |

`top -j 1` at ss_cold and ss_hot from 00:10; `make mismatch JOBS=2` from 00:14 (two at a
time at each of tt and ff_hot, the kit's fixed seeds, about 30 minutes a run), whose nominal
runs give tt and ff_hot:

| figure | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|
| top.va_err_pct | 1.44 | 1.88 | 1.83 | 1.22 |
| top.vx_err_mv | 2.45 | 2.76 | 1.89 | 1.93 |
| top.function_ok | 1 | 1 | 1 | 1 |
| top.idd_ma | 1.197 | 1.036 | 1.069 | 1.409 |
| top.mid_spread_mv | 2.00 | 0.93 | 1.54 | 1.07 |
| top.tri_va_v / tri_vx_v | 0.2441 / 0.5019 | 0.2332 / 0.5041 | 0.2430 / 0.4991 | 0.2490 / 0.4975 |
| self-test N1/N2 | 51/48 | 49/42 | 49/50 | 50/52 |
| ramp N1/N2 | 22/68 | 23/66 | 21/68 | 20/69 |

The mismatch samples, every one of them (`make mismatch`, build/mismatch.log):

| run | va_err_pct (self-test / ramp estimate) | vx_err_mv | function_ok | self-test N1/N2 | ramp N1/N2 | triangle VA / VX at the bus (V) | mid_spread_mv |
|---|---|---|---|---|---|---|---|
| tt, nominal | 1.44 (0.11 / 1.44) | 2.45 | 1 | 51/48 | 22/68 | 0.2441 / 0.5019 | 2.00 |
| tt, sample 1 | 1.74 (-0.27 / 1.13) | 1.97 | 1 | 52/36 | 25/64 | 0.2296 / 0.5127 | 1.92 |
| tt, sample 2 | 2.95 (0.94 / 2.95) | 2.45 | 1 | 59/53 | 26/66 | 0.2647 / 0.5045 | 2.21 |
| tt, sample 3 | 2.56 (-0.75 / 2.56) | 1.76 | 1 | 52/45 | 26/66 | 0.2431 / 0.5058 | 1.67 |
| tt, sample 4 | 2.01 (-0.82 / 1.40) | 2.03 | 1 | 53/52 | 22/68 | 0.2564 / 0.5014 | 1.41 |
| ff_hot, nominal | 1.22 (0.07 / -0.14) | 1.93 | 1 | 50/52 | 20/69 | 0.2490 / 0.4975 | 1.07 |
| ff_hot, sample 1 | 1.32 (-0.95 / 0.71) | 1.39 | 1 | 51/41 | 24/65 | 0.2368 / 0.5090 | 1.62 |
| ff_hot, sample 2 | 1.92 (0.41 / 1.92) | 3.96 | 1 | 56/57 | 24/68 | 0.2680 / 0.5013 | 1.78 |
| ff_hot, sample 3 | 1.14 (0.51 / 0.53) | 1.58 | 1 | 52/50 | 24/66 | 0.2478 / 0.5027 | 1.55 |
| ff_hot, sample 4 | 2.11 (-0.44 / 2.11) | 1.80 | 1 | 52/56 | 22/71 | 0.2606 / 0.4969 | 1.71 |

va_err_pct is the row's figure, the worst that the post-processing finds for either counting
run; in brackets are the self-test's and the ramp's own VA errors. function_ok is 1 in every
sample (the self-test and ramp runs read Go, the narrowed limits NoGo), and every VA and VX
error is within va_err (3 %) and vx_err (20 mV). The worst VA error, 2.95 % in tt sample 2,
is the ramp's, as is the nominal's 1.44 %: each comparator's untrimmed offset moves the
window, and 1 mV on one threshold is a third of a per cent of VA on the 300 mV window (the
self-test's counts put sample 2's effective thresholds 2.0 mV under VR+ and 1.7 mV over VR-).
Three of the four tt samples are above the 2 % that va_err_tt sets for the nominal circuit at
tt. The triangle's midpoint at the bus stayed within 13 mV of vcm in every sample (tt sample 1
at 0.5127 V, where the circuit before the change put it 40 mV high) and its amplitude within
0.230 to 0.268 V.

`make crossings CROSSING_BENCHES=tri_loop` from 00:58 (the five crossings side by
side, beside the last runs of `make mismatch`; 25 to 46 minutes each), schematic. Every row
met; the comparator, buffer, bus-switch and bias benches were not run again (those blocks
did not change; their crossing figures are in the sections below):

| figure | ss_cold_lowrc | ss_hot_lowrc | ff_cold_highrc | ff_hot_highrc | ff_hot_lowv |
|---|---|---|---|---|---|
| tri_loop.ota_pm_deg | 59.1 | 60.2 | 67.9 | 67.1 | 61.4 |
| tri_loop.servo_pm_deg (worst of 45, 50, 55 %) | 51.2 | 60.1 | 50.4 | 56.4 | 55.6 |
| servo_pm at 45 / 50 / 55 % duty (deg) | 51.2 / 51.5 / 52.7 | 60.1 / 60.4 / 60.7 | 50.5 / 50.4 / 51.4 | 56.4 / 57.0 / 57.2 | 56.2 / 55.6 / 56.2 |
| servo_share at 45 / 50 / 55 % duty | 0.27 / 0.48 / 0.68 | 0.27 / 0.49 / 0.76 | 0.28 / 0.48 / 0.69 | 0.27 / 0.47 / 0.72 | 0.26 / 0.47 / 0.70 |
| ota_branch_io | 3.17 | 4.52 | 2.14 | 3.01 | 5.10 |

Scratch runs, schematic (copies of tri_loop with one servo instance at 50 % duty and no tones,
not part of the project), six mismatch samples at tt for each of four variants of the circuit
(FUJIM design failures, 48).

## The servo's fast boost and the comparator benches' bias, 2026-12-24 (evening)

On commit d89be6b (the integral path's fast boost from io's diode; cmp_tdec and cmp_thr start
the bias in its running state; cmp_thr searches +-24 mV). Each run `signoff sim
signoff/fujim.toml BENCH --corner C -j 1`, in its own folder (--out), with up to ten
simulations sharing the 8 cores.

`top` at the four corners side by side from 16:29 (26 to 32 minutes each), comparator core
extracted, every other block on its schematic:

| figure | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|
| top.va_err_pct | 1.44 | 1.88 | 1.83 | 1.37 |
| top.vx_err_mv | 2.45 | 2.76 | 2.15 | 2.24 |
| top.function_ok | 1 | 1 | 1 | 1 |
| top.idd_ma | 1.198 | 1.037 | 1.068 | 1.409 |
| top.mid_spread_mv | 0.71 | 0.97 | 1.29 | 2.18 |
| top.tri_va_v / tri_vx_v | 0.2436 / 0.5039 | 0.2332 / 0.5031 | 0.2426 / 0.5084 | 0.2494 / 0.5057 |
| self-test N1/N2 | 52/46 | 48/43 | 53/45 | 53/48 |
| ramp N1/N2 | 22/68 | 23/66 | 21/68 | 20/69 |

`tri_loop` at the four corners side by side from 16:29, schematic:

| figure | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|
| tri_loop.ota_pm_deg | 63.9 | 66.4 | 66.2 | 61.3 |
| tri_loop.servo_pm_deg (worst of 45, 50, 55 % duty) | 53.9 | 52.2 | 62.7 | 54.3 |
| servo_pm at 45 / 50 / 55 % duty (deg) | 54.3 / 54.0 / 53.9 | 52.2 / 52.2 / 53.0 | 62.7 / 63.0 / 63.8 | 54.3 / 54.6 / 55.5 |
| servo crossover at 50 % (kHz) | 143 | 156 | 110 | 132 |
| servo_share at 45 / 50 / 55 % duty | 0.28 / 0.50 / 0.71 | 0.28 / 0.50 / 0.72 | 0.27 / 0.50 / 0.76 | 0.30 / 0.47 / 0.69 |
| ota_branch_io | 3.09 | 1.83 | 2.62 | 5.28 |

`cmp_tdec` one corner after another (15:52 to 16:15), comparator core extracted: tdec_ns 1.99
(tt), 5.38 (ss_cold), 2.29 (ss_hot), 1.16 (ff_hot). At ss_cold the same bench without the
bias pre-roll gave 10.75 ns, and with the bias of commit c9175e7 5.66 ns (FUJIM design
failures, 46).

`cmp_thr --samples 12 -j 3` at ss_cold (from 15:57), then `-j 2` at tt, ss_hot and ff_hot
one after another, comparator core extracted: worst err_mv 3.06 (ss_cold, sample 7), 3.41
(tt, sample 7), 3.74 (ss_hot, sample 7), 4.71 (ff_hot, sample 7). Every one of the 48 runs gave a figure; before the
change, ss_cold sample 12 gave none (its rising and falling trips lay 16 mV either side of
the tap, a lag of about 10 mV, while its threshold, their mean, was within 5 mV).

The planted fault tests/faults/servo_hold_cap_tenfold.patch applied to a copy of the tree
(`patch -p1`), then `signoff sim signoff/fujim.toml tri_loop --corner tt` from 17:04:
tri_servo_pm 28.0 deg against the row's 45 (53.9 deg without the fault), so sign-off can count
the fault as caught.

Scratch runs, schematic (a copy of tri_loop with one servo instance and no tones, not part
of the project): the 45 % and 55 % instances at tt, ss_hot and ff_hot (FUJIM design failures, 47), and
the 50 % instance over six mismatch samples at tt (FUJIM design failures, 45).

## Mismatch, 2026-12-24 (evening, two samples)

On commit d89be6b: `signoff sim signoff/fujim.toml top --corner C --samples 2 -j 2 --out
build/mismatch/C` at tt and ff_hot side by side from 17:31 (about 45 minutes), the kit's fixed
seeds, comparator core extracted. Samples 3 and 4 of `make mismatch` were not run.

| run | va_err_pct | vx_err_mv | function_ok | self-test N1/N2 | triangle VA / VX at the bus (V) |
|---|---|---|---|---|---|
| tt, nominal | 1.44 | 2.45 | 1 | 52/46 | 0.2436 / 0.5039 |
| tt, sample 1 | 1.65 | 2.33 | 0 | 68/19 | 0.2293 / 0.5442 |
| tt, sample 2 | 1.69 | 1.85 | 1 | 62/50 | 0.2644 / 0.5123 |
| ff_hot, nominal | 1.37 | 2.24 | 1 | 53/48 | 0.2494 / 0.5057 |
| ff_hot, sample 1 | 1.13 | 2.33 | 0 | 70/23 | 0.2372 / 0.5434 |
| ff_hot, sample 2 | 1.21 | 2.51 | 1 | 63/50 | 0.2686 / 0.5154 |

The monitor's own VA and VX errors stay within their rows in every sample; in sample 1 the
triangle's midpoint sits 40 mV high at both corners (35 mV before the servo's boost was
mended), so the self-test's N2 falls under its limit and it reads NoGo (FUJIM design failures,
45). Sample 2 passes, with the triangle's amplitude 8 to 10 % above nominal.

## Triangle loops and comparators at the crossings, 2026-12-24 (evening)

On commit d89be6b. `make crossings CROSSING_BENCHES=tri_loop` from 17:12 (the five crossings
side by side, 31 to 47 minutes each beside up to nine other simulations), and `signoff sim
crossings/fujim_crossings.toml cmp_tdec --corner C` one crossing after another from 17:13
(comparator core extracted), then cmp_thr as below. Every row met:

| figure | ss_cold_lowrc | ss_hot_lowrc | ff_cold_highrc | ff_hot_highrc | ff_hot_lowv |
|---|---|---|---|---|---|
| tri_loop.ota_pm_deg | 59.1 | 60.2 | 67.9 | 67.3 | 61.5 |
| tri_loop.servo_pm_deg (worst of 45, 50, 55 %) | 50.3 | 59.5 | 48.7 | 54.2 | 55.1 |
| servo_pm at 45 / 50 / 55 % duty (deg) | 50.3 / 50.6 / 50.7 | 60.4 / 59.5 / 60.6 | 49.9 / 48.7 / 51.1 | 54.2 / 56.4 / 56.0 | 55.1 / 55.9 / 56.0 |
| servo_share at 45 / 50 / 55 % duty | 0.28 / 0.49 / 0.70 | 0.28 / 0.50 / 0.76 | 0.28 / 0.48 / 0.69 | 0.31 / 0.48 / 0.70 | 0.30 / 0.48 / 0.69 |
| ota_branch_io | 3.16 | 4.52 | 2.14 | 3.01 | 5.10 |
| cmp_tdec.tdec_ns | 5.14 | 2.18 | 1.61 | 1.28 | 1.56 |
| cmp_thr.err_mv (worst of 12 samples) | 2.87 | 3.53 | 3.43 | 4.77 | 4.23 |

cmp_thr: `signoff sim crossings/fujim_crossings.toml cmp_thr --corner C --samples 12 -j 3`
from 17:59, two crossings at a time (ff_hot_lowv from 18:33 with `-j 6`), comparator core
extracted; every one of the 60 runs gave a figure, the worst each time in sample 7.

## The whole circuit at the four corners, 2026-12-24

`signoff sim signoff/fujim.toml top --corner C -j 1`, the four corners side by side from
08:17, on commit 28398a5 (the triangle as landed, except that vref's replica was still fed from
ind3; that change, commit 9c156ab, moves only vref's start). Each run took 26 to 28 minutes
beside the others.

| figure | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|
| top.va_err_pct (worst of self-test and ramp, over the phase sweep) | 1.44 | 1.88 | 1.83 | 1.29 |
| top.vx_err_mv | 2.45 | 2.76 | 1.89 | 2.63 |
| top.function_ok | 1 | 1 | 1 | 1 |
| top.idd_ma | 1.197 | 1.036 | 1.067 | 1.408 |
| top.mid_spread_mv (self-test midpoint over the count) | 0.82 | 1.82 | 2.56 | 2.88 |
| top.tri_va_v / tri_vx_v (self-test, at the bus) | 0.2436 / 0.5007 | 0.2337 / 0.4957 | 0.2432 / 0.5131 | 0.2492 / 0.5013 |
| top.step_mv (corner step at the bus) | 1.13 | 0.45 | -1.33 | 0.93 |
| self-test N1/N2 | 50/48 | 44/47 | 56/43 | 51/50 |
| ramp N1/N2 | 22/68 | 23/66 | 21/68 | 20/69 |

`signoff sim signoff/fujim.toml tri_loop --corner C -j 1`, tt and ss_cold from 08:29, ss_hot
and ff_hot from 08:34, on commit 28398a5, 20 to 25 minutes each:

| figure | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|
| tri_loop.ota_pm_deg (worse of the two multiplexer states) | 63.9 | 66.4 | 66.3 | 61.4 |
| tri_loop.servo_pm_deg (worst of 45, 50, 55 % duty) | 54.1 | 52.3 | no value | 46.1 |
| servo_pm at 50 % duty (deg), crossover (kHz) | 54.1, 143 | 52.3, 156 | 61.4, 111 | 52.2, 132 |
| servo_share at 50 % duty | 0.497 | 0.505 | 0.505 | 0.496 |
| ota_branch_io (smaller OTA branch against Io) | 3.09 | 1.83 | 2.62 | 5.28 |

At ss_hot the 45 % and 55 % instances give loop gains of 0.85 and 0.75 at the lowest tone and
no margin (FUJIM design failures, 44). `signoff sim signoff/fujim.toml bias_start --corner
ss_cold` and `bias_loop --corner ss_cold` (07:07, bias as landed): t_start_us 2.92 (Io the
slowest output, peak 0.7 % over its final value), bias_pm 68.9 deg.

## Mismatch, 2026-12-24 (incomplete)

`make mismatch JOBS=2` from 10:08, on commit 9c156ab (the triangle as landed): `signoff sim
signoff/fujim.toml top --corner C --samples 4 -j 2` at tt and ff_hot side by side, the
kit's fixed seeds. The run was stopped at 10:58, with the first mismatch sample done at each
corner, to give the CI job the machine's cores; samples 2 to 4 were not run.

| run | va_err_pct | vx_err_mv | function_ok | self-test N1/N2 | triangle VX at the bus (V) |
|---|---|---|---|---|---|
| tt, nominal (no mismatch) | 1.44 | 2.45 | 1 | 50/47 | 0.5020 |
| tt, sample 1 | 1.65 | 2.32 | 0 | 64/24 | 0.5362 |
| ff_hot, nominal (no mismatch) | 1.83 | 2.36 | 1 | 51/50 | 0.5020 |
| ff_hot, sample 1 | 2.62 | 3.35 | 0 | 66/27 | 0.5366 |

In sample 1 the monitor's own VA and VX errors stay within their rows, but the triangle's
midpoint sits 35 mV high at both corners, so the self-test counts N2 below its limit and reads
NoGo: function fails (FUJIM design failures, 45).

## Triangle loops at the crossings, 2026-12-24 (no figure)

`make crossings CROSSING_BENCHES=tri_loop` from 10:08, the five crossings side by side: every
run reached tri_loop's 30-minute limit (15 simulations then shared the 8 cores with the
mismatch runs and, from 10:44, the CI job), so tri_ota_pm and tri_servo_pm have no figure at
any crossing. Not re-run yet.

## Crossings, 2026-12-24

`make crossings` with CROSSING_BENCHES restricted, as named, each crossing of
crossings/fujim_crossings.toml (ss_cold_lowrc, ss_hot_lowrc: ss at 1.71 V with res and cap low;
ff_cold_highrc, ff_hot_highrc: ff at 1.89 V with res and cap high; ff_hot_lowv: ff at 1.71 V and
125 C, res and cap low). Comparator, buffer and switch benches from 07:22 (one crossing after
another, `-j 3`); bias benches from 09:25 (crossings side by side). Every row met:

| row (figure) | ss_cold_lowrc | ss_hot_lowrc | ff_cold_highrc | ff_hot_highrc | ff_hot_lowv |
|---|---|---|---|---|---|
| buf_ugb (MHz) | 127.3 | 83.8 | 89.8 | 56.9 | 78.4 |
| buf_pm (deg) | 59.3 | 55.4 | 75.4 | 70.6 | 58.3 |
| buf_follow (mV) | 1.25 | 0.84 | 0.52 | 8.75 | 4.40 |
| bus_switch_r (ohm) | 28.5 | 33.9 | 8.4 | 14.4 | 21.5 |
| cmp_decision (ns, extracted core) | 5.30 | 2.21 | 1.63 | 1.27 | 1.58 |
| cmp_threshold (mV, worst of 12 samples, extracted core) | 5.07 | 4.44 | 4.34 | 4.87 | 4.55 |
| bias_startup (us) | 1.96 | 1.42 | 2.23 | 2.86 | 1.62 |
| bias_pm (deg) | 52.2 | 67.3 | 57.9 | 66.6 | 61.5 |

## signoff run signoff/fujim.toml, 2026-12-23 23:04 UTC (first cut, schematic only, superseded)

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
