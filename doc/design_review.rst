FUJIM design-review table
=========================

The plan was reviewed twice before design work, and the first cut of the whole circuit once
after its first complete sign-off run, and once more after the corners were closed and the
comparator core was drawn. Each finding is listed below with its failing case, its severity,
what was done about it, and the test or run that covers it. R1 to R12 and the minor findings
come from the review of the plan, C1 to C5 from the second review of the plan, F1 to F13 from
the review of the first cut, and F14 to F23 with the third review's minor findings from the
review of the closed corners and the drawn core; the last two rows are faults found later, at
a crossing of the specification's ranges and in the datasheet's operating rules. Figures of the
runs named here are in the FUJIM run record, and design failures met on the way are in FUJIM
design failures. The figures quoted for
F1 to F6 and F8 come from its section "Mismatch-hardened servo and sampling windows,
2026-12-24 (night)" (tri_loop on the schematic; the top bench and the mismatch samples on the
extracted comparator core, every other block on its schematic), whose rows the CI job of
2026-12-25 repeated to the printed digit (section "CI job, 2026-12-25 (early morning)"); F4's start-up times
come from that CI job at the corners and from section "Crossings" at the crossings (bias
benches on the schematic).

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Finding
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - R1
     - The OTA's 1/Gm steps the triangle outward by 2 Io/Gm at every reversal: 17 to 28 mV,
       a VA error of -4 to -7 %.
     - serious
     - Rz in series with the integrating capacitor, the OTA biased constant-gm from
       res_high_po so that Rz tracks 1/Gm, vcm decoupled on the ladder.
     - top prints ``step_mv`` at the bus at every corner; the model's corner jumps
       (``tri_jump_peak``, ``tri_jump_trough``) come from the model's triangle deck at each
       corner, and the buffer's planted fault moves them.
   * - R2
     - A NAND latch after a p-input StrongARM forces hi = lo = 1 during every reset.
     - serious
     - NOR SR latch, which holds while both inputs are low.
     - cmp_tdec prints ``hold_hi_ok`` and ``hold_lo_ok`` through a whole reset half-cycle.
   * - R3
     - A gm-C servo on the pull sink is a second integrator: phase margin near 0 deg.
     - serious
     - PI servo with its zero below crossover and a ripple pole above it.
     - tri_loop ``servo_pm_deg`` in transient with the triangle running, at 45, 50 and 55 %
       tclk duty, every corner (row tri_servo_pm).
   * - R4
     - hi and lo registered on the rising edge that launches the next decision.
     - serious
     - The sequencer runs on the falling clk edge.
     - tests/seq_tb.sv counts a known pattern; the logic bench at the decision window's edges
       and the flow's hold and setup slack are pending (``logic``, ``flow``).
   * - R5
     - cmp_tdec set its 1 mV overdrive from the tap, not from the trip point.
     - serious
     - The bench finds each trip point first, then steps to trip +- 1 mV, both polarities,
       both comparators, and fails when no trip is found.
     - cmp_tdec at every corner (row cmp_decision, and core_decision on the extracted core).
   * - R6
     - VA followed 1/(R C): 0.185 to 0.34 V over corners.
     - serious
     - Io from a switched-capacitor V-to-I, so that VA is a ratio of MIM capacitors.
     - top ``tri_va_v`` at every corner; tri_loop ``tri_va_v`` at the crossings with low
       passives (``make crossings``).
   * - R7
     - The servo needed 50 to 100 us to settle against a 3.2 us wait, hidden by an initial
       condition.
     - serious
     - SETTLE with fast acquisition, a tclk-activity check that sets err, and a top bench
       from a supply ramp with no initial condition.
     - top at every corner (``chk_fast_settle``, ``mid_spread_mv``, ``function_ok``);
       tests/seq_tb.sv stops tclk and checks err and go.
   * - R8
     - model_match could fail on quantization alone.
     - serious
     - Superseded by C4: both sides report their own 256-count VA at the same sampling phase.
     - top ``va_diff_pct`` at every corner (row model_match).
   * - R9
     - The typical VA budget was over 2 % (quantization is 1.31 % near 0.25 V, not 1.05 %).
     - serious
     - The budget carries quantization at its worst case; Rz takes the corner step and the
       rounding.
     - tests/test_budget.py reproduces 1.05, 1.31 and 1.54 %.
   * - R10
     - Buffer tail headroom at ss_cold was 0.13 V, not 0.25 V.
     - serious
     - pfet_01v8_lvt pair in its own well, folded first stage, near weak inversion.
     - buf_ac ``tail_headroom_v`` and ``follow_err_mv`` (row buf_follow at ss_cold).
   * - R11
     - The preamp plan did not carry the device areas that the mismatch split needs.
     - serious
     - Preamp pairs sized for sigma of 2 mV or less, StrongARM pairs of pfet_01v8, 10 pF or
       more on each tap.
     - cmp_thr over 12 fixed-seed samples at every corner (row cmp_threshold).
   * - R12
     - The run table did not fit CI's 30 minutes.
     - serious
     - Circuit faults aim at short benches; one whole-circuit run a corner serves the main
       figures and the model's comparison (F23).
     - The time of a top run and of each CI run in the run record.
   * - minor 1
     - An nfet follower in the bias needs more gate than a 5T OTA gives at ss_cold.
     - minor
     - pfet pass devices.
     - bias_start at every corner.
   * - minor 2
     - Swapped N1 and N2 moved VX by less than 20 mV with centred stimuli.
     - minor
     - The ramp is off-centre (VX 0.46 V); the estimator's tests run the VX = 0.2 V case of
       the reference technique in both orders.
     - tests/test_estimator.py, tests/test_top_post.py (swapped counts).
   * - minor 3
     - A buffer at 60 deg of margin and 70 MHz needs 1.15 to 1.3 mA.
     - minor
     - 60 MHz at 55 to 62 deg within 850 uA, with Rz taking the rounding.
     - buf_ac ``idd_ua``, top ``idd_ma`` (row idd).
   * - C1
     - A vcm/R bias leaves the OTA's 1/Gm with the thermal voltage, so Rz nulled at 27 C
       leaves several mV of corner step at 125 C.
     - serious
     - The OTA is biased from a beta-multiplier on res_high_po with devices like its input
       pair, with its own start-up.
     - top ``step_mv`` and ``va_err_pct`` at every corner; bias_start.
   * - C2
     - One sampling phase per corner can pass a monitor that usually misses.
     - serious
     - top's post-processing recomputes the counts over a whole equivalent-time phase step
       through the run's effective trip levels and reports the worst.
     - tests/test_top_post.py (the phase-sweep case fails when the sweep is removed).
   * - C3
     - The decision time was measured on the schematic comparator.
     - serious
     - cmp_tdec instantiates fujim_core, the drawn block, loaded by the sequencer's input
       cells.
     - core_decision in signoff/fujim_core.toml on the extracted core, and cmp_decision in
       the main configuration through the core's layout key.
   * - C4
     - A model-match figure from bus crossings through shared trip levels misses a
       comparator's error.
     - serious
     - va_diff_pct compares the VAs that each side reports from its own comparator decisions,
       the 256-count results at the same sampling phase: the model (model/) runs the
       sequencer's own RTL on the top bench's stimulus, with parameters from block runs at the
       same corner, never from the whole-circuit run.
     - top ``va_diff_pct`` at every corner (row model_match); tests/test_topbench.py.
   * - C5
     - A start given during SETTLE could be lost.
     - serious
     - The sequencer latches it with its mode and runs it when SETTLE ends.
     - tests/seq_tb.sv; the top bench gives its self-test start during SETTLE; the logic
       bench's case is pending (``logic``).
   * - F1
     - The midpoint servo rang at about 83 kHz with a damping ratio near 0.13 through the
       count: VA error 13.5 % at tt.
     - serious
     - The midpoint sampled once on each ramp and shared onto one capacitor (no ripple
       filter in the loop), a PI correction into the summing node with its integral zero well
       below the crossover, a fast boost that fades before the count (design failures 37 to
       42). Top bench midpoint spread 0.9 to 2.0 mV at the four corners.
     - top ``mid_spread_mv`` and ``va_err_pct`` at every corner; tri_loop ``servo_pm_deg``.
   * - F2
     - tri_loop broke the servo loop at one path and stopped its tones below crossover:
       53 deg printed for a loop of about 20 deg.
     - serious
     - Tones enter at vr, the reference of every servo transconductor, up to 611 kHz (four
       times the 140 to 160 kHz crossover); a twin without tones is subtracted (design
       failure 43). Once the integral path's fast boost was mended (failures 44 and 47), met at
       the four corners with 45, 50 and 55 % duty: 52.6 deg worst (ss_cold).
     - tri_loop ``servo_pm_deg`` (row tri_servo_pm) and the planted servo fault, run outside
       CI by ``make fault-servo``.
   * - F3
     - The servo ran out of range at the slow corners (it had to give 0.22 to 0.25 Io).
     - serious
     - The pull's diode drain held at the steering switch's level by a replica, and the servo
       working on both sides of zero: share 0.47 to 0.50 at 50 % duty at the four corners.
     - tri_loop prints the servo's current as a share of its range at every corner.
   * - F4
     - Io started in 22.8 us at ss_cold, with an overshoot to 24.8 uA.
     - serious
     - An lvt pair with headroom and a soft start for the switched-capacitor Io (failure 36):
       2.9 us at ss_cold, 1.4 to 2.9 us at the five crossings.
     - bias_start ``t_start_us`` and each output's settling time (row bias_startup).
   * - F5
     - The OTA's branches carried less than Io at ss_cold (6.5 against 9.2 uA).
     - serious
     - The OTA at 6 ib a tail and 3 ib a branch: the smaller branch is 1.8 Io at ss_cold and
       3.1 Io at tt (``ota_branch_io``).
     - tri_loop prints both currents at every corner.
   * - F6
     - The integrator rang once the multiplexer selected the ramp.
     - serious
     - A capacitor on the OTA's own output and Rz at about 1/Gm (failure 38): 1 pF gave 64 to
       66 deg in both multiplexer states at tt, ss_cold and ss_hot, 61 deg at ff_hot; 2 pF
       since failure 57 (75.3 deg at tt).
     - tri_loop ``ota_pm_deg`` in both states (row tri_ota_pm).
   * - F7
     - cmp_thr found thresholds with the bus nearly still, while in operation each crossing
       kicks the tap for about 300 ns.
     - serious
     - Thresholds found with the bus crossing the tap at the triangle's slope (each trip
       searched +-24 mV, since the lag alone reaches 10 mV at ss_cold), and taps that recover
       within a half period.
     - cmp_thr over 12 samples at every corner, with each tap's movement at its crossings.
   * - F8
     - Preamp gain 4.49 at ff_hot and a threshold sigma of 3.4 mV left no margin on the
       threshold row.
     - serious
     - Preamp gain of at least 6 at every corner, and a recorded mismatch run of the whole
       circuit: four samples at tt and at ff_hot, function 1 in each, VA error at most 2.95 %
       (tt sample 2), VX error at most 3.96 mV, once the servo's integral pair and the
       sampling windows were hardened against mismatch (design failures 45 and 48).
     - The preamp gain printed at every corner; ``make mismatch`` in the run record.
   * - F9
     - The bus switch's resistance and the buffer's following range had no judged figure.
     - serious
     - Locked rows bus_switch_r and buf_follow, and the bus_switch bench.
     - bus_switch ``r_max_ohm`` at every corner; buf_ac ``follow_err_mv`` at ss_cold.
   * - F10
     - cmp_thr, cmp_tdec and buf_ac fed their bias pins from ideal sinks.
     - serious
     - Every bias pin in a bench is fed by fujim_bias; the comparator benches start its
       switched-capacitor loop in its running state (design failure 46).
     - The bench decks.
   * - F11
     - Mutations of the post-processing, the sequencer and the estimator survived the tests.
     - serious
     - A case that each mutation fails.
     - ``make mutants`` applies each of them to a copy and runs the tests.
   * - F12
     - ``make sim`` ran 11 minutes silently, then exited 2 on a missed row with a truncated
       line.
     - serious
     - The main job shows progress, prints the counts, VA, VX, Go or NoGo and their errors
       plainly, takes a corner and exits 0 when the run worked.
     - tests/test_sim.py on synthetic records; ``make sim`` in the run record.
   * - F13
     - Two review documents in two folders.
     - serious
     - One table (this one) and one documents folder, doc/.
     - This document.
   * - F14
     - The main figure took each comparator's trip as the smallest offset that reproduces its
       count; a count pins a trip only within about 2 mV. Trip levels that both runs allow gave
       2.05 % at tt against the printed 1.44 %, every allowed trip up to 2.68 %.
     - serious
     - top_post bounds each run over one equivalent-time phase step with each comparator's
       trip pinned by the cmp_thr block run where the run's own counts allow it, or else over
       every trip level the counts allow; the trips found and the taps are printed beside the
       figures.
       The top bench in the run record's midday section: 1.67 / 1.61 / 1.49 / 1.37 % at
       tt / ss_cold / ss_hot / ff_hot, and 2.35 / 2.85 / 1.49 / 2.00 % over every trip the
       counts allow.
     - tests/test_top_post.py (a 2.5 mV offset that the smallest-offset rule under-reports; a
       block trip the counts exclude is not used; the bound over every allowed trip is not
       below the pinned one); ``make mutants`` (the phase sweep removed, the trip pinned
       without the counts; the high comparator's lag left out of the bound survives and is
       listed as a miss); top ``va_err_pct``, ``va_err_allowed_pct``, ``thr_hi_v``,
       ``thr_lo_v`` at every corner.
   * - F15
     - The estimate used the taps' simulated means: a ladder with VR+ at 0.665 V passed.
     - serious
     - The estimate uses the window a user has, VR+ = 0.65 V and VR- = 0.35 V, so that the
       ladder's and the reference's errors are in the figure; the taps are printed.
     - tests/test_top_post.py (a tap 15 mV high fails the VA row); top ``vrp_v`` and ``vrm_v``
       at every corner.
   * - F16
     - Untrimmed offsets take the VA error past 3 % at the slow corners; the ramp path's
       rounding already cost +1.2 % there.
     - serious
     - At the cause: the 1 pF moved off the buffer's input onto the OTA's output, 2 pF
       (design failure 57): the bound at tt 2.12 to 1.68 %, at ss_cold 2.57 to 2.23 %
       (scratch runs, whole circuit). fujim/budget.py holds the random terms (the comparator
       window about 0.77 % of VA a sigma, the ladder's units about 0.9 % each) and the 2 pF
       taps. The low preamp's pair is unchanged. ``make mismatch`` at the four corners, four
       fixed seeds each: VA error at most 2.70 % and function 1 in the 15 samples with figures;
       ss_cold sample 1 gives none (design failure 64, on the pending list). The datasheet
       gives the VA error over mismatch by corner.
     - tests/test_budget.py (random terms); top ``va_err_pct`` at every corner;
       ``make mismatch`` in the run record, "Record and mismatch for the datasheet".
   * - F17
     - The extraction doubled the preamp pairs' drain area (hi 100 um2 against 52.2 drawn),
       from end dummies shorted onto d1 and d2.
     - serious
     - End dummies on their own diffusion, gate, source and drain tied to the n-well ring's
       rail (design failures 49 and 50): the summed drain areas in the extraction equal the
       drawn ones, hi d1 and d2 46.40 um2, lo 29.00 um2.
     - signoff/fujim_core.toml (DRC, LVS, extraction) and the layout's scratch run in the run
       record; the own centroid and dummy check is pending (``layout_centroid``).
   * - F18
     - The drawn core narrowed the window by 0.6 mV (static trips -0.31 and +0.29 mV from the
       schematic's at tt).
     - serious
     - Matched nets routed as mirror images (design failure 51): extracted against schematic
       at tt, high 0.649463 against 0.649502 V (-0.04 mV), low 0.349678 against 0.349678 V
       (0.00 mV).
     - cmp_tdec and cmp_thr on the extracted core in the top's block run; the layout's scratch
       run in the run record.
   * - F19
     - A pair with its fingers split west and east passes DRC and LVS; no check reads the
       common centroid.
     - serious
     - layout/check_core.py reads the core's GDS with klayout.db, finds each preamp and
       StrongARM pair through labels on its gate nets, and checks that the two gates' centroids
       agree within 0.05 um in x and y and that every row ends in dummies; on the drawn core
       every pair reads (+0.000, +0.000) um. The layout fault copies the StrongARM's second
       input island instead of mirroring it, which DRC and LVS pass, and the check catches it
       (-0.790 um in x); the cross-wired row went.
     - ``make layout-check`` in make test; tests/test_check_core.py; the [[fault]] of
       signoff/fujim_core.toml.
   * - F20
     - The comparators' bias follows the switched-capacitor loop's restart after a stopped
       clock.
     - serious
     - CGS now goes from gc to gr, a replica of ga (XP1 and XN1 again, 10 uA) that feeds
       nothing, so gc's swing while the clock is stopped no longer reaches the amplifiers'
       bias (design failure 59): it moves by at most 0.05 % through a 20 us gap and is back at
       once at every corner. Io itself stops with the clock and needs about 8 to 9 us after a
       restart at the slow corners, and the triangle's midpoint can take longer: the datasheet
       states that a self-test after a clock gap or a late clock start is not built, and that
       with a reset and a start 20 us after the clocks start it failed at ss_cold (runs
       reported against the datasheet, not repeated here).
     - bias_restart and its row at every corner; ``restart_selftest`` in the pending list.
   * - F21
     - The estimator read a count file cut inside its last number, and a window in mV.
     - serious
     - The count line must end with its newline, and the command holds the window to 0 to
       1.89 V; counts must be whole (design failure 60).
     - tests/test_estimator.py (a file cut after and inside its last number, a window in mV,
       a fractional count); two mutants in ``make mutants``.
   * - F22
     - 28 of 57 mutations of the sequencer, the main job and the post-processing survived.
     - serious
     - top_post's cases above, and mutants for the trip pinning and the lag (the lag survives,
       a listed miss). ``make sim`` prints each row's figure, limit and signoff's verdict, and
       exits 1 on a missed row, a failed signoff or a monitor that did not do its job (design
       failure 61). The logic bench holds the sequencer's cases: go = !err without done, a
       start in SETTLE's last cycle lost or run with the wrong source, WAIT halved, err a cycle
       late, a one-flop synchroniser and wrong reset values are each caught, 28 of the 29
       slips of ``make logic-mutants`` in all (pend_mode's reset value can't show, a listed
       miss).
     - ``make mutants``, ``make logic-mutants``; tests/test_sim.py; the logic bench and its
       [[fault]].
   * - F23
     - make test took 72 to 78 minutes without the model.
     - serious
     - One whole-circuit run a corner, in the top command bench, serves the main figures and
       the model's comparison; cmp_thr brackets each crossing by its lag and starts one
       crossing before the period it reads (177 to 88 s a sample, trips within 0.09 mV);
       tri_loop holds one instance set up by parameters for each run (19 to 6.6 minutes at
       tt); the servo fault goes through the shorter tri_loop.
       The servo's fault runs outside CI (``make fault-servo``), the circuit fault in CI is
       aimed at bus_switch, and the configurations run side by side. make test took 4263 s in
       the CI job of 2026-12-25, afternoon, with the machine shared, 2528 s (42 minutes) in
       the late-afternoon job on a machine running nothing else, and 1620 s (27 minutes, the
       job 190 CPU-minutes) in the evening job with the logic benches, the flow and the
       layout's own check in it.
     - The CI jobs' times in the run record.
   * - third review, minor 1
     - The budget asked for 10 pF taps, the ladder has 2 pF, and held no ladder mismatch term.
     - minor
     - fujim/budget.py takes the taps as drawn, 2 pF, and the ladder units' mismatch.
     - tests/test_budget.py.
   * - third review, minor 2
     - The preamp's bandwidth on the extracted core was 47.9 MHz at tt against the 50 MHz aim.
     - minor
     - With the drain areas as drawn (F17) it is 51.4 MHz (high) and 53.3 MHz (low) at tt
       (the layout's scratch run).
     - The layout's scratch run in the run record.
   * - third review, minor 3
     - buf_ac judged the phase margin at 0.5 V only, without the comparators on atb.
     - minor
     - buf_ac takes the loop gain at 0.2, 0.35, 0.5, 0.65 and 0.8 V in with the comparator
       core on atb, and buf_ugb and buf_pm read the worst: 56.6 deg at 0.8 V, ff_hot.
     - buf_ac at every corner.
   * - third review, minor 4
     - The logic's supply returns through the preamp's rings, with no guard between the
       StrongARM and the preamp.
     - minor
     - None yet: a C-only extraction can't show it; the rings are kept as drawn.
     - Not covered.
   * - third review, minor 5
     - 22.5 % of the core's box is empty.
     - minor
     - None: the core is 176.33 x 93.28 um after the dummies moved onto their own diffusion;
       the area has no row in the specification.
     - Not covered.
   * - third review, minor 6
     - layout/fujim_core.py is more than a short script for one core.
     - minor
     - In part: the via-booking canvas and the global cache are gone, and the script draws the
       same polygons (a per-layer XOR shows none differing). It is still about 980 lines: the
       finger-row function and the logic rows' table stay, since placing each row by hand was
       longer.
     - The XOR and fujim_core's sign-off in the run record.
   * - crossing ss_hot_lowrc
     - buf_pm 51.7 deg at 0.8 V in (ss, 125 C, passives low).
     - minor
     - None kept: three compensation changes reached 55 deg but broke va_err_tt or model_4096
       (design failure 65); pending.
     - buf_ac at the crossings (``make crossings``).
   * - datasheet: clocks, Go limits
     - The clock-gap rule could fail at ss_cold; no Go-limit width.
     - minor
     - Operation: clocks run through power-up; no self-test after a gap built; limits 35 to 70.
     - Not covered by a run.
