buf_ac: bus buffer loop gain into 10 pF through the bus switch
* fujim_buf + fujim_tgate (leaf cell, supplied by signoff) + 10 pF on atb, with the comparator
* core (both preamps' inputs) on atb as in the macro; input through fujim_mux (sel = 0, the
* triangle path) from a source with 1 kohm (the ramp's source impedance; the triangle's OTA
* output is lower) on each mux input. fujim_bias feeds ib, ib_hi and ib_lo, with vcm from the
* core's ladder and clk 20 MHz through a clkbuf_2; ib_ota and io are loaded by diode-connected
* pfets as by their consumers. The core's clock is held low through the AC runs.
* Loop broken at DC only: 1 MH from the bus to the buffer's fb, AC injected into fb through
* 1 F; loop gain = -v(atb)/v(fbi) at 0.2, 0.35, 0.5, 0.65 and 0.8 V in. ugb_mhz and pm_deg are
* the worst over those levels, printed only when every level gave a figure; each level's own are
* printed as ugb_mhz_at_mv_<mV> and pm_deg_at_mv_<mV>; the loop gain at 0.5 V (dB, deg) goes to
* buf_ac_loop_gain.txt for the datasheet's plot. tail_headroom_v = vdd - v(tail) at 0.8 V
* in. follow_err_mv = largest |v(atb) - v(y)| over a dc sweep of 0.2-0.8 V in. For the transient
* the break is altered to a short: idd_ua = mean supply current at 0.5 V in (the bias generator
* and the core included), slew_vus = the slower of the 35-65% slopes of the bus on 0.25 <-> 0.75 V
* input steps (1 ns edges).
* A figure is printed only when its measure succeeded.
vdd vdd 0 {vdd}
.include ip/fujim_mux.spice
.include ip/fujim_buf.spice

* sequencer outputs as real sources through 1 kohm into kit standard cells
vdrv drv_s 0 {vdd}
rdrv drv_s drv_en 1k
xen drv_en 0 0 vdd vdd en sky130_fd_sc_hd__buf_2
xenb drv_en 0 0 vdd vdd enb sky130_fd_sc_hd__inv_2
vsel sel_s 0 0
rsel sel_s sel_in 1k
xsel sel_in 0 0 vdd vdd sel sky130_fd_sc_hd__buf_2

* sources: input (dc 0.5 V for the AC runs; steps 0.25 <-> 0.75 V with 1 ns edges for slew)
vin vin_s 0 dc 0.5 pwl(0 0.5 100n 0.5 101n 0.25 300n 0.25 301n 0.75 500n 0.75 501n 0.25)
rin vin_s tri 1k
vramp ramp_s 0 0.5
rramp ramp_s ramp 1k

xmux vdd 0 tri ramp sel y fujim_mux
xbuf vdd 0 y bout fbi ib fujim_buf
xsw bout atb en enb vdd 0 fujim_tgate
cbus atb 0 10p
* bias generator, as in the macro
vcms vcms 0 0.5
rcm vcms vcm 30k
ccm vcm 0 2p
vclk clks 0 pulse(0 {vdd} 25n 1n 1n 24n 50n)
rclk clks clka 50
xcbb clka 0 0 vdd vdd clk_bias sky130_fd_sc_hd__clkbuf_2
xbias vdd 0 vcm clk_bias vdd ib_ota ib ib_hi ib_lo io fujim_bias
xlota ib_ota ib_ota vdd vdd sky130_fd_pr__pfet_01v8 L=1 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xlio io io vdd vdd sky130_fd_pr__pfet_01v8 L=2 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
cw_ib ib 0 5f
cw_vcm vcm 0 8f
cw_ib_hi ib_hi 0 5f
cw_ib_lo ib_lo 0 5f
* the comparator core on the bus, its ladder from a 1.2 V reference through 100 ohm
vref vref_s 0 1.2
rref vref_s vref 100
vckc ckc 0 0
xcore vdd 0 vref ckc atb ib_hi ib_lo hi lo vcm fujim_core
xsh hi 0 0 vdd vdd hi_seq sky130_fd_sc_hd__buf_1
xsl lo 0 0 vdd vdd lo_seq sky130_fd_sc_hd__buf_1

* loop break
lbrk atb fbi 1e6
cinj inj fbi 1
vinj inj 0 dc 0 ac 1

.control
save vdd atb fbi y v(xbuf.tail) i(vdd)
set wr_singlescale
* ---- loop gain over the input range
let ugb_min = 1e12
let pm_min = 999
let levels = 0
foreach vi 0.2 0.35 0.5 0.65 0.8
  alter vin dc=$vi
  ac dec 40 1k 2g
  let lg = -v(atb)/v(fbi)
  let lgdb = db(lg)
  let lgph = 180/pi*cph(lg)
  let ugb = -1
  let phu = 999
  meas ac ugb when lgdb=0 fall=1
  meas ac phu find lgph at=ugb
  let gdc = lgdb[0]
  let mv = 1000*$vi
  if ugb > 0 and phu < 0 and phu > -180 and gdc > 20
    let ugb_at = ugb/1e6
    let pm_at = 180 + phu
    echo "ugb_mhz_at_mv_$&mv = $&ugb_at"
    echo "pm_deg_at_mv_$&mv = $&pm_at"
    echo "dc_loop_gain_db_at_mv_$&mv = $&gdc"
    if mv = 500
      wrdata buf_ac_loop_gain.txt lgdb lgph
    end
    let levels = levels + 1
    if ugb_at < ugb_min
      let ugb_min = ugb_at
    end
    if pm_at < pm_min
      let pm_min = pm_at
    end
  end
end
if levels = 5
  let ugb_mhz = ugb_min
  let pm_deg = pm_min
  echo "ugb_mhz = $&ugb_mhz"
  echo "pm_deg = $&pm_deg"
end
* ---- tail headroom at 0.8 V in (vdd minus the pair's common source)
let tail_headroom_v = -1
op
let tail_headroom_v = v(vdd) - v(xbuf.tail)
if tail_headroom_v > 0
  echo "tail_headroom_v = $&tail_headroom_v"
end
* ---- following 0.2-0.8 V (loop closed at DC through the break)
alter vin dc=0.5
let follow_err_mv = -1
dc vin 0.2 0.8 0.01
let ferr = abs(v(atb) - v(y))
let follow_err_mv = 1000*vecmax(ferr)
if follow_err_mv >= 0
  echo "follow_err_mv = $&follow_err_mv"
end
* ---- transient with the loop closed: supply current, then slew on 0.5 V steps
alter lbrk = 1e-12
alter cinj = 1e-18
tran 0.1n 700n
let idd = 1
meas tran idd avg i(vdd) from=40n to=95n
let tr = -1
let tf = -1
meas tran tr trig v(atb) val=0.35 rise=1 td=290n targ v(atb) val=0.65 rise=1 td=290n
meas tran tf trig v(atb) val=0.65 fall=1 td=490n targ v(atb) val=0.35 fall=1 td=490n
if idd < 0
  let idd_ua = -1e6*idd
  echo "idd_ua = $&idd_ua"
end
if tr > 0 and tf > 0
  let sr = 0.3/tr/1e6
  let sf = 0.3/tf/1e6
  let slew_vus = sr
  if sf < sr
    let slew_vus = sf
  end
  echo "slew_vus = $&slew_vus"
  echo "slew_rise_vus = $&sr"
  echo "slew_fall_vus = $&sf"
end
.endc
.end
