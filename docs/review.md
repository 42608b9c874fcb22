# FUJIM design-review table

Each finding of the plan's design review (FUJIM design review of the plan, serious findings R1
to R12 and the minor findings) with the test or run of this project that covers it, or its
pending entry. Bench figures come from `signoff run signoff/fujim.toml` (schematic netlists);
the second review's cases are in "FUJIM: cases from the second review of the plan".

| finding | what the project does | covered by |
|---|---|---|
| R1 corner step Io/Gm | Rz (res_high_po) in series with the integrating MIM cap; the triangle's OTA biased from a constant-gm beta-multiplier on res_high_po (second review, case 1) so that 1/Gm tracks Rz; vcm decoupled on the ladder | top bench prints `step_mv` (corner step at the bus) and `tri_va_v` at every corner; tri_loop prints `step_mv` at the integrator output. The model's corner-step parameter: pending (`model`) |
| R2 NAND latch after a p-input StrongARM | NOR SR latch (ip/fujim_srlatch.spice) | cmp_tdec prints `hold_hi_ok`, `hold_lo_ok`: q held through a whole reset half-cycle, both decisions |
| R3 servo as a second integrator | PI servo on the pull sink, with a fast-acquisition mode | tri_loop `servo_pm_deg` measured in transient with the triangle running, every corner; at 45 % and 55 % tclk duty where tri_loop prints them |
| R4 hi/lo registered on the launching edge | the sequencer runs on the falling clk edge | tests/seq_tb.sv (counts of a known pattern); the logic bench at the window edges and flow_hold/flow_setup: pending (`logic`, `flow`) |
| R5 cmp_tdec overdrive from the tap | cmp_tdec finds each trip point in the run, then steps to trip ± 1 mV, both polarities, both comparators; fails when no trip is found | cmp_tdec at every corner (row cmp_decision, held on the extracted core: pending until the core is drawn) |
| R6 VA following 1/(R·C) | switched-capacitor Io (vcm across a switched MIM), VA a ratio of MIM caps | top bench `tri_va_v` at every corner; the crossing run (slow, cold, low passives): pending (`crossings`) |
| R7 servo settling and hand-typed initial conditions | SETTLE phase with `fast`, tclk-activity check setting err, top bench from a supply ramp with no initial condition | top bench at every corner (`chk_fast_settle`, `chk_busy_settle`, `function_ok`); tests/seq_tb.sv stops tclk and checks err and go; the logic bench's tclk-stopped case: pending (`logic`) |
| R8 model_match on quantization | va_diff_pct on quantization-free VAs from each side's own decisions (second review, case 4) | pending (`model`): the model is not built |
| R9 typical VA budget over 2 % | budget carries quantization at its worst case; Rz nulls step and rounding | tests/test_budget.py reproduces 1.05 %, 1.31 % (0.1 mV steps over ±2 %) and 1.54 %, and 0.69·slope·τ |
| R10 buffer headroom at ss_cold | pfet_01v8_lvt pair in its own n-well tied to its source, folded first stage | buf_ac prints `tail_headroom_v` at 0.8 V in and `follow_err_mv` over 0.2-0.8 V at every corner |
| R11 mismatch areas | preamp pairs sized for σ ≤ 2 mV, StrongARM pairs of pfet_01v8, ≥ 10 pF MIM on vrp and vrn | cmp_thr over 12 fixed-seed samples at every corner; cmp_thr prints the tap glitch per clock |
| R12 simulation and CI time | run table of the plan; circuit faults aimed at short benches | the time of one top run at ss_hot and of the whole CI run are in "FUJIM run record" |
| minor: bias follower headroom at ss_cold | pfet pass devices in the bias loops | bias_start at every corner |
| minor: swapped N1/N2 hidden by centred stimuli | the ramp is off-centre (VX 0.46 V); the estimator's tests run the VX = 0.2 V case in both orders | tests/test_estimator.py; top bench `vx_ramp_v` |
| minor: buffer at PM 60° needs more current | 850 µA budget, Rz takes the rounding | buf_ac `idd_ua`, top bench `idd_ma` |
