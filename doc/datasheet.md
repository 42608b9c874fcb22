# FUJIM datasheet

FUJIM is a window-comparator test monitor for a SKY130 buck-controller chip. It drives a
waveform onto the analog test bus (atb), either its own triangle stimulus or the controller's
PWM ramp, and two clocked comparators hold the bus against a window VR+ = 0.65 V and
VR- = 0.35 V taken from one resistor ladder. Over 256 coherent samples the sequencer counts N1
samples above VR+ and N2 below VR-, and raises Go or NoGo against count limits on its pins. The
counts give the waveform's amplitude VA and midpoint VX:

    VA = N (VR+ - VR-) / (2 (N - N1 - N2))
    VX = VR- + (N/2 - N2) (VR+ - VR-) / (N - N1 - N2)

These hold for any linear triangle or sawtooth that crosses both edges of the window. The
technique is the dual-comparator window of "IEEE Std. 1149.4 Compatible Analog BIST
Methodology" (Te-Sung Tu, master's thesis, National Chiao Tung University, 2004), section 3.2.

The monitor is two macros. `fujim_afe` is the analog part on the kit's 1.8 V devices (bias,
ladder, triangle generator, multiplexer, bus buffer, bus switch, two comparators), and
`fujim_seq` is the sequencer in synthesisable SystemVerilog. The comparator core (ladder and
both comparators) is drawn and extracted; every other block is a schematic.

## Pins

`fujim_afe`:

| pin | direction | function |
|---|---|---|
| vdd, vss | supply | 1.71 to 1.89 V |
| vref | input | 1.2 V reference for the ladder (10 uA) |
| clk | input | sample clock, 20 MHz; the comparators sample on its rising edge |
| tclk | input | triangle switching clock, 27/256 of clk, 50 % duty |
| ramp | input | the controller's PWM ramp, 0.2 to 0.8 V |
| atb | output | analog test bus, 10 pF |
| sel | input | source: 0 own triangle, 1 ramp |
| drv_en | input | closes the bus switch |
| fast | input | fast acquisition of the triangle's midpoint servo |
| hi, lo | output | bus above VR+, bus below VR-, decided within 10 ns of the rising clk edge and held to the next |

`fujim_seq`:

| pin | direction | function |
|---|---|---|
| clk | input | the sample clock of `fujim_afe` |
| rst_n | input | asynchronous reset, active low |
| start | input | starts a measurement; sampled on the falling clk edge, ignored during a measurement |
| mode | input | source of the measurement, sampled with start: 0 triangle, 1 ramp |
| tclk | input | the triangle clock, watched for activity |
| hi, lo | input | from `fujim_afe` |
| n1_min, n1_max, n2_min, n2_max [8:0] | input | count limits for Go, inclusive |
| sel, drv_en, fast | output | to `fujim_afe` |
| busy | output | high during the settling time after reset and during a measurement |
| done | output | the counts are valid |
| go | output | done, both counts within their limits, N1 > 0, N2 > 0, no err |
| err | output | no tclk edge for 32 cycles; held until reset |
| n1, n2 [8:0] | output | the counts |

## Operating conditions

| quantity | value |
|---|---|
| supply | 1.71 to 1.89 V |
| temperature | -40 to 125 C |
| clk | 20 MHz |
| tclk | 27/256 of clk (2.109 MHz), coherent with clk |
| vref | 1.2 V |
| bus load | 10 pF |
| ramp input | linear, 0.2 to 0.8 V, crossing both window edges |
| supply current | 1.2 mA while measuring at tt (row idd) |

The corners of every figure below are tt (1.80 V, 27 C), ss_cold (1.71 V, -40 C, high
resistance and capacitance), ss_hot (1.71 V, 125 C, high) and ff_hot (1.89 V, 125 C, low).

## Operation

clk and tclk must run while the supply and vref come up (the whole-circuit runs start them at
the end of a 1 us supply ramp). After the supply and vref are up, with clk running, the bias
settles within 3.5 us (row bias_startup). Release rst_n after that. The sequencer then holds
`fast` and busy high for 200 cycles (10 us) while the triangle's midpoint servo acquires, and
checks that tclk toggles. A start that arrives during this time is kept with its mode and runs
when the settling time ends.

A measurement selects its source, closes the bus switch and waits 64 cycles (3.2 us) for the
bus to settle. It then registers hi and lo on 256 falling clk edges, which places the 256
samples on 256 distinct phases of the triangle (27 periods in 256 samples). At the end, n1 and
n2 hold the counts, done rises and go shows the verdict. A measurement takes 320 cycles (16 us)
from start to done. The bus switch opens at done, and the counts hold until the next start,
which begins a new measurement.

For the self-test (mode 0), set the limits around the expected counts. The triangle is sized for
VA = 0.25 V about VX = 0.5 V, which gives N1 and N2 of about 51. The whole-circuit runs use 35
to 70 for both counts, which give Go at every corner and in every mismatch sample that gave
figures. For example, counts of 50 and 47 give VA = 0.2415 V and VX = 0.5028 V. The controller's
ramp (mode 1) must be coherent with clk in the same way, with a period count prime to 256 in 256
samples (23 ramp periods in the whole-circuit bench, a ramp of 0.23 to 0.69 V), and must cross
both edges of the window.

If clk stops, the triangle's current Io (a switched-capacitor reference, f Csc vcm) stops with
it. After a clock gap Io takes longer than the 64-cycle wait to return (it is still 77 to 100 %
low at the end of the wait at tt, ss_cold and ss_hot). Io is within 0.02 % of its value 15 to 20
us after the clock restarts, but the triangle's midpoint can take longer. With clocks that start
20 us after the supply, a reset and a self-test started 20 us after the clocks start fail at
ss_cold. A self-test after a gap in clk is not built, and the whole circuit has not been run
after one. The amplifiers' bias does not depend on the clock and stays within 0.05 % through a
20 us gap (row bias_restart).

## Estimator

`python3 -m fujim.estimator FILE` turns a count file into VA and VX. The file holds one line,
`N N1 N2 VR+ VR-`, ending in a newline:

    256 50 47 0.65 0.35

prints `va = 0.241509` and `vx = 0.502830`. It refuses, with a message and a non-zero exit,
counts where N1 or N2 is zero (the waveform does not cross an edge), N1 + N2 >= N, counts that
are not integers, a window whose edges are swapped or outside 0 to 1.89 V, and a file cut short.

## Results

Every figure below comes from two runs on this machine on 2026-12-25, both started at
18:15 UTC on the same commit: `make mismatch` for the whole circuit (its nominal run at each
corner, and four mismatch samples a corner) and `make record` for every other bench. The CI job
repeats each row. The whole-circuit runs and the comparator benches simulate the drawn comparator
core as extracted (capacitances only) with every other block on its schematic. The model rows
come from the real-number model with its parameters taken from block runs at the same corner.
Only a last line of SIGNOFF PASS is signed off. Both sign-off configurations, the monitor's
and the comparator core's, end SIGNOFF PASS in the CI job of 2026-12-25, evening, which gave
every figure of the table below again to the printed digit.

| row | limit | tt | ss_cold | ss_hot | ff_hot | source |
|---|---|---|---|---|---|---|
| va_err_tt, va_err: VA error, the bound over a phase step | 2 % at tt, 3 % | 1.90 % | 1.61 % | 1.49 % | 1.38 % | extracted core |
| vx_err: VX error | 20 mV | 2.10 mV | 3.19 mV | 2.21 mV | 2.35 mV | extracted core |
| function_tt, function: self-test, ramp, Go and NoGo | 1 | 1 | 1 | 1 | 1 | extracted core |
| idd: supply current while measuring | 1.5 mA | 1.21 mA | | | | extracted core |
| model_match: the model's VA against the transistors' | 1.5 % | 0.63 % | 0.61 % | 0.64 % | 0.60 % | model and extracted core |
| cmp_threshold: trip from its tap, worst of 12 samples | 10 mV | 2.27 mV | 2.18 mV | 2.40 mV | 2.58 mV | extracted core |
| cmp_decision: decision time at 1 mV overdrive | 10 ns | 2.12 ns | 5.63 ns | 2.41 ns | 1.24 ns | extracted core |
| buf_ugb: buffer bandwidth, worst of 0.2 to 0.8 V | 20 MHz min | 80.5 MHz | 83.6 MHz | 54.0 MHz | 46.6 MHz | schematic |
| buf_pm: buffer phase margin, worst of 0.2 to 0.8 V | 55 deg min | 63.8 deg | 68.3 deg | 64.1 deg | 56.6 deg | schematic |
| buf_follow: bus against the buffer's input, 0.2 to 0.8 V | 10 mV | | 1.04 mV | | | schematic |
| bus_switch_r: switch resistance, 0.2 to 0.8 V | 100 ohm | 15.8 ohm | 28.5 ohm | 33.9 ohm | 14.4 ohm | schematic |
| tri_ota_pm: the integrator's OTA | 45 deg min | 75.3 deg | 76.5 deg | 76.6 deg | 73.6 deg | schematic |
| tri_servo_pm: the midpoint servo | 45 deg min | 54.0 deg | 51.4 deg | 62.1 deg | 54.7 deg | schematic |
| bias_pm: the bias loops, the worse | 45 deg min | 71.9 deg | 73.8 deg | 71.2 deg | 67.3 deg | schematic |
| bias_startup: bias within 5 % after the supply ramp | 10 us | 2.01 us | 3.01 us | 3.46 us | 1.56 us | schematic |
| bias_restart: amplifiers' bias within 1 % after a 20 us clock gap | 3.2 us | 0 us | 0 us | 0 us | 0 us | schematic |
| logic_bench: failures of the sequencer's bench (202 checks) | 0 | 0 | | | | RTL, Verilator and Icarus |
| logic_reset: outputs unknown after reset | 0 | 0 | | | | RTL, Icarus |
| flow_setup, flow_hold: slack at the slow and fast corners, 5 % derate | 0 ns min | 10.02 ns, 0.226 ns | | | | sequencer, OpenROAD flow on sky130hd |
| flow_route: violations after routing | 0 | 0 | | | | sequencer, OpenROAD flow |
| model_4096 (stretch, gates nothing): VA error over 4096 samples, VX swept | 0.5 % | 0.523 % (missed) | | | | model |

The VA error counts each comparator's trip as its own decisions place it, within a span of 0.4 mV.
Over every trip level that the runs' decisions allow, the VA error is at most 2.85 %
(ss_cold). The ladder's taps in these runs were 649.5 to 649.6 mV and 349.7 to 349.8 mV. In the
bias_restart runs Io itself was 76.9, 100.0 and 96.5 % low at the end of the 64-cycle wait at
tt, ss_cold and ss_hot, and 4.2 % high at ff_hot (see Operation).

At two crossings of the specification's ranges beyond these corners, ss at 1.71 V with the
resistors and capacitors low, the buffer's phase margin misses its 55 deg at the top of the
input range: 51.7 deg at 125 C and 54.8 deg at -40 C, both at 0.8 V in (buf_ac on the
schematic, FUJIM run record, "The buffer at the crossings, 2026-12-26"). This stands on the
pending list.

The comparator core is 176.3 by 93.3 um (16448 um2 in its box).

### Over mismatch

`make mismatch` runs the whole circuit with four fixed-seed mismatch samples at each corner
(tt and ss_hot in the run above; ss_cold and ff_hot again from 19:40 UTC after the two fixes
that the next paragraph names, with the nominal runs unchanged). The VA error is the bound over
a phase step, as in the table above.

| corner | VA error, samples 1 to 4 (%) | worst | VX error, worst (mV) | function |
|---|---|---|---|---|
| tt | 1.65, 2.28, 1.95, 1.68 | 2.28 % | 4.05 mV | 1 in each |
| ss_cold | no figure, 2.22, 1.65, 1.63 | 2.22 % | 3.81 mV | 1 in each that ran |
| ss_hot | 2.66, 2.70, 1.11, 1.49 | 2.70 % | 2.71 mV | 1 in each |
| ff_hot | 1.88, 1.74, 2.58, 1.02 | 2.58 % | 4.77 mV | 1 in each |

Every sample that gave figures is within va_err's 3 % and vx_err's 20 mV. Five of the 15 are
above the 2 % that va_err_tt sets for the nominal circuit, from the comparators' untrimmed
offsets. ss_cold sample 1 gives no figure: its whole-circuit simulation ran to its end, but
the model's block run found no corner jump that gives the step it measured, and the top bench
stops there. That fault was not traced further, and the sample stands on the pending list.
The first run lost the same sample earlier, at its crossings, and refused ff_hot sample 3 for
the co-simulation's 1.9 ps time reversal; both of those are mended.

## Curves

`make plots` draws these curves (doc/plots.py) from the runs named above.

![Bus over the counting window](plot_bus.png)

The bus during the self-test at tt with the taps, and the samples that fall above VR+ and below
VR- (`make mismatch`, nominal run at tt).

![Comparator trip offsets over mismatch](plot_thresholds.png)

Each comparator's trip from its tap over the 12 samples at each corner (`make record`, cmp_thr).

![Buffer loop gain](plot_loop_gain.png)

The bus buffer's loop gain at 0.5 V in at each corner, into 10 pF through the bus switch with
the comparators on the bus (`make record`, buf_ac).

![VA error against VX](plot_va_vs_vx.png)

The model's VA error over 4096 samples as the triangle's midpoint moves across the window,
with its parameters from block runs at tt (`make record`, model_sweep).

![Comparator core layout](fujim_core_layout.png)

The drawn comparator core: the ladder and its tap capacitors above, and the two comparators
below as mirror images, each a preamplifier with a common-centroid input pair and its load
resistors, a StrongARM latch and its output latch (drawn by layout/draw_png.py from
build/gds/fujim_core.gds).
