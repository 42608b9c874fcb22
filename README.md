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
the model's parameter extraction and runs, the main job), layout/ (the comparator core's
drawing script), signoff/ (the sign-off configurations, the locked limits, the pending list),
doc/ (review table, design failures, run record, layout picture).

## Results

Worst over the locked corners tt, ss_cold, ss_hot and ff_hot unless a corner is named. The
whole-circuit rows come from the top bench run at each corner on its own (FUJIM run record,
section "CI job, 2026-12-25 (midday), and the top bench's time": the CI job's top benches ran
past their time-out); every other row from that CI job's `signoff run` (same section). The top
bench and the comparator benches simulate the drawn and extracted comparator core
(layout/fujim_core.py, 176 x 93 um); every other block is on its schematic. Rows marked pending
stand on signoff/pending. Only a last line of SIGNOFF PASS is signed off: signoff/fujim_core.toml
ends PASS, signoff/fujim.toml ends OPEN on its pending rows.

| row | limit | figure | source | status |
|---|---|---|---|---|
| function: self-test, ramp, Go and NoGo | 1 | 1 at all four corners | extracted core | met |
| va_err_tt: VA error at tt, the bound over a phase step | ≤ 2 % | 1.67 % | extracted core | met |
| va_err: VA error, every corner | ≤ 3 % | 1.67 % (tt) | extracted core | met |
| vx_err: VX error, every corner | ≤ 20 mV | 3.17 mV (ss_cold) | extracted core | met |
| idd at tt | ≤ 1.5 mA | 1.198 mA | extracted core | met |
| model_match: VA of the model against the transistors' | ≤ 1.5 % | 0.63 % (tt) | model and extracted core | met |
| cmp_threshold, 12 mismatch samples | ≤ 10 mV | 4.89 mV (ff_hot) | extracted core | met |
| cmp_decision, 1 mV beyond the trip | ≤ 10 ns | 5.61 ns (ss_cold) | extracted core | met |
| buf_ugb / buf_pm | ≥ 20 MHz / ≥ 55° | 58.9 MHz (ss_hot) / 58.7° (ff_hot) | schematic | met |
| buf_follow, 0.2 to 0.8 V at ss_cold | ≤ 10 mV | 1.04 mV | schematic | met |
| bus_switch_r, 0.2 to 0.8 V | ≤ 100 Ω | 33.9 Ω (ss_hot) | schematic | met |
| tri_ota_pm, both multiplexer states | ≥ 45° | 73.6° (ff_hot) | schematic | met |
| tri_servo_pm, 45, 50 and 55 % tclk duty | ≥ 45° | 51.4° (ss_cold) | schematic | met |
| bias_pm | ≥ 45° | 57.4° (ff_hot) | schematic | met |
| bias_startup | ≤ 10 µs | 3.12 µs (ss_hot) | schematic | met |
| model_4096 (stretch, gates nothing) | ≤ 0.5 % | 0.509 % (tt) | model | missed |
| logic_bench, logic_reset, flow_setup, flow_hold, flow_route | | not built | | pending |

The VA error over every trip level that each run's counts allow is 2.85 % at worst (ss_cold).

At the five crossings of the specification's ranges every bench run there met its rows
(schematic, comparator core extracted): tri_loop on the present circuit (worst servo margin
50.4° at ff_cold_highrc; run record, "Mismatch-hardened servo and sampling windows"),
cmp_tdec and cmp_thr on the present comparators (run record, "Triangle loops and comparators
at the crossings"), and the buffer, bus-switch and bias benches on the same circuits as
landed (run record, "Crossings"). `make mismatch`, four fixed-seed samples of the whole
circuit at tt and at ff_hot on the extracted comparator core (run record, "Mismatch-hardened
servo and sampling windows"): function 1 in every sample, VA error at most 2.95 % (tt sample
2, within va_err's 3 %; three of the four tt samples are above the 2 % that va_err_tt sets
for the nominal circuit, from the comparators' untrimmed offsets), VX error at most 3.96 mV,
and the triangle's midpoint within 13 mV of vcm.

## Set-up and use

Two commands do all the set-up and work on a fresh machine of this kind (ngspice 45 with its
Icarus co-simulation library, Icarus Verilog, the sky130A kit under PDK_ROOT and `signoff` on
PATH; `.ci/run` installs the rest):

    make sim      # the whole circuit at tt (make sim CORNER=ss_cold for another corner)
    make test     # the Python and RTL tests, then `signoff run` on each configuration in signoff/

`make sim` shows the sequencer's progress as the simulation runs (the top bench took 48 to 51
minutes a corner on this machine beside five other runs; run record, midday section) and then prints the monitor's own result: the counts N1 and N2, VA and
VX, Go or NoGo, and their errors against the bus's extremes; it exits 0 when the run worked.
The run's record is under build/signoff/fujim.sim.top/. `make test` takes 71 minutes on the 8
cores of this machine (4263 s in the CI job of 2026-12-25, afternoon), over the hour it should
fit; the time stands on signoff/pending. `make crossings` and
`make mismatch` are the longer runs made outside CI (build/crossings.log, build/mismatch.log).

`make model-sweep` runs the model alone over 4096 samples at a triangle clock of 433/4096 of
the sample clock, with the triangle's midpoint swept wherever both edges are crossed, its
parameters from block runs at tt; it writes each point's VA and VX errors against VX to
build/model_sweep.csv (about 4 minutes).

`make budget` prints the error budget; `python3 -m fujim.estimator FILE` turns a count file
(`n n1 n2 vrp vrn`) into VA and VX. `bash .ci/run` is the CI job: it installs what it uses,
builds from source, runs `make test` and prints signoff/pending.

## Sign-off

The project needs the tested sign-off command `signoff` (`signoff help`). It builds nothing;
it runs the project's benches at the locked corners and judges every figure against the
specification's rows. Only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that
everything that failed stands on signoff/pending, the list of every row not yet met and every
part not yet built, which CI prints.
