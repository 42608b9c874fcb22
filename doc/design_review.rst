FUJIM: cases from the second review of the plan
================================================

The second review read the plan and the specification; it simulated nothing. Each case below
is stated briefly in the project's own words, with what the project does about it. The
project's review table (FUJIM design-review table) lists the first review's
findings R1 to R12.

1. Triangle corner step over temperature (bias not constant-gm)
----------------------------------------------------------------
A vcm/R bias gives an OTA whose 1/Gm still carries the thermal voltage, so an Rz of
res_high_po nulled at 27 C leaves a corner step of several mV at 125 C (2 to 4 % of VA).
The triangle's OTA is therefore biased from a beta-multiplier on res_high_po with
pfet_01v8_lvt devices like the OTA's input pair, with its own start-up (fujim_bias, output
ib_ota); the vcm/R generator still biases the buffer and the preamplifiers. Shown by: the top
bench's step_mv and va_err_pct at every corner, and bias_start for the new cell's start-up.

2. VA error judged at one sampling phase
----------------------------------------
With 256 coherent samples the in-window count depends on the clock-to-tclk phase within one
1.85 ns equivalent-time step, and one phase per corner can pass a monitor that usually misses.
The top bench's post-processing (fujim/top_post.py) recomputes the counts from the recorded
bus at the sampling instants shifted over the whole step (40 phases), through the effective
trip levels of that run, and prints the worst VA and VX error of the run's own counts and of
every phase as va_err_pct and vx_err_mv. Tested on synthetic records (tests/test_top_post.py).

3. Decision time measured on the schematic comparator
------------------------------------------------------
The decision-time row is held on the extracted netlist, and only fujim_core is drawn. The
cmp_tdec bench therefore instantiates fujim_core, with both outputs loaded by the sequencer's
input cell, so that the core's layout entry reaches it. The row is met on the schematic core
(4.82 ns at worst, ss_cold), and sign-off refuses a pending row under which nothing fails, so
the open item stands under the pending part `layout`, whose reason names this row, until the
core is drawn and extracted.

4. The model-match figure leaves out the comparators
----------------------------------------------------
A figure computed on both sides from bus crossing times through the same separately measured
trip levels compares only the bus waveforms: a threshold moved by kickback, or a model
comparator with its offset sign reversed, would pass. The model is not built yet. Its rule,
kept here and in the pending list: va_diff_pct compares VAs computed from each side's own
comparator decisions in the run, the two 256-count results at the same sampling phase.

5. A start given during SETTLE
------------------------------
The sequencer (rtl/fujim_seq.sv) holds busy high through SETTLE, latches a start that arrives
then together with its mode, and runs it when SETTLE ends. The sequencer's Icarus unit bench
(tests/seq_tb.sv) gives a one-cycle start in mode 1 during SETTLE and checks that it runs with
its mode; the top bench gives its self-test start during SETTLE too. The case still belongs in
the logic bench around the model, which is not built yet (pending: logic).
