FUJIM triangle loops: OTA loop in its integrator (AC), midpoint servo in transient
* Stand-ins for fujim_bias: 10 uA sunk from ib, Io = 8.4 uA sunk from io (bench sources).
* vcm from 0.5 V through 30 kohm with the ladder's 2 pF. tclk (474.07 ns) and fast through
* clkbuf_4 cells. out loaded by 0.3 pF and a bus tgate (fujim_tgate, closed) into 0.2 pF.
* Xo: OTA loop, AC, loop broken at DC only at the OTA's inverting gate (inn) with Middlebrook's
*     double injection (series 0 V source, shunt 0 A source; T = (Tv Ti - 1)/(Tv + Ti + 2)).
*     DC: tclk and fast held low; a 1 GH inductor from out to sum closes the integrator at DC
*     only (it carries the push current), so C, Rz and the load are all in the AC loop.
*     Xo idles in the transient, with that inductor set to 1 uH.
* Xs, Xs45, Xs55: servo loop in transient with the triangle running at 50 %, 45 % and 55 % tclk
*     duty: fast high for 20 us from power-up (no initial condition), tones on from 60 us: six
*     0.5 mV sines in series with the servo device's gate (vsg = vsd + sines), multiples of
*     10 kHz, 10-70 kHz; T = -VSD(f)/VSG(f) from DFTs (phasors as sums of v cos and v sin, whose ratio is the conjugate: the phase is negated) over 100 us (whole periods of every tone);
*     crossover and phase interpolated in log f.
* tri_va_v, tri_vx_v from the extremes of out over 50-60 us (before the tones); step_mv: the
* outward corner step at out, from the straight lines before and after each reversal, taken at
* the instant the summing node crosses vcm (the current reversal), mean of the last top and
* bottom corners before 60 us.
vdd vdd 0 {vdd}
vcms vcms 0 0.5
rcm vcms vcm 30k
ccm vcm 0 2p
vlo lo 0 0
* tclk at 50 %, 45 %, 55 % duty (1 ns edges, 100 ohm)
vt50 ts50 0 pulse(0 {vdd} 10n 1n 1n 236.035n 474.07n)
vt45 ts45 0 pulse(0 {vdd} 10n 1n 1n 212.33n 474.07n)
vt55 ts55 0 pulse(0 {vdd} 10n 1n 1n 259.74n 474.07n)
rt50 ts50 ta50 100
rt45 ts45 ta45 100
rt55 ts55 ta55 100
Xt50 ta50 0 0 vdd vdd tclk50 sky130_fd_sc_hd__clkbuf_4
Xt45 ta45 0 0 vdd vdd tclk45 sky130_fd_sc_hd__clkbuf_4
Xt55 ta55 0 0 vdd vdd tclk55 sky130_fd_sc_hd__clkbuf_4
vfs fs 0 pwl(0 {vdd} 20u {vdd} 20.001u 0)
rfs fs fa 100
Xfs fa 0 0 vdd vdd fast sky130_fd_sc_hd__clkbuf_4
* --- OTA loop, AC ---
iibo ibo 0 10u
iioo ioo 0 8.4u
Xo vdd 0 lo vcm ioo ibo lo outo sumo inno vso vso fujim_tri_core
Lo outo sumo 1G
Vinj inno sumo dc 0 ac 1
Iinj 0 sumo dc 0 ac 0
clo outo 0 0.3p
Xgo outo bo vdd 0 vdd 0 fujim_tgate
cbo bo 0 0.2p
* --- servo, transient, three duties ---
.param ta=0.5e-3 t0=60e-6
Bs vsg vsd v = time > t0 ? ta*(sin(2*pi*10e3*(time-t0)) + sin(2*pi*20e3*(time-t0)) + sin(2*pi*30e3*(time-t0)) + sin(2*pi*40e3*(time-t0)) + sin(2*pi*50e3*(time-t0)) + sin(2*pi*70e3*(time-t0))) : 0
iib ib 0 10u
iio io 0 8.4u
Xs vdd 0 tclk50 vcm io ib fast out sum sum vsd vsg fujim_tri_core
cl out 0 0.3p
Xg out bo1 vdd 0 vdd 0 fujim_tgate
cb bo1 0 0.2p
Bs45 vsg45 vsd45 v = time > t0 ? ta*(sin(2*pi*10e3*(time-t0)) + sin(2*pi*20e3*(time-t0)) + sin(2*pi*30e3*(time-t0)) + sin(2*pi*40e3*(time-t0)) + sin(2*pi*50e3*(time-t0)) + sin(2*pi*70e3*(time-t0))) : 0
iib45 ib45 0 10u
iio45 io45 0 8.4u
Xs45 vdd 0 tclk45 vcm io45 ib45 fast out45 sum45 sum45 vsd45 vsg45 fujim_tri_core
cl45 out45 0 0.3p
Xg45 out45 bo45 vdd 0 vdd 0 fujim_tgate
cb45 bo45 0 0.2p
Bs55 vsg55 vsd55 v = time > t0 ? ta*(sin(2*pi*10e3*(time-t0)) + sin(2*pi*20e3*(time-t0)) + sin(2*pi*30e3*(time-t0)) + sin(2*pi*40e3*(time-t0)) + sin(2*pi*50e3*(time-t0)) + sin(2*pi*70e3*(time-t0))) : 0
iib55 ib55 0 10u
iio55 io55 0 8.4u
Xs55 vdd 0 tclk55 vcm io55 ib55 fast out55 sum55 sum55 vsd55 vsg55 fujim_tri_core
cl55 out55 0 0.3p
Xg55 out55 bo55 vdd 0 vdd 0 fujim_tgate
cb55 bo55 0 0.2p
.include ip/fujim_tri.spice
.control
* ---- OTA loop ----
op
ac dec 40 1e3 2e9
let tv = -v(sumo)/v(inno)
setplot ac1
alter vinj acmag=0
alter iinj acmag=1
ac dec 40 1e3 2e9
let ia = -i(vinj)
let ib = 1 - ia
let ti = ib/ia
let tv = ac1.tv
let tl = (tv*ti - 1)/(tv + ti + 2)
let tm = mag(tl)
let tp = 180/pi*cph(tl)
meas ac fo when tm=1 fall=LAST
meas ac po find tp when tm=1 fall=LAST
let pr = po
if pr  gt  0
  let pr = pr - 360
end
let ota_pm_deg = 180 + pr
let ota_fc_mhz = fo/1e6
echo "ota_pm_deg = $&ota_pm_deg"
echo "ota_fc_mhz = $&ota_fc_mhz"
* ---- servo loops, transient ----
* the DC-only inductor of Xo is made small for the transient (Xo idles there)
alter lo 1e-6
save v(out) v(sum) v(vsd) v(vsg) v(out45) v(vsd45) v(vsg45) v(out55) v(vsd55) v(vsg55) v(vcm)
tran 2n 160u 0 4n
meas tran vmax max v(out) from=50u to=60u
meas tran vmin min v(out) from=50u to=60u
let tri_va_v = (vmax - vmin)/2
let tri_vx_v = (vmax + vmin)/2
echo "tri_va_v = $&tri_va_v"
echo "tri_vx_v = $&tri_vx_v"
* corner step: last reversal of each sense before 59 us
let vc = v(sum) - v(vcm)
meas tran tdn when vc=0 fall=LAST from=57u to=59u
meas tran tup when vc=0 rise=LAST from=57u to=59u
* tdn: sum falls - gt  pull off ... sense taken from the slopes below
let tb1 = tdn - 60n
let tb2 = tdn - 20n
let ta1 = tdn + 40n
let ta2 = tdn + 80n
meas tran b1 find v(out) at=tb1
meas tran b2 find v(out) at=tb2
meas tran a1 find v(out) at=ta1
meas tran a2 find v(out) at=ta2
let sb = (b2 - b1)/40n
let sa = (a2 - a1)/40n
let stepd = (a1 - sa*40n) - (b2 + sb*20n)
let stepd = stepd*sb/abs(sb)
let tb1 = tup - 60n
let tb2 = tup - 20n
let ta1 = tup + 40n
let ta2 = tup + 80n
meas tran b1 find v(out) at=tb1
meas tran b2 find v(out) at=tb2
meas tran a1 find v(out) at=ta1
meas tran a2 find v(out) at=ta2
let sb = (b2 - b1)/40n
let sa = (a2 - a1)/40n
let stepu = (a1 - sa*40n) - (b2 + sb*20n)
let stepu = stepu*sb/abs(sb)
let step_mv = 1e3*(stepd + stepu)/2
echo "step_mv = $&step_mv"
linearize v(vsd) v(vsg) v(vsd45) v(vsg45) v(vsd55) v(vsg55)
let tt0 = time - 60e-6
let w = (time  ge  60e-6)  and  (time  lt  160e-6)
compose fr values 10e3 20e3 30e3 40e3 50e3 70e3
foreach case 50 45 55
  if $case = 50
    let xv = v(vsd)
    let cv = v(vsg)
  end
  if $case = 45
    let xv = v(vsd45)
    let cv = v(vsg45)
  end
  if $case = 55
    let xv = v(vsd55)
    let cv = v(vsg55)
  end
  let tmag = fr*0
  let tph = fr*0
  let k = 0
  while k  lt  6
    let f = fr[k]
    let cs = cos(2*pi*f*tt0)*w
    let sn = sin(2*pi*f*tt0)*w
    let xr = mean(xv*cs)
    let xi = mean(xv*sn)
    let cr = mean(cv*cs)
    let ci = mean(cv*sn)
    let tr = -(xr*cr + xi*ci)/(cr*cr + ci*ci)
    let ti2 = -(xi*cr - xr*ci)/(cr*cr + ci*ci)
    let tmag[k] = sqrt(tr*tr + ti2*ti2)
    let tph[k] = -180/pi*cph(tr + j(ti2))
    let k = k + 1
  end
  print fr tmag tph
  let found = 0
  let k = 0
  while k  lt  5
    if found  lt  0.5
      if tmag[k]  ge  1
        if tmag[k+1]  lt  1
          let a = ln(tmag[k])/(ln(tmag[k]) - ln(tmag[k+1]))
          let fcs = exp(ln(fr[k]) + a*(ln(fr[k+1]) - ln(fr[k])))
          let p0 = tph[k]
          let p1 = tph[k+1]
          if p0  gt  0
            let p0 = p0 - 360
          end
          if p1  gt  0
            let p1 = p1 - 360
          end
          let pms = 180 + p0 + a*(p1 - p0)
          let found = 1
        end
      end
    end
    let k = k + 1
  end
  * a servo that regulates has its loop gain well above 1 at the lowest tone and falling through
  * one crossover; otherwise the tones measure a railed or unsettled loop and no margin is given
  let g10 = tmag[0]
  if g10  lt  1.5
    let found = 0
    echo "servo loop at duty $case: loop gain $&g10 at 10 kHz, not a regulating loop"
  end
  if found  gt  0.5
    let fck = fcs/1e3
    if $case = 50
      echo "servo_pm_deg = $&pms"
      echo "servo_fc_khz = $&fck"
    else
      echo "servo_pm_deg_duty$case = $&pms"
      echo "servo_fc_khz_duty$case = $&fck"
    end
  else
    echo "servo loop at duty $case: no crossover between 10 and 70 kHz"
  end
end
.endc
.end
