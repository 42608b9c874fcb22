cmp_thr: each window comparator's trip point against its own ladder tap, with tap glitch
* fujim_core as in the macro: vref from 1.2 V through 100 ohm, atb through 100 ohm onto the
* 10 pF bus, clk 20 MHz (1 ns edges, 50 ohm) through a clkbuf_4, hi and lo each loaded by
* the sequencer's input cell (buf_1), 10 uA bench sinks standing in for the bias generator.
* atb: 20 mV below vrn (0.33 V) for 10 clocks, ramp to 0.37 V at 0.25 mV a clock (160
* clocks), step to 0.63 V, 8 clocks to settle, ramp to 0.67 V at 0.25 mV a clock.
* The first 10 clocks are decisive (20 mV beyond each tap), so both latches start known.
* reltol 1e-4 and a 5 ns step limit: at the kit's default tolerance the trip moved by about
* 1 mV with the time step, and a coarse step once let an output change 18 mV early.
* Resolution of a trip: one ramp step, 0.25 mV.
vdd vdd 0 {vdd}
.options reltol=1e-4
vrefs vrefs 0 1.2
rref vrefs vref 100
vatb atbs 0 pwl(0 0.33 0.5u 0.33 8.5u 0.37 8.6u 0.37 8.61u 0.63 9u 0.63 17u 0.67)
ratb atbs atb 100
catb atb 0 10p
vclk clks 0 pulse(0 {vdd} 25n 1n 1n 24n 50n)
rclk clks clka 50
xcb clka 0 0 vdd vdd clk sky130_fd_sc_hd__clkbuf_4
ihi ib_hi 0 10u
ilo ib_lo 0 10u
xcore vdd 0 vref clk atb ib_hi ib_lo hi lo vcm fujim_core
xsh hi 0 0 vdd vdd hi_seq sky130_fd_sc_hd__buf_1
xsl lo 0 0 vdd vdd lo_seq sky130_fd_sc_hd__buf_1
.control
save v(atb) v(hi) v(lo) v(xcore.vrp) v(xcore.vrn) v(vdd) i(vdd)
tran 1n 17u 0 5n
meas tran vsup find v(vdd) at=1u
let vh = vsup/2
* both outputs in their start state just before each ramp (else no trip can be seen)
meas tran lo_start find v(lo) at=0.45u
meas tran hi_start find v(hi) at=8.95u
* first change of each output after its ramp starts; a comparator that never trips fails here
let tlo = -1
let thi = -1
meas tran tlo when v(lo)=$&vh fall=1 from=0.45u to=8.55u
meas tran thi when v(hi)=$&vh rise=1 from=8.95u to=17u
* the sampling edge that made the change: the last clk rising edge before it
* (source 50 % crossings at 25.5 ns + k 50 ns; the clkbuf adds a fraction of a ns, 5 uV of ramp)
let klo = floor((tlo - 25.5n)/50n)
let khi = floor((thi - 25.5n)/50n)
let tslo = 25.5n + klo*50n
let tshi = 25.5n + khi*50n
meas tran trip_lo find v(atb) at=$&tslo
meas tran trip_hi find v(atb) at=$&tshi
* each tap over its own ramp, and its glitch in one clock near the trip region
meas tran vrn_tap avg v(xcore.vrn) from=0.5u to=8.5u
meas tran vrp_tap avg v(xcore.vrp) from=9u to=17u
meas tran vrn_pp pp v(xcore.vrn) from=4.5u to=4.55u
meas tran vrp_pp pp v(xcore.vrp) from=13u to=13.05u
* supply current of the core and its loads, from the transient
meas tran idd_avg avg i(vdd) from=1u to=17u
let err_lo_mv = (trip_lo - vrn_tap)*1000
let err_hi_mv = (trip_hi - vrp_tap)*1000
let err_mv = abs(err_lo_mv)
if abs(err_hi_mv) > err_mv
  let err_mv = abs(err_hi_mv)
end
let vrn_glitch_mv = vrn_pp*1000
let vrp_glitch_mv = vrp_pp*1000
let idd_ua = -idd_avg*1e6
if (tlo > 0) & (thi > 0) & (lo_start > vh) & (hi_start < vh)
  echo "trip_lo_v = $&trip_lo"
  echo "trip_hi_v = $&trip_hi"
  echo "vrn_tap_v = $&vrn_tap"
  echo "vrp_tap_v = $&vrp_tap"
  echo "err_lo_mv = $&err_lo_mv"
  echo "err_hi_mv = $&err_hi_mv"
  echo "err_mv = $&err_mv"
else
  echo "cmp_thr: a comparator did not trip inside its window"
end
echo "vrn_glitch_mv = $&vrn_glitch_mv"
echo "vrp_glitch_mv = $&vrp_glitch_mv"
echo "idd_core_ua = $&idd_ua"
.endc
.end
