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
through d_cosim, and the estimator and error budget are Python (fujim/).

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
(one block a file), benches/*.sp (one plain ngspice deck a bench), rtl/fujim_seq.sv and its
d_cosim wrapper, fujim/ (budget, estimator, top-bench post-processing), signoff/ (the sign-off
configuration, the locked limits, the pending list), docs/ (review table, design failures,
run record).

## Results

Every figure below comes from the schematic (transistor-level netlists with junction areas and
estimated wire loads; no layout is drawn yet), from the run `signoff run signoff/fujim.toml` of
2026-12-23 23:04 UTC (recorded in "FUJIM run record"). Worst over the locked corners tt, ss_cold,
ss_hot and ff_hot unless a corner is named; "pending" rows stand on signoff/pending. The last
line of that run was SIGNOFF OPEN: nothing is signed off yet.

| row | limit | figure (schematic) | status |
|---|---|---|---|
| function_tt: self-test, ramp, Go and NoGo at tt | 1 | 1 | met |
| function: the same at every corner | 1 | 1 at tt and ff_hot; 0 at ss_cold and ss_hot | pending |
| va_err_tt: VA error at tt | ≤ 2 % | 13.5 % (self-test; ramp 0.9 %) | pending |
| va_err: VA error, every corner | ≤ 3 % | 2.89 % ff_hot, 13.5 % tt, 32.7 % ss_hot, none at ss_cold | pending |
| vx_err: VX error, every corner | ≤ 20 mV | 2.8 ff_hot, 6.8 tt, 23.8 ss_hot, none at ss_cold | pending |
| idd: supply current at tt | ≤ 1.5 mA | 1.155 mA | met |
| cmp_threshold: 12 mismatch samples a corner | ≤ 10 mV | 5.71 mV (ff_hot, sample 12) | met |
| cmp_decision: 1 mV beyond the trip point | ≤ 10 ns | 4.82 ns (ss_cold) | met on the schematic; extraction pending |
| buf_ugb into 10 pF through the switch | ≥ 20 MHz | 68.2 MHz (ss_hot); 85.1 at tt | met |
| buf_pm | ≥ 55° | 57.9° (ff_hot) | met |
| tri_ota_pm | ≥ 45° | 79.1° (ss_cold) | met |
| tri_servo_pm (in transient, triangle running) | ≥ 45° | 53.2° tt, 56.6° ff_hot; no regulating loop at ss_cold, ss_hot | pending |
| bias_pm | ≥ 45° | 53.5° (ff_hot) | met |
| bias_startup | ≤ 10 µs | 21.8 µs (ss_cold); 4.4 at tt | pending |
| model_match, logic_bench, logic_reset, flow_setup, flow_hold, flow_route | | not built | pending |

## Set-up and use

Two commands do all the set-up and work on a fresh machine of this kind (ngspice 45 with its
Icarus co-simulation library, Icarus Verilog, the sky130A kit under PDK_ROOT and `signoff` on
PATH; `.ci/run` installs the rest):

    make sim      # the whole circuit at the typical corner: prints VA, VX, the counts and Go
    make test     # the Python and RTL tests, then `signoff run` on each configuration in signoff/

`make budget` prints the error budget; `python3 -m fujim.estimator FILE` turns a count file
(`n n1 n2 vrp vrn`) into VA and VX. `bash .ci/run` is the CI job: it installs what it uses,
builds from source, runs `make test` and prints signoff/pending.

## Sign-off

The project needs the tested sign-off command `signoff` (`signoff help`). It builds nothing;
it runs the project's benches at the locked corners and judges every figure against the
specification's rows. Only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that
everything that failed stands on signoff/pending, the list of every row not yet met and every
part not yet built, which CI prints.
