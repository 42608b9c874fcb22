cmp_thr: window comparator trip points with the bus crossing each tap at the triangle's slope
* fujim_core as in the macro, with fujim_bias feeding ib_hi and ib_lo and taking vcm from the
* ladder: vref from 1.2 V through 100 ohm, atb through 100 ohm onto the 10 pF bus, clk 20 MHz
* (1 ns edges, 50 ohm) through a clkbuf_4 to the core and a clkbuf_2 to the bias, hi and lo each
* loaded by the sequencer's input cell, the other bias outputs by diode-connected pfets.
*
* The bus moves at the self-test slope, 0.5 V in 237.04 ns, between extremes about 105 mV beyond
* the taps. A triangle period has four sampling edges that the bus crosses near a tap: vrn
* rising at edge E, vrp rising at E + 150 ns, vrp falling at E + 250 ns, vrn falling at
* E + 400 ns. The segment across 0.45-0.55 V and the height of each extreme are set so that the
* bus passes tap + x(k) exactly at edge k, and a bisection on each x(k) finds the four trip
* levels at once. A trial starts from the operating point on the falling slope, crosses vrn
* at the first clock edge and then reads the next period, so that each crossing read has
* the kicks of the crossings before it as in steady operation: read from a cold start the vrn
* tap stood 0.53 mV off at its rising crossing, read this way each tap stands within 0.02 mV
* of its place in a second whole period. The trip level is the bus voltage measured at the
* core's clock edge.
*
* A rising trip lies above its tap by the comparator's lag (the preamplifier's output pole
* delays the decision by about 3 ns, 6 to 10 mV at this slope) and a falling one as far below,
* so the first brackets are -4 to +20 mV for the rising crossings and -20 to +4 mV for the
* falling ones; eight halvings give 0.094 mV. The bracket counts only when trials fell on both
* sides of the trip; a crossing that saw one side only is searched again over its bracket's end
* +-24 mV in nine halvings. A comparator's trip on a rising and on a falling bus differ by twice
* its lag, which moves both crossings of a period equally and leaves the counts alone. Its
* threshold is the mean of the two, and err_mv compares that with the quiet tap. The decision
* delay is read at the edge after a crossing in a trial that did not trip there, with the bus
* about 100 mV past the trip (an ordinary decision): clk at half supply to the output at half
* supply. The first transient holds the bus still for the quiet taps, then steps it up past vrp
* and down past vrn to show each tap's recovery half a triangle period after a crossing.
*
* Steps are at most 5 ns: the decisions and clock edges set their own fine steps, and a 0.5 ns
* limit over the still parts of each clock cycle took a third of the run for no change.
vdd vdd 0 {vdd}
.options reltol=1e-4

.param trial=0 x1=0 x2=0 x3=0 x4=0
.param slope={0.5/237.037n}
.param ext={50n*slope}
.param vtop={0.65+ext} vbot={0.35-ext}
.csparam slope={slope} vtop={vtop}

* quiet at 0.5 V to tq, up past vrp and hold, down past vrn and hold (trial = 0)
.param tq=0.6u
.param tup={tq+(vtop-0.5)/slope}
.param tdn={tq+0.6u+(vtop-vbot)/slope}
vrec atbs n_atb pwl(0 {(1-trial)*0.5} {tq} {(1-trial)*0.5} {tup} {(1-trial)*vtop} {tq+0.6u} {(1-trial)*vtop}
+ {tdn} {(1-trial)*vbot} {tq+1.3u} {(1-trial)*vbot})

* trial (trial = 1): down past vrn at 25.5 ns, then the period read, E = 125.5 ns (clk's
* third rising edge); see the header
.param kt={0.35-ext+(x1+x4)/2} kp={0.65+ext+(x2+x3)/2}
.param d1={(0.1-x1)/slope} d2={(0.1+x2)/slope} d3={(0.1+x3)/slope} d4={(0.1-x4)/slope}
.param dp={(x3-x2)/(2*slope)} dt={(x4-x1)/(2*slope)}
vtri n_atb 0 pwl(0 {trial*(0.35+x4+25.5n*slope)} {75.5n+dt} {trial*kt}
+ {125.5n+d1} {trial*0.45} {275.5n-d2} {trial*0.55} {325.5n+dp} {trial*kp}
+ {375.5n+d3} {trial*0.55} {525.5n-d4} {trial*0.45} {575.5n+dt} {trial*kt})
ratb atbs atb 100
catb atb 0 10p
vrefs vrefs 0 1.2
rref vrefs vref 100
vclk clks 0 pulse(0 {vdd} 25n 1n 1n 24n 50n)
rclk clks clka 50
vclkc clkcs 0 pulse(0 {vdd} 25n 1n 1n 24n 50n)
rclkc clkcs clkca 50
xcb clkca 0 0 vdd vdd clk sky130_fd_sc_hd__clkbuf_4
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

.control
save v(atb) v(hi) v(lo) v(clk) v(xcore.vrp) v(xcore.vrn) v(vdd) v(vcm)

* ---- quiet taps and their recovery
tran 0.5n 1.9u 0 5n
meas tran vsup find v(vdd) at=0.5u
meas tran vrp_tap avg v(xcore.vrp) from=0.3u to=0.6u
meas tran vrn_tap avg v(xcore.vrn) from=0.3u to=0.6u
* a tap half a triangle period after the bus passed it, against its level at the end of the
* hold; one clock period averages leave out the StrongARM's clock glitch
let tpass = 0.6u + (0.65 - 0.5)/slope + 237n
let ta = tpass - 25n
let tb = tpass + 25n
meas tran vrp_half avg v(xcore.vrp) from=$&ta to=$&tb
meas tran vrp_end avg v(xcore.vrp) from=1.1u to=1.2u
meas tran vrp_max max v(xcore.vrp) from=0.6u to=1.2u
meas tran vrp_min min v(xcore.vrp) from=0.6u to=1.2u
let tpass = 1.2u + (vtop - 0.35)/slope + 237n
let ta = tpass - 25n
let tb = tpass + 25n
meas tran vrn_half avg v(xcore.vrn) from=$&ta to=$&tb
meas tran vrn_end avg v(xcore.vrn) from=1.8u to=1.9u
meas tran vrn_max max v(xcore.vrn) from=1.2u to=1.9u
meas tran vrn_min min v(xcore.vrn) from=1.2u to=1.9u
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
let xlo = vector(4)*0 - 19.96875m
let xhi = vector(4)*0 + 4.03125m
let xlo[0] = -4.03125m
let xhi[0] = 19.96875m
let xlo[1] = -4.03125m
let xhi[1] = 19.96875m
let left = vector(4)*0 + 8
let wide = vector(4)*0
let blo = vector(4)*0
let bhi = vector(4)*0
let got_lo = vector(4)*0
let got_hi = vector(4)*0
let td = vector(4)*0 - 1
let tapx = vector(4)*0
let n = 0
while n lt 17
  if vecmax(left) lt 0.5
    break
  end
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
  tran 0.5n 0.58u 0 5n
  meas tran tc when v(clk)=$vhs rise=3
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
  * decision delay at the next edge where the crossing did not trip at its own: lo falls after
  * crossing 1, hi rises after 2, hi falls after 3, lo rises after 4
  let dl1 = -1
  let dl2 = -1
  let dl3 = -1
  let dl4 = -1
  if u1 lt 0.5
    let ta = tc + 50n
    let tb = ta + 25n
    let tout = 0
    meas tran tout when v(lo)=$vhs fall=1 from=$&ta to=$&tb
    let dl1 = tout - ta
  end
  if u2 lt 0.5
    let ta = tc + 200n
    let tb = ta + 25n
    let tout = 0
    meas tran tout when v(hi)=$vhs rise=1 from=$&ta to=$&tb
    let dl2 = tout - ta
  end
  if u3 gt 0.5
    let ta = tc + 300n
    let tb = ta + 25n
    let tout = 0
    meas tran tout when v(hi)=$vhs fall=1 from=$&ta to=$&tb
    let dl3 = tout - ta
  end
  if u4 gt 0.5
    let ta = tc + 450n
    let tb = ta + 25n
    let tout = 0
    meas tran tout when v(lo)=$vhs rise=1 from=$&ta to=$&tb
    let dl4 = tout - ta
  end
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
  set dl1 = "$&dl1"
  set dl2 = "$&dl2"
  set dl3 = "$&dl3"
  set dl4 = "$&dl4"
  setplot const
  let lv = vector(4)
  let lv[0] = $l1
  let lv[1] = $l2
  let lv[2] = $l3
  let lv[3] = $l4
  let tap = vector(4)
  let tap[0] = $m1
  let tap[1] = $m2
  let tap[2] = $m3
  let tap[3] = $m4
  let up = vector(4)
  let up[0] = $u1
  let up[1] = $u2
  let up[2] = $u3
  let up[3] = $u4
  let dd = vector(4)
  let dd[0] = $dl1
  let dd[1] = $dl2
  let dd[2] = $dl3
  let dd[3] = $dl4
  let i = 0
  while i lt 4
    if dd[i] gt 0
      let td[i] = dd[i]
    end
    if left[i] gt 0.5
      if up[i] gt 0.5
        let xhi[i] = xm[i]
        let bhi[i] = lv[i]
        let got_hi[i] = 1
      else
        let xlo[i] = xm[i]
        let blo[i] = lv[i]
        let got_lo[i] = 1
      end
      let tapx[i] = tap[i]
      let left[i] = left[i] - 1
      * a crossing that saw one side only: search again around the bracket's end, once
      if left[i] lt 0.5
        if wide[i] lt 0.5
          if got_hi[i] lt 0.5
            let xlo[i] = xhi[i] - 24m
            let xhi[i] = xhi[i] + 24m
            let left[i] = 9
            let wide[i] = 1
            let got_lo[i] = 0
          else
            if got_lo[i] lt 0.5
              let xhi[i] = xlo[i] + 24m
              let xlo[i] = xlo[i] - 24m
              let left[i] = 9
              let wide[i] = 1
              let got_hi[i] = 0
            end
          end
        end
      end
    end
    let i = i + 1
  end
  let n = n + 1
end
* ---- figures: each trip is the mean of the closest levels on either side
let ok = got_lo[0] and got_lo[1] and got_lo[2] and got_lo[3]
let ok = ok and got_hi[0] and got_hi[1] and got_hi[2] and got_hi[3]
let ok = ok and (vecmin(td) gt 0)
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
  let vrn_move_rise_mv = (tapx[0] - vrn_tap)*1000
  let vrp_move_rise_mv = (tapx[1] - vrp_tap)*1000
  let vrp_move_fall_mv = (tapx[2] - vrp_tap)*1000
  let vrn_move_fall_mv = (tapx[3] - vrn_tap)*1000
  let tdec_lo_fall_ns = td[0]*1e9
  let tdec_hi_rise_ns = td[1]*1e9
  let tdec_hi_fall_ns = td[2]*1e9
  let tdec_lo_rise_ns = td[3]*1e9
  let tdec_hi_ns = (tdec_hi_rise_ns + tdec_hi_fall_ns)/2
  let tdec_lo_ns = (tdec_lo_rise_ns + tdec_lo_fall_ns)/2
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
  echo "tdec_hi_rise_ns = $&tdec_hi_rise_ns"
  echo "tdec_hi_fall_ns = $&tdec_hi_fall_ns"
  echo "tdec_lo_rise_ns = $&tdec_lo_rise_ns"
  echo "tdec_lo_fall_ns = $&tdec_lo_fall_ns"
  echo "tdec_hi_ns = $&tdec_hi_ns"
  echo "tdec_lo_ns = $&tdec_lo_ns"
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
  echo "cmp_thr: a trip lies outside its searched brackets, or a decision delay was not found"
end
.endc
.end
