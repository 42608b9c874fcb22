cmp_thr: window comparator trip points with the bus crossing each tap at the triangle's slope
* fujim_core as in the macro, with fujim_bias feeding ib_hi and ib_lo and taking vcm from the
* ladder: vref from 1.2 V through 100 ohm, atb through 100 ohm onto the 10 pF bus, clk 20 MHz
* (1 ns edges, 50 ohm) through a clkbuf_4 to the core and a clkbuf_2 to the bias, hi and lo each
* loaded by the sequencer's input cell, the other bias outputs by diode-connected pfets.
*
* The bus moves at the self-test slope, 0.5 V in 237.04 ns, between extremes about 105 mV beyond
* the taps. Each triangle period has four sampling edges that the bus crosses near a tap: vrn
* rising at edge E, vrp rising at E + 150 ns, vrp falling at E + 250 ns, vrn falling at
* E + 400 ns. The segment across 0.45-0.55 V and the height of each extreme are set so that the
* bus passes tap + x(k) exactly at edge k, and a bisection on each x(k) in nine trials
* (+-24 mV in, 0.094 mV out) finds the four trip levels at once; +-16 mV held too little of a
* rising or falling trip at ss_cold, where the lag alone reached 10 mV. A trial runs two identical
* periods from the operating point and reads the second, so each crossing sees the taps as they
* are in steady operation. The trip level is the bus voltage measured at the core's clock edge.
*
* A comparator's trip on a rising and on a falling bus differ by twice its lag (the preamplifier's
* output pole delays the decision by about 2 ns, 4 mV at this slope); the lag moves both crossings
* of a period equally and leaves the counts alone. Its threshold is the mean of the two, and
* err_mv compares that with the quiet tap. The first transient holds the bus still for the quiet
* taps, then steps it up past vrp and down past vrn to show each tap's recovery half a triangle
* period after a crossing.
vdd vdd 0 {vdd}
.options reltol=1e-4

.param trial=0 x1=0 x2=0 x3=0 x4=0
.param slope={0.5/237.037n}
.param ext={50n*slope}
.param vtop={0.65+ext} vbot={0.35-ext}
.csparam slope={slope} vtop={vtop}

* quiet at 0.5 V to 1 us, up past vrp and hold, down past vrn and hold (trial = 0)
.param tup={1u+(vtop-0.5)/slope}
.param tdn={1.6u+(vtop-vbot)/slope}
vrec atbs n_atb pwl(0 {(1-trial)*0.5} 1u {(1-trial)*0.5} {tup} {(1-trial)*vtop} 1.6u {(1-trial)*vtop}
+ {tdn} {(1-trial)*vbot} 2.3u {(1-trial)*vbot})

* two identical periods with edges E = 125.5 ns and 625.5 ns (trial = 1); see the header
.param ea=125.5n eb=625.5n
.param kt={0.35-ext+(x1+x4)/2} kp={0.65+ext+(x2+x3)/2}
.param d1={(0.1-x1)/slope} d2={(0.1+x2)/slope} d3={(0.1+x3)/slope} d4={(0.1-x4)/slope}
.param dp={(x3-x2)/(2*slope)} dt={(x4-x1)/(2*slope)}
vtri n_atb 0 pwl(0 {trial*kt} {ea-50n+dt} {trial*kt}
+ {ea+d1} {trial*0.45} {ea+150n-d2} {trial*0.55} {ea+200n+dp} {trial*kp}
+ {ea+250n+d3} {trial*0.55} {ea+400n-d4} {trial*0.45} {ea+450n+dt} {trial*kt}
+ {eb+d1} {trial*0.45} {eb+150n-d2} {trial*0.55} {eb+200n+dp} {trial*kp}
+ {eb+250n+d3} {trial*0.55} {eb+400n-d4} {trial*0.45} {eb+450n+dt} {trial*kt})
ratb atbs atb 100
catb atb 0 10p
vrefs vrefs 0 1.2
rref vrefs vref 100
vclk clks 0 pulse(0 {vdd} 25n 1n 1n 24n 50n)
rclk clks clka 50
xcb clka 0 0 vdd vdd clk sky130_fd_sc_hd__clkbuf_4
xcbb clka 0 0 vdd vdd clk_bias sky130_fd_sc_hd__clkbuf_2

xbias vdd 0 vcm clk_bias vdd ib_ota ib_buf ib_hi ib_lo io fujim_bias
xcore vdd 0 vref clk atb ib_hi ib_lo hi lo vcm fujim_core
xsh hi 0 0 vdd vdd hi_seq sky130_fd_sc_hd__buf_1
xsl lo 0 0 vdd vdd lo_seq sky130_fd_sc_hd__buf_1
* the bias outputs that the core does not use, loaded as by their consumers
xlota ib_ota ib_ota vdd vdd sky130_fd_pr__pfet_01v8 L=1 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xlbuf ib_buf ib_buf vdd vdd sky130_fd_pr__pfet_01v8 L=0.5 W=20 nf=2 ad=5.8 as=5.8 pd=41.16 ps=41.16
xlio io io vdd vdd sky130_fd_pr__pfet_01v8 L=2 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
* estimated wire loads of the bias nets
cw_ib_hi ib_hi 0 5f
cw_ib_lo ib_lo 0 5f
cw_vcm vcm 0 8f
* the bias runs as after its start-up (see the file)
.include benches/bias_preroll.inc

.control
save v(atb) v(hi) v(lo) v(clk) v(xcore.vrp) v(xcore.vrn) v(vdd) v(xbias.xcore.gc) v(xbias.x2) v(xbias.xcore.ga) v(vcm)
source benches/bias_preroll.ngs
reset

* ---- quiet taps and their recovery
tran 0.5n 2.3u
meas tran vsup find v(vdd) at=0.9u
meas tran vrp_tap avg v(xcore.vrp) from=0.5u to=1u
meas tran vrn_tap avg v(xcore.vrn) from=0.5u to=1u
* a tap half a triangle period after the bus passed it, against its level at the end of the
* hold; one clock period averages leave out the StrongARM's clock glitch
let tpass = 1u + (0.65 - 0.5)/slope + 237n
let ta = tpass - 25n
let tb = tpass + 25n
meas tran vrp_half avg v(xcore.vrp) from=$&ta to=$&tb
meas tran vrp_end avg v(xcore.vrp) from=1.5u to=1.6u
meas tran vrp_max max v(xcore.vrp) from=1u to=1.6u
meas tran vrp_min min v(xcore.vrp) from=1u to=1.6u
let tpass = 1.6u + (vtop - 0.35)/slope + 237n
let ta = tpass - 25n
let tb = tpass + 25n
meas tran vrn_half avg v(xcore.vrn) from=$&ta to=$&tb
meas tran vrn_end avg v(xcore.vrn) from=2.2u to=2.3u
meas tran vrn_max max v(xcore.vrn) from=1.6u to=2.3u
meas tran vrn_min min v(xcore.vrn) from=1.6u to=2.3u
set q_vsup = "$&vsup"
set q_vrp = "$&vrp_tap"
set q_vrn = "$&vrn_tap"
let r = (vrp_max - vrp_min)*1000
set q_pk = "$&r"
let r = (vrp_half - vrp_end)*1000
set q_pr = "$&r"
let r = (vrn_max - vrn_min)*1000
set q_nk = "$&r"
let r = (vrn_half - vrn_end)*1000
set q_nr = "$&r"

* ---- bisection on the four crossing levels; its state lives in the const plot
* crossing 1 vrn rising, 2 vrp rising, 3 vrp falling, 4 vrn falling
setplot const
let vh = $q_vsup/2
set vhs = "$&vh"
let vrp_tap = $q_vrp
let vrn_tap = $q_vrn
let xlo = vector(4)*0 - 24m
let xhi = vector(4)*0 + 24m
let blo = vector(4)*0
let bhi = vector(4)*0
let got_lo = vector(4)*0
let got_hi = vector(4)*0
let n = 0
while n lt 9
  let xm = (xlo + xhi)/2
  let xm1 = xm[0]
  let xm2 = xm[1]
  let xm3 = xm[2]
  let xm4 = xm[3]
  alterparam trial = 1
  alterparam x1 = $&xm1
  alterparam x2 = $&xm2
  alterparam x3 = $&xm3
  alterparam x4 = $&xm4
  reset
  tran 0.5n 1.08u
  meas tran tc when v(clk)=$vhs rise=13
  let te = tc
  meas tran lv1 find v(atb) at=$&te
  meas tran tp1 find v(xcore.vrn) at=$&te
  let te = tc + 25n
  meas tran q1 find v(lo) at=$&te
  let te = tc + 150n
  meas tran lv2 find v(atb) at=$&te
  meas tran tp2 find v(xcore.vrp) at=$&te
  let te = tc + 175n
  meas tran q2 find v(hi) at=$&te
  let te = tc + 250n
  meas tran lv3 find v(atb) at=$&te
  meas tran tp3 find v(xcore.vrp) at=$&te
  let te = tc + 275n
  meas tran q3 find v(hi) at=$&te
  let te = tc + 400n
  meas tran lv4 find v(atb) at=$&te
  meas tran tp4 find v(xcore.vrn) at=$&te
  let te = tc + 425n
  meas tran q4 find v(lo) at=$&te
  * up: the trip lies below the level just tried (a rising crossing that tripped, a falling one
  * that did not)
  let u1 = q1 lt $vhs
  let u2 = q2 gt $vhs
  let u3 = q3 gt $vhs
  let u4 = q4 lt $vhs
  set l1 = "$&lv1"
  set l2 = "$&lv2"
  set l3 = "$&lv3"
  set l4 = "$&lv4"
  set m1 = "$&tp1"
  set m2 = "$&tp2"
  set m3 = "$&tp3"
  set m4 = "$&tp4"
  set u1 = "$&u1"
  set u2 = "$&u2"
  set u3 = "$&u3"
  set u4 = "$&u4"
  setplot const
  if $u1
    let xhi[0] = xm[0]
    let bhi[0] = $l1
    let got_hi[0] = 1
  else
    let xlo[0] = xm[0]
    let blo[0] = $l1
    let got_lo[0] = 1
  end
  if $u2
    let xhi[1] = xm[1]
    let bhi[1] = $l2
    let got_hi[1] = 1
  else
    let xlo[1] = xm[1]
    let blo[1] = $l2
    let got_lo[1] = 1
  end
  if $u3
    let xhi[2] = xm[2]
    let bhi[2] = $l3
    let got_hi[2] = 1
  else
    let xlo[2] = xm[2]
    let blo[2] = $l3
    let got_lo[2] = 1
  end
  if $u4
    let xhi[3] = xm[3]
    let bhi[3] = $l4
    let got_hi[3] = 1
  else
    let xlo[3] = xm[3]
    let blo[3] = $l4
    let got_lo[3] = 1
  end
  let n = n + 1
end

* ---- figures: each trip is the mean of the closest levels on either side
let ok = got_lo[0] and got_lo[1] and got_lo[2] and got_lo[3]
let ok = ok and got_hi[0] and got_hi[1] and got_hi[2] and got_hi[3]
if ok
  let trip = (blo + bhi)/2
  let resolution_mv = 1000*vecmax(bhi - blo)
  let trip_lo_rise_v = trip[0]
  let trip_hi_rise_v = trip[1]
  let trip_hi_fall_v = trip[2]
  let trip_lo_fall_v = trip[3]
  let thr_hi_v = (trip_hi_rise_v + trip_hi_fall_v)/2
  let thr_lo_v = (trip_lo_rise_v + trip_lo_fall_v)/2
  let err_hi_mv = (thr_hi_v - vrp_tap)*1000
  let err_lo_mv = (thr_lo_v - vrn_tap)*1000
  let err_mv = abs(err_hi_mv)
  if abs(err_lo_mv) gt err_mv
    let err_mv = abs(err_lo_mv)
  end
  let lag_hi_ns = (trip_hi_rise_v - trip_hi_fall_v)/(2*slope)*1e9
  let lag_lo_ns = (trip_lo_rise_v - trip_lo_fall_v)/(2*slope)*1e9
  let taps = vector(4)*0 + vrn_tap
  let taps[1] = vrp_tap
  let taps[2] = vrp_tap
  let err_edge_mv = 1000*vecmax(abs(trip - taps))
  let vrn_move_rise_mv = ($m1 - vrn_tap)*1000
  let vrp_move_rise_mv = ($m2 - vrp_tap)*1000
  let vrp_move_fall_mv = ($m3 - vrp_tap)*1000
  let vrn_move_fall_mv = ($m4 - vrn_tap)*1000
  echo "vrp_tap_v = $&vrp_tap"
  echo "vrn_tap_v = $&vrn_tap"
  echo "trip_hi_rise_v = $&trip_hi_rise_v"
  echo "trip_hi_fall_v = $&trip_hi_fall_v"
  echo "trip_lo_rise_v = $&trip_lo_rise_v"
  echo "trip_lo_fall_v = $&trip_lo_fall_v"
  echo "thr_hi_v = $&thr_hi_v"
  echo "thr_lo_v = $&thr_lo_v"
  echo "err_hi_mv = $&err_hi_mv"
  echo "err_lo_mv = $&err_lo_mv"
  echo "lag_hi_ns = $&lag_hi_ns"
  echo "lag_lo_ns = $&lag_lo_ns"
  echo "err_edge_mv = $&err_edge_mv"
  echo "resolution_mv = $&resolution_mv"
  echo "vrp_move_rise_mv = $&vrp_move_rise_mv"
  echo "vrp_move_fall_mv = $&vrp_move_fall_mv"
  echo "vrn_move_rise_mv = $&vrn_move_rise_mv"
  echo "vrn_move_fall_mv = $&vrn_move_fall_mv"
  echo "vrp_kick_mv = $q_pk"
  echo "vrp_residual_mv = $q_pr"
  echo "vrn_kick_mv = $q_nk"
  echo "vrn_residual_mv = $q_nr"
  echo "err_mv = $&err_mv"
else
  echo "cmp_thr: a trip lies outside +-24 mV of its nominal tap"
end
.endc
.end
