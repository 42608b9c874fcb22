cmp_tdec: decision time of both window comparators at 1 mV beyond each one's own trip point
* fujim_core as in the macro: vref from 1.2 V through 100 ohm, atb through 100 ohm onto the
* 10 pF bus, clk 20 MHz (1 ns edges, 50 ohm) through a clkbuf_4, hi and lo each loaded by
* the sequencer's input cell (buf_1); fujim_bias feeds ib_hi and ib_lo and takes vcm from the
* ladder, its other outputs loaded by diode-connected pfets as by their consumers.
* 1. Trip search (srch = 1): atb held at a trial value (vtest) for 3 clocks; the output after
*    the third decision says which side it is on. 11 halvings from the tap +-20 mV: 0.02 mV.
* 2. Steps (srch = 0), one transient for each comparator, so that neither tap is still
*    recovering from the other's large atb swing: atb starts 20 mV on the far side of the
*    trip, steps to 1 mV beyond it (output changes at clk rise 3, 125 ns), then to 1 mV short
*    of it (changes back at clk rise 5, 225 ns). Each step has a 1 ns edge 15 ns before its
*    clk rising edge. Decision time: clk at the core's pin through vdd/2 to the output
*    through vdd/2. The reset half-cycle after each decision shows that the latch holds.
* 3. Preamplifier gain: an AC run with atb held at each comparator's own trip point and the
*    clock low (StrongARM in reset as the load); gain = |v(pp) - v(pn)| / |v(atb)| at 100 kHz,
*    -3 dB frequency and output common mode.
vdd vdd 0 {vdd}
* tight tolerance: sub-mV decisions start from a few mV at the StrongARM
.options reltol=1e-4
.param srch=1 ph=1 vtest=0.65 thi=0.65 tlo=0.35
* step levels: ph = 1 the hi comparator (from below), ph = 0 the lo comparator (from above)
.param va0={srch*vtest + (1-srch)*(ph*(thi-0.02) + (1-ph)*(tlo+0.02))}
.param va1={srch*vtest + (1-srch)*(ph*(thi+0.001) + (1-ph)*(tlo-0.001))}
.param va2={srch*vtest + (1-srch)*(ph*(thi-0.001) + (1-ph)*(tlo+0.001))}
vrefs vrefs 0 1.2
rref vrefs vref 100
vatb atbs 0 dc {vtest} ac 1 pwl(0 {va0} 110n {va0} 111n {va1} 210n {va1} 211n {va2} 300n {va2})
ratb atbs atb 100
catb atb 0 10p
vclk clks 0 pulse(0 {vdd} 25n 1n 1n 24n 50n)
rclk clks clka 50
xcb clka 0 0 vdd vdd clk sky130_fd_sc_hd__clkbuf_4
xcbb clka 0 0 vdd vdd clk_bias sky130_fd_sc_hd__clkbuf_2
* the bias block is not drawn: its schematic feeds the core in every configuration
.include ip/fujim_bias.spice
xbias vdd 0 vcm clk_bias vdd ib_ota ib_buf ib_hi ib_lo io fujim_bias
xlota ib_ota ib_ota vdd vdd sky130_fd_pr__pfet_01v8 L=1 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xlbuf ib_buf ib_buf vdd vdd sky130_fd_pr__pfet_01v8 L=0.5 W=20 nf=2 ad=5.8 as=5.8 pd=41.16 ps=41.16
xlio io io vdd vdd sky130_fd_pr__pfet_01v8 L=2 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
cw_ib_hi ib_hi 0 5f
cw_ib_lo ib_lo 0 5f
cw_vcm vcm 0 8f
xcore vdd 0 vref clk atb ib_hi ib_lo hi lo vcm fujim_core
xsh hi 0 0 vdd vdd hi_seq sky130_fd_sc_hd__buf_1
xsl lo 0 0 vdd vdd lo_seq sky130_fd_sc_hd__buf_1
.control
save v(atb) v(hi) v(lo) v(clk) v(vdd) v(xcore.vrp) v(xcore.vrn) v(xcore.xchi.sq) v(xcore.xchi.sqb) v(xcore.xclo.sq) v(xcore.xclo.sqb) v(vcm)
* search state lives in the const plot, which every transient's plot can see
setplot const
* hi: bracket vrp -+ 20 mV (the nominal tap; the measured tap is printed beside it)
let lo_v = 0.63
let hi_v = 0.67
let n = 0
while n < 11
  let mid = (lo_v + hi_v)/2
  alterparam vtest = $&mid
  reset
  tran 1n 140n
  meas tran vs find v(vdd) at=130n
  meas tran outv find v(hi) at=130n
  if outv > vs/2
    setplot const
    let hi_v = mid
  else
    setplot const
    let lo_v = mid
  end
  let n = n + 1
end
let trip_hi = (lo_v + hi_v)/2
let found_hi = (trip_hi gt 0.631) and (trip_hi lt 0.669)
* lo: lo = 1 below the trip
let lo_v = 0.33
let hi_v = 0.37
let n = 0
while n < 11
  let mid = (lo_v + hi_v)/2
  alterparam vtest = $&mid
  reset
  tran 1n 140n
  meas tran vs find v(vdd) at=130n
  meas tran outv find v(lo) at=130n
  if outv > vs/2
    setplot const
    let lo_v = mid
  else
    setplot const
    let hi_v = mid
  end
  let n = n + 1
end
let trip_lo = (lo_v + hi_v)/2
let found_lo = (trip_lo gt 0.331) and (trip_lo lt 0.369)
echo "trip_hi_v = $&trip_hi"
echo "trip_lo_v = $&trip_lo"
* ---- preamplifier gain, -3 dB frequency and output common mode at each trip point
setplot const
alterparam vtest = $&const.trip_hi
reset
op
let cm = (v(xcore.xchi.pp) + v(xcore.xchi.pn))/2
set cmh_s = "$&cm"
ac dec 20 100k 2g
let g = mag(v(xcore.xchi.pp) - v(xcore.xchi.pn))
meas ac gain_hi find g at=100k
let g3 = gain_hi/sqrt(2)
let bw_hi = -1
meas ac bw_hi when g=$&g3 fall=1
set gh_s = "$&gain_hi"
set bh_s = "$&bw_hi"
setplot const
alterparam vtest = $&const.trip_lo
reset
op
let cm = (v(xcore.xclo.pp) + v(xcore.xclo.pn))/2
set cml_s = "$&cm"
ac dec 20 100k 2g
let g = mag(v(xcore.xclo.pp) - v(xcore.xclo.pn))
meas ac gain_lo find g at=100k
let g3 = gain_lo/sqrt(2)
let bw_lo = -1
meas ac bw_lo when g=$&g3 fall=1
let bw_hi = $bh_s
if (bw_hi gt 0) and (bw_lo gt 0)
  let bw_hi_mhz = bw_hi/1e6
  let bw_lo_mhz = bw_lo/1e6
  echo "gain_hi = $gh_s"
  echo "gain_lo = $&gain_lo"
  echo "bw_hi_mhz = $&bw_hi_mhz"
  echo "bw_lo_mhz = $&bw_lo_mhz"
  echo "cm_hi_v = $cmh_s"
  echo "cm_lo_v = $cml_s"
else
  echo "cmp_tdec: a preamplifier's -3 dB frequency lies outside the AC sweep"
end

* ---- steps, hi comparator
alterparam srch = 0
alterparam ph = 1
alterparam thi = $&trip_hi
alterparam tlo = $&trip_lo
reset
tran 0.05n 300n
meas tran vsup find v(vdd) at=20n
let vh = vsup/2
meas tran vrp_tap find v(xcore.vrp) at=120n
meas tran atb_hi_1 find v(atb) at=125n
meas tran atb_hi_2 find v(atb) at=225n
meas tran tc3h when v(clk)=$&vh rise=3
meas tran tc5h when v(clk)=$&vh rise=5
* a measure that finds nothing keeps these, so no tdec_ns is printed
let thr = -1
let thf = -1
meas tran thr when v(hi)=$&vh rise=1 from=110n to=175n
meas tran thf when v(hi)=$&vh fall=1 from=210n to=275n
* hold through the reset half-cycle after each decision (clk low 150-175, 250-275 ns):
* hi stays while both StrongARM outputs are reset low
meas tran hi1_min min v(hi) from=151n to=174n
meas tran hi0_max max v(hi) from=251n to=274n
meas tran sahi_max1 max v(xcore.xchi.sq) from=153n to=174n
meas tran sahi_max2 max v(xcore.xchi.sqb) from=253n to=274n
let hr = (thr - tc3h)*1e9
let hf = (thf - tc5h)*1e9
let hok = (hi1_min gt 0.9*vsup) and (hi0_max lt 0.1*vsup) and (sahi_max1 lt 0.1*vsup) and (sahi_max2 lt 0.1*vsup)
let odh = (atb_hi_1 - vrp_tap)*1000
echo "td_hi_rise_ns = $&hr"
echo "td_hi_fall_ns = $&hf"
echo "hi_hold_high_min_v = $&hi1_min"
echo "hi_hold_low_max_v = $&hi0_max"
echo "hold_hi_ok = $&hok"
echo "hi_step_from_tap_mv = $&odh"
set hr_s = "$&hr"
set hf_s = "$&hf"
set hok_s = "$&hok"
* ---- steps, lo comparator
alterparam ph = 0
reset
tran 0.05n 300n
meas tran vsup find v(vdd) at=20n
let vh = vsup/2
meas tran vrn_tap find v(xcore.vrn) at=120n
meas tran atb_lo_1 find v(atb) at=125n
meas tran tc3l when v(clk)=$&vh rise=3
meas tran tc5l when v(clk)=$&vh rise=5
let tlr = -1
let tlf = -1
meas tran tlr when v(lo)=$&vh rise=1 from=110n to=175n
meas tran tlf when v(lo)=$&vh fall=1 from=210n to=275n
meas tran lo1_min min v(lo) from=151n to=174n
meas tran lo0_max max v(lo) from=251n to=274n
meas tran salo_max1 max v(xcore.xclo.sq) from=153n to=174n
meas tran salo_max2 max v(xcore.xclo.sqb) from=253n to=274n
let lr = (tlr - tc3l)*1e9
let lf = (tlf - tc5l)*1e9
let lok = (lo1_min gt 0.9*vsup) and (lo0_max lt 0.1*vsup) and (salo_max1 lt 0.1*vsup) and (salo_max2 lt 0.1*vsup)
let odl = (atb_lo_1 - vrn_tap)*1000
echo "td_lo_rise_ns = $&lr"
echo "td_lo_fall_ns = $&lf"
echo "lo_hold_high_min_v = $&lo1_min"
echo "lo_hold_low_max_v = $&lo0_max"
echo "hold_lo_ok = $&lok"
echo "lo_step_from_tap_mv = $&odl"
* ---- the worst of the four
let hr = $hr_s
let hf = $hf_s
let tdec = hr
if hf > tdec
  let tdec = hf
end
if lr > tdec
  let tdec = lr
end
if lf > tdec
  let tdec = lf
end
let tmin = hr
if hf < tmin
  let tmin = hf
end
if lr < tmin
  let tmin = lr
end
if lf < tmin
  let tmin = lf
end
let ok = found_hi and found_lo and (tmin gt 0)
if ok
  echo "tdec_ns = $&tdec"
  echo "tdec_min_ns = $&tmin"
else
  echo "cmp_tdec: no trip point inside the search window, or an output moved before its edge"
end
.endc
.end
