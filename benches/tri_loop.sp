FUJIM triangle loops: OTA loop in its integrator (AC), midpoint servo in transient
* One fujim_tri_core with its own fujim_bias, multiplexer, bus buffer, bus switch and 10 pF bus,
* vcm from 0.5 V through 30 kohm with the ladder's 2 pF, tclk, clk and fast through kit cells.
* The deck holds this one instance only and sets it up for each run through parameters, since
* a step's cost grows faster than the circuit: with the AC instance and three duties beside
* their twins in one transient (seven instances) a step cost 6.6 times what it costs for one.
* Configuration resistors are 1 mohm closed or 1 Tohm open for a whole run, never switched in one.
*
* OTA loop (duty = 0), in AC from a constant supply with the clocks stopped, the multiplexer
* selecting the triangle (sel = 0: out loaded by the multiplexer, the buffer and the 10 pF bus)
* and then the ramp (sel = 1: out loaded by the open multiplexer only). The loop is broken at DC
* only at the OTA's inverting gate with Middlebrook's double injection, T = (Tv Ti - 1)/(Tv + Ti
* + 2); a 1 GH inductor from out to sum closes the integrator at DC only. The switched-capacitor
* Io has no operating point in an AC analysis, so the push current comes from the bias's ib_hi
* output here (vcm/R, within the R C spread of Io).
*
* Servo (duty = 50, 45 and 55 % of tclk), two transients at each duty from a supply ramp with no
* initial condition and fast high for the first 10 us (SETTLE): the twin without tones, then the
* same circuit with tones. The tones enter where every servo transconductor takes its
* reference: vr = vcm + six 2 mV tones from 11.5 us, once the fast boost has faded (fib's 0.5 us
* fade from 10 us), odd multiples of 55.6 kHz (56-611 kHz). The transconductors see sm - vr, so
* with X the held midpoint less the twin's (which removes the servo's own settling and the
* sampled ripple, tens of times the tones) and U the tones, the loop gain is T = X/(U - X), from
* Hann-windowed DFTs over 11.5-29.5 us of both signals less their means (whole periods of every
* tone, two bins apart); crossover and phase interpolated in log f. Both runs share the time grid
* up to the tones and their clock breakpoints after, and a twin run beside the instance in one
* transient read the same held midpoint within 12 uV (0.4 uV at the tones' bins). Io, the
* triangle, the held midpoint during acquisition and the servo's correction current and share
* of its range (ammeters in the integral path's two output drains) come from the twin, 13-16 us.
.param duty=0 ta=0 t0=11.5e-6 fb=55.5556e3
.param on={min(duty, 1)} rshut=1e-3 ropen=1e12
.func tones(x) {ta*(sin(2*pi*fb*x) + sin(6*pi*fb*x) + sin(10*pi*fb*x) + sin(14*pi*fb*x) + sin(18*pi*fb*x) + sin(22*pi*fb*x))}

* supply, vcm and the clocks: ramps and running clocks in the servo runs, constant and stopped
* in the AC runs
vdd vdd 0 pwl(0 {vdd*(1 - on)} 1u {vdd})
vcms vcms 0 pwl(0 {0.5*(1 - on)} 1u 0.5)
rcm vcms vcm 30k
ccm vcm 0 2p
vck cks 0 pulse(0 {vdd*on} 1.01u 1n 1n 24n 50n)
rck cks cka 100
Xck cka 0 0 vdd vdd clk sky130_fd_sc_hd__clkbuf_4
* tclk at 27/256 of clk, 1 ns edges, 100 ohm, through the macro's clkbuf_2
vtk tks 0 pulse(0 {vdd*on} 1.013u 1n 1n {max(duty, 1)*4.7407e-9 - 1e-9} 474.07n)
rtk tks tka 100
Xtk tka 0 0 vdd vdd tclk sky130_fd_sc_hd__clkbuf_2
vfs fs 0 pwl(0 {vdd*on} 10u {vdd*on} 10.001u 0)
rfs fs fa 100
Xfs fa 0 0 vdd vdd fast sky130_fd_sc_hd__buf_2
* bus switch enable, and the multiplexer's select (altered in the AC runs)
vhi hs 0 {vdd}
rhi hs ha 100
Xhi ha 0 0 vdd vdd hi sky130_fd_sc_hd__buf_2
Xlo ha 0 0 vdd vdd lo sky130_fd_sc_hd__inv_2
vsel sels 0 0
rsel sels sela 100
Xsel sela 0 0 vdd vdd sel sky130_fd_sc_hd__buf_2
vrmp rmps 0 0.46
rrmp rmps rmp 1k

* bias: io to the core in the servo runs, ib_hi to the core in the AC runs and to its diode load
* in the servo runs
Xb vdd 0 vcm clk vdd ibo ibb ihi ilo io fujim_bias
vio io iom 0
rio iom ioc {on*rshut + (1 - on)*ropen}
rih ihi ioc {on*ropen + (1 - on)*rshut}
rhd ihi ihd {on*rshut + (1 - on)*ropen}
XDh ihd ihd vdd vdd sky130_fd_pr__pfet_01v8 L=1 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XDl ilo ilo vdd vdd sky130_fd_pr__pfet_01v8 L=1 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* core, with the OTA loop's breaks: a wire in the servo runs, and the DC-only inductor open there
Xs vdd 0 tclk vcm ioc ibo fast out sum inn sm sm vr svp svn fujim_tri_core
Bs vr vcm v = time > t0 ? tones(time - t0) : 0
vsp svp sum 0
vsn sum svn 0
Vv inn sum dc 0 ac 1
Ii 0 sum dc 0 ac 0
L1 out lx {on*1e-9 + (1 - on)*1e9}
rl lx sum {on*ropen + (1 - on)*rshut}

* bus path
Xm vdd 0 out rmp sel bin fujim_mux
Xf vdd 0 bin bout atb ibb fujim_buf
Xg bout atb hi lo vdd 0 fujim_tgate
cbus atb 0 10p

.include ip/fujim_tri.spice
.include ip/fujim_mux.spice
.include ip/fujim_buf.spice

.control
* ---- OTA loop ----
op
* branch currents of the OTA at rest (instance 1): pair side and cascode leg, means of the two
let ota_pair_ua = 1e6*(@m.xs.xota.xm1.msky130_fd_pr__pfet_01v8_lvt[id] + @m.xs.xota.xm2.msky130_fd_pr__pfet_01v8_lvt[id])/2
let ota_leg_ua = 1e6*(@m.xs.xota.xm5.msky130_fd_pr__nfet_01v8[id] + @m.xs.xota.xm6.msky130_fd_pr__nfet_01v8[id])/2
echo "ota_pair_ua = $&ota_pair_ua"
echo "ota_leg_ua = $&ota_leg_ua"
set opair = "$&ota_pair_ua"
set oleg = "$&ota_leg_ua"
* sel = 0
ac dec 40 1e3 2e9
let tv = -v(sum)/v(inn)
alter vv acmag=0
alter ii acmag=1
ac dec 40 1e3 2e9
let ia = -i(vv)
let ti = (1 - ia)/ia
let tl = (ac1.tv*ti - 1)/(ac1.tv + ti + 2)
let tm = mag(tl)
let tp = 180/pi*cph(tl)
meas ac fo when tm=1 fall=LAST
meas ac po find tp when tm=1 fall=LAST
let pr = po
if pr  gt  0
  let pr = pr - 360
end
let pm = 180 + pr
let fmhz = fo/1e6
echo "ota_pm_sel0_deg = $&pm"
echo "ota_fc_mhz_sel0 = $&fmhz"
* sel = 1
alter vsel dc = 1.7
alter vv acmag=1
alter ii acmag=0
ac dec 40 1e3 2e9
let tv = -v(sum)/v(inn)
alter vv acmag=0
alter ii acmag=1
ac dec 40 1e3 2e9
let ia = -i(vv)
let ti = (1 - ia)/ia
let tl = (ac3.tv*ti - 1)/(ac3.tv + ti + 2)
let tm = mag(tl)
let tp = 180/pi*cph(tl)
meas ac fo when tm=1 fall=LAST
meas ac po find tp when tm=1 fall=LAST
let pr = po
if pr  gt  0
  let pr = pr - 360
end
let pm = 180 + pr
let fmhz = fo/1e6
echo "ota_pm_sel1_deg = $&pm"
echo "ota_fc_mhz_sel1 = $&fmhz"
let pmw = ac2.pm
if ac4.pm  lt  pmw
  let pmw = ac4.pm
end
echo "ota_pm_deg = $&pmw"

* ---- servo loops: at each duty the twin, then the same circuit with tones ----
set worst = 180
set nreg = 0
foreach case 50 45 55
  alterparam duty = $case
  alterparam ta = 0
  reset
  save sm out bin vio#branch vsp#branch vsn#branch
  tran 2n 29.5u 0 4n
  if $case = 50
    * Io, and the OTA's branches against it
    meas tran iio avg i(vio) from=13u to=16u
    let io_ua = abs(iio)*1e6
    let opair = $opair
    let oleg = $oleg
    let ota_branch_io = opair/io_ua
    if oleg  lt  opair
      let ota_branch_io = oleg/io_ua
    end
    echo "io_ua = $&io_ua"
    echo "ota_branch_io = $&ota_branch_io"
    * triangle at out and at the bus
    meas tran omax max v(out) from=13u to=16u
    meas tran omin min v(out) from=13u to=16u
    meas tran bmax max v(bin) from=13u to=16u
    meas tran bmin min v(bin) from=13u to=16u
    let tri_va_v = (omax - omin)/2
    let tri_vx_v = (omax + omin)/2
    let mux_va_v = (bmax - bmin)/2
    echo "tri_va_v = $&tri_va_v"
    echo "tri_vx_v = $&tri_vx_v"
    echo "mux_va_v = $&mux_va_v"
    * held midpoint during acquisition: mean over one microsecond at each time, against the last
    meas tran smf avg v(sm) from=14u to=16u
    foreach tq 4 6 8 10 12
      let tq0 = $tq*1e-6
      let tq1 = tq0 + 1e-6
      meas tran smq avg v(sm) from=$&tq0 to=$&tq1
      let dmv = 1e3*(smq - smf)
      echo "sm_err_mv_at_$tq = $&dmv"
    end
  end
  * servo current: the integral path's two drains into sum
  meas tran ipm avg i(vsp) from=13u to=16u
  meas tran inm avg i(vsn) from=13u to=16u
  let share = ipm/(ipm + inm)
  let corr_na = 1e9*(ipm - inm)
  if $case = 50
    echo "servo_share = $&share"
    echo "servo_corr_na = $&corr_na"
  else
    echo "servo_share_duty$case = $&share"
    echo "servo_corr_na_duty$case = $&corr_na"
  end
  set share = "$&share"
  linearize v(sm)
  set twin = $curplot
  alterparam ta = 2e-3
  reset
  save sm vr vcm
  tran 2n 29.5u 0 4n
  linearize v(sm) v(vr) v(vcm)
  let tt0 = time - 11.5e-6
  let w = ((time  ge  11.5e-6)  and  (time  lt  29.5e-6))*(1 - cos(2*pi*(time - 11.5e-6)/18e-6))/2
  let fb = 55.5556e3
  compose fr values 1 3 5 7 9 11
  let fr = fr*fb
  let xv = v(sm) - {$twin}.v(sm)
  let cv = v(vr) - v(vcm)
  let share = $share
  * remove each signal's mean over the window (its DC would leak into the lowest tone's bin)
  let w0 = (time  ge  11.5e-6)  and  (time  lt  29.5e-6)
  let nw = mean(w0)
  let xm0 = mean(xv*w0)/nw
  let cm0 = mean(cv*w0)/nw
  let xv = xv - xm0
  let cv = cv - cm0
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
    let dr = cr - xr
    let di = ci - xi
    let tr = (xr*dr + xi*di)/(dr*dr + di*di)
    let ti2 = (xi*dr - xr*di)/(dr*dr + di*di)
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
  * a regulating loop has its gain well above 1 at the lowest tone, a servo inside its range,
  * and a crossover no higher than a third of the highest tone
  let g0 = tmag[0]
  if g0  lt  2
    let found = 0
    echo "servo loop at duty $case: loop gain $&g0 at the lowest tone, not a regulating loop"
  end
  if share  lt  0.05
    let found = 0
    echo "servo loop at duty $case: servo at the end of its range (share $&share)"
  end
  if share  gt  0.95
    let found = 0
    echo "servo loop at duty $case: servo at the end of its range (share $&share)"
  end
  if found  gt  0.5
    if fcs  gt  204e3
      let found = 0
      echo "servo loop at duty $case: crossover above a third of the highest tone"
    end
  end
  if found  gt  0.5
    let fck = fcs/1e3
    echo "servo_pm_deg_duty$case = $&pms"
    if $case = 50
      echo "servo_fc_khz = $&fck"
    else
      echo "servo_fc_khz_duty$case = $&fck"
    end
    if pms  lt  $worst
      set worst = "$&pms"
    end
    let nreg = $nreg + 1
    set nreg = "$&nreg"
  else
    echo "servo loop at duty $case: no margin"
  end
end
if $nreg  gt  2.5
  echo "servo_pm_deg = $worst"
end
.endc
.end
