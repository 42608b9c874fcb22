# FUJIM: window-comparator analog test monitor for SKY130

FUJIM is an analog test-monitor IP for a SKY130 buck-controller chip. A triangle stimulus of its
own, or the controller's PWM ramp, is driven over the analog test bus (atb) to two clocked
comparators that hold it against a window VR+ = 0.65 V, VR- = 0.35 V from one ladder. A
sequencer counts, over 256 coherent samples, N1 samples above VR+ and N2 below VR-, and raises
Go/NoGo against count limits on pins. The counts give the waveform's amplitude and midpoint
(the dual-comparator window of an IEEE 1149.4-compatible analog BIST):

    VA = N (VR+ - VR-) / (2 (N - N1 - N2))        VX = VR- + (N/2 - N2) (VR+ - VR-) / (N - N1 - N2)

Every analog block is a hand-written transistor-level SPICE subcircuit on the kit's 1.8 V
devices (ip/), the sequencer is synthesisable SystemVerilog (rtl/) that runs inside ngspice
through d_cosim, a real-number SystemVerilog model of the whole monitor (model/) takes its
parameters from block runs at each corner, and the estimator and error budget are Python (fujim/).

## Block diagram

```
 vref 1.2 V -> LADDER (res_high_po) -- vrp 0.65 --> CMP_HI: preamp > StrongARM > NOR SR -- hi --+
                 | vcm 0.50       '--- vrn 0.35 --> CMP_LO: preamp > StrongARM > NOR SR -- lo --+
                 v                                        ^ (both read atb)                      |
 BIAS: vcm/R V-to-I (buffer, preamps), constant-gm beta multiplier (OTA),     SEQUENCER (rtl/, d_cosim)
       switched-capacitor Io (triangle)  --> blocks    |                      <- clk rst_n start mode tclk
 tclk -> TRI: switched-current integrator (folded-cascode OTA, C + Rz),        <- n1/n2 min/max [9]
        PI midpoint servo with fast acquisition -- tri --+                     -> n1 n2 [9] done go err busy
 ramp (controller's PWM ramp) --------------------------+-> MUX -> BUFFER -> BUS SWITCH -> atb (10 pF)
                                                            ^ sel  (Miller)   ^ drv_en
                                                            +---- sel, drv_en, fast <--- sequencer
```

Files: ip/fujim_{bias,ladder,fcota,tri,mux,buf,tgate,preamp,strongarm,srlatch,cmp,core,afe}.spice
(one block a file), benches/*.sp (one plain ngspice deck a bench; model_tri.sp and model_ramp.sp
are the model's block runs), rtl/fujim_seq.sv and its d_cosim wrapper, model/ (the real-number
model and its testbenches), fujim/ (budget, estimator, the top bench and its post-processing,
the model's parameter extraction and runs, the main job, the flow's and the logic benches'
report readers, the mismatch record), layout/ (the comparator core's drawing script and its
own check), flow/ (the sequencer's OpenROAD flow script and constraints), signoff/ (the sign-off configurations, the locked limits, the pending list),
doc/ (datasheet, review table, design failures, run record, the curves and their script).

## Results

Worst over the locked corners tt, ss_cold, ss_hot and ff_hot unless a corner is named, from
`make mismatch` (the whole circuit, its nominal run at each corner) and `make record` (every
other bench), both run on 2026-12-25 from 18:15 UTC on the same commit; the FUJIM run record,
section "Record and mismatch for the datasheet", keeps them, and the CI job repeats each row but
the crossings'. The whole circuit and the comparator benches simulate the drawn and extracted
comparator core (layout/fujim_core.py, 176 x 93 um) with every other block on its schematic.
Only a last line of SIGNOFF PASS is signed off: signoff/fujim.toml and signoff/fujim_core.toml
both end SIGNOFF PASS in the CI job of 2026-12-25, evening, which gave every figure of the table
but the crossings' again to the printed digit. The stretch row model_4096 is printed and gates
nothing; signoff/pending holds it, the one part not built (a self-test after a clock gap or a
late clock start, which with a reset and a 20 µs wait failed at ss_cold in whole-circuit runs
reported against the datasheet and not repeated here), the mismatch sample below that gives no
figure, and the buffer's phase margin at two crossings of the specification's ranges with the
passives low (in the table below), which the CI job does not run.

| row | limit | figure | source | status |
|---|---|---|---|---|
| function: self-test, ramp, Go and NoGo | 1 | 1 at all four corners | extracted core | met |
| va_err_tt: VA error at tt, the bound over a phase step | ≤ 2 % | 1.90 % | extracted core | met |
| va_err: VA error, every corner | ≤ 3 % | 1.90 % (tt) | extracted core | met |
| vx_err: VX error, every corner | ≤ 20 mV | 3.19 mV (ss_cold) | extracted core | met |
| idd at tt | ≤ 1.5 mA | 1.21 mA | extracted core | met |
| model_match: VA of the model against the transistors' | ≤ 1.5 % | 0.64 % (ss_hot) | model and extracted core | met |
| cmp_threshold, 12 mismatch samples | ≤ 10 mV | 2.58 mV (ff_hot) | extracted core | met |
| cmp_decision, 1 mV beyond the trip | ≤ 10 ns | 5.63 ns (ss_cold) | extracted core | met |
| buf_ugb / buf_pm, 0.2 to 0.8 V in | ≥ 20 MHz / ≥ 55° | 46.6 MHz / 56.6° (ff_hot) | schematic | met |
| buf_follow, 0.2 to 0.8 V at ss_cold | ≤ 10 mV | 1.04 mV | schematic | met |
| bus_switch_r, 0.2 to 0.8 V | ≤ 100 Ω | 33.9 Ω (ss_hot) | schematic | met |
| tri_ota_pm, both multiplexer states | ≥ 45° | 73.6° (ff_hot) | schematic | met |
| tri_servo_pm, 45, 50 and 55 % tclk duty | ≥ 45° | 51.4° (ss_cold) | schematic | met |
| bias_pm | ≥ 45° | 67.3° (ff_hot) | schematic | met |
| bias_startup | ≤ 10 µs | 3.46 µs (ss_hot) | schematic | met |
| bias_restart: amplifiers' bias after a 20 µs clock gap | ≤ 3.2 µs | 0 µs | schematic | met |
| logic_bench: failures of 202 checks / logic_reset: unknown outputs | 0 / 0 | 0 / 0 | RTL | met |
| flow_setup / flow_hold / flow_route | ≥ 0 ns / ≥ 0 ns / 0 | 10.02 ns / 0.226 ns / 0 | OpenROAD flow, sky130hd | met |
| buf_pm at the crossings ss_hot_lowrc and ss_cold_lowrc (ss, 1.71 V, 125 C and -40 C, passives low; `make crossings`, 2026-12-26) | ≥ 55° | 51.7° and 54.8° at 0.8 V in | schematic | missed, pending |
| model_4096 (stretch, gates nothing) | ≤ 0.5 % | 0.523 % (tt) | model | missed |

`make mismatch`, four fixed-seed samples of the whole circuit at each corner (run record, same
section): function 1 and VA error at most 2.70 % (ss_hot sample 2) in the 15 samples that gave
figures, VX error at most 4.77 mV; ss_cold sample 1 gives no figure (the model's block run
fails there), which stands on signoff/pending.

## Set-up and use

Two commands do all the set-up and work on a fresh machine of this kind (ngspice 45 with its
Icarus co-simulation library, Icarus Verilog, Verilator, Magic, Netgen, KLayout, OpenROAD and
Yosys, OpenROAD-flow-scripts in FLOW_HOME, the sky130A kit under PDK_ROOT and `signoff` on PATH;
`.ci/run` installs the rest):

    make sim      # the whole circuit at tt (make sim CORNER=ss_cold for another corner)
    make test     # the Python and RTL tests, the layout's own check, then `signoff run` on each configuration

`make sim` shows the sequencer's progress as the simulation runs (the top bench took 17 to 19
minutes a corner in the CI job of 2026-12-25, evening) and then prints the monitor's own result: the counts N1 and N2, VA and VX, Go or
NoGo, and their errors against the bus's extremes, with each row's figure, limit and sign-off
verdict. It exits 1 when a row is missed, when signoff fails or when the monitor did not do its
job. The run's record is under build/signoff/fujim.sim.top/. `make test` took 27 minutes (1620 s) on
the 8 cores of this machine in the CI job of 2026-12-25, evening (FUJIM run record), and the
whole job used 190 CPU-minutes.

Other targets, each run outside CI but for the first two:

| target | what it does |
|---|---|
| `make layout-check` | the comparator core's pairs: gate centroids and end dummies on build/gds/fujim_core.gds |
| `make flow` | the sequencer through the stock OpenROAD flow on sky130hd (build/flow; 112 s in the evening CI job) |
| `make mismatch` | the whole circuit over four fixed-seed mismatch samples at each corner; each sample's VA and VX errors to build/mismatch.csv |
| `make record` | every other bench at its rows' corners and samples, and the core's configuration (build/record) |
| `make plots` | the datasheet's curves (doc/plot_*.png) from the runs of `make record` and `make mismatch` |
| `make model-sweep` | the model alone over 4096 samples, VX swept; errors against VX to build/model_sweep.csv |
| `make crossings` | each block's shortest bench at the five crossings of the specification's ranges |
| `make mutants`, `make logic-mutants` | planted slips that the tests and the logic benches must catch |
| `make fault-servo` | the servo's planted slip through tri_loop at tt |
| `make budget` | the error budget |

`python3 -m fujim.estimator FILE` turns a count file (`n n1 n2 vrp vrn`, one line) into VA and
VX. `bash .ci/run` is the CI job: it installs what it uses, builds from source, runs `make test`
and prints signoff/pending. The FUJIM datasheet tells how to integrate and use the
monitor.

## Sign-off

The project needs the tested sign-off command `signoff` (`signoff help`). It builds nothing;
it runs the project's benches at the locked corners and judges every figure against the
specification's rows. Only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that
everything that failed stands on signoff/pending, the list of every row not yet met and every
part not yet built, which CI prints.
