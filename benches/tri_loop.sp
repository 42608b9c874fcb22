FUJIM triangle loops: OTA loop in its integrator (AC), midpoint servo in transient
* Every bias pin is fed by its own fujim_bias (vcm from 0.5 V through 30 kohm with the ladder's
* 2 pF); tclk and fast come through kit cells, the bus switch closes through a kit buffer.
*
* OTA loop, in AC from a constant supply, with the multiplexer selecting the triangle (sel = 0:
* out loaded by the multiplexer, the buffer and the 10 pF bus) and then the ramp (sel = 1: out
* loaded by the open multiplexer only), tclk low. The loop is broken at DC only at the
* OTA's inverting gate with Middlebrook's double injection, T = (Tv Ti - 1)/(Tv + Ti + 2); a 1 GH
* inductor from out to sum closes the integrator at DC only. The switched-capacitor Io has no
* operating point in an AC analysis, so this instance takes the push current from its bias's
* ib_hi output (vcm/R, within the R C spread of Io).
*
* Servo, three transient instances with the triangle running at 50 %, 45 % and 55 % tclk duty,
* from a supply ramp with no initial condition, fast high for the first 10 us, each beside a
* twin without tones. The tones enter where every servo transconductor takes its reference:
* vr = vcm + six 2 mV tones from 16 us (odd multiples of 55.6 kHz, 56-611 kHz). The
* transconductors see sm - vr, so with X the held midpoint less its twin's (which removes the
* servo's own settling and the sampled ripple, tens of times the tones) and U the tones, the
* loop gain is T = X/(U - X), from Hann-windowed DFTs over 16-34 us of both signals less their
* means (whole periods of every tone, two bins apart); crossover and phase interpolated in log f.
* The servo instances drive the multiplexer into 0.1 pF, the buffer's input (the buffer itself
* loads the AC instance). The servo's correction current and its share of the range come from
* ammeters in the integral path's two output drains.
vdd vdd 0 pwl(0 0 1u {vdd})
vcms vcms 0 pwl(0 0 1u 0.5)
rcm vcms vcm 30k
ccm vcm 0 2p
vck cks 0 pulse(0 {vdd} 1.01u 1n 1n 24n 50n)
rck cks cka 100
Xck cka 0 0 vdd vdd clk sky130_fd_sc_hd__clkbuf_4
vhi hs 0 {vdd}
rhi hs ha 100
Xhi ha 0 0 vdd vdd hi sky130_fd_sc_hd__buf_2
Xlo ha 0 0 vdd vdd lo sky130_fd_sc_hd__inv_2
* the AC instances run from a constant supply, the transient ones from the ramp
vda vda 0 {vdd}
vcmas vcmas 0 0.5
rcma vcmas vcma 30k
ccma vcma 0 2p
vhia hsa 0 {vdd}
rhia hsa haa 100
Xhia haa 0 0 vda vda hia sky130_fd_sc_hd__buf_2
Xloa haa 0 0 vda vda loa sky130_fd_sc_hd__inv_2
vrmp rmps 0 0.46
rrmp rmps rmp 1k
vtl tl 0 0

* ---- OTA loop, AC ----
* one instance; its multiplexer's select comes through a kit buffer from vsels, altered between
* the two states (sel = 0: out loaded by the multiplexer, the buffer and the bus; sel = 1: out
* loaded by the open multiplexer only)
vsels sels 0 0
rsels sels sela 100
Xsela sela 0 0 vda vda sel1 sky130_fd_sc_hd__buf_2
Xb1 vda 0 vcma tl vda ibo1 ibb1 ihi1 ilo1 iio1 fujim_bias
Xo1 vda 0 loa vcma ihi1 ibo1 loa out1 sum1 inn1 sm1 sm1 vcma sum1 sum1 fujim_tri_core
Xm1 vda 0 out1 rmp sel1 bin1 fujim_mux
Xf1 vda 0 bin1 bout1 atb1 ibb1 fujim_buf
Xg1 bout1 atb1 hia loa vda 0 fujim_tgate
cb1 atb1 0 10p
L1 out1 sum1 1G
Vv1 inn1 sum1 dc 0 ac 1
Ii1 0 sum1 dc 0 ac 0

* ---- servo, transient, three duties ----
* tclk at 27/256 of clk, 1 ns edges, 100 ohm, through the macro's clkbuf_2
vt50 ts50 0 pulse(0 {vdd} 1.013u 1n 1n 236.035n 474.07n)
vt45 ts45 0 pulse(0 {vdd} 1.013u 1n 1n 212.33n 474.07n)
vt55 ts55 0 pulse(0 {vdd} 1.013u 1n 1n 259.74n 474.07n)
rt50 ts50 ta50 100
rt45 ts45 ta45 100
rt55 ts55 ta55 100
Xt50 ta50 0 0 vdd vdd tclk50 sky130_fd_sc_hd__clkbuf_2
Xt45 ta45 0 0 vdd vdd tclk45 sky130_fd_sc_hd__clkbuf_2
Xt55 ta55 0 0 vdd vdd tclk55 sky130_fd_sc_hd__clkbuf_2
vfs fs 0 pwl(0 {vdd} 10u {vdd} 10.001u 0)
rfs fs fa 100
Xfs fa 0 0 vdd vdd fast sky130_fd_sc_hd__buf_2
.param ta=2e-3 t0=16e-6 fb=55.5556e3
.func tones(x) {ta*(sin(2*pi*fb*x) + sin(6*pi*fb*x) + sin(10*pi*fb*x) + sin(14*pi*fb*x) + sin(18*pi*fb*x) + sin(22*pi*fb*x))}
Xbs vdd 0 vcm clk vdd ibos ibbs ihis ilos ios fujim_bias
XDhs ihis ihis vdd vdd sky130_fd_pr__pfet_01v8 L=1 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XDls ilos ilos vdd vdd sky130_fd_pr__pfet_01v8 L=1 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
vio ios2 ios 0
Xs vdd 0 tclk50 vcm ios2 ibos fast out sum sum sm sm vr svp svn fujim_tri_core
Bs vr vcm v = time > t0 ? tones(time-t0) : 0
vsp svp sum 0
vsn sum svn 0
Xms vdd 0 out rmp lo bin fujim_mux
cbs bin 0 0.1p
XDbs ibbs ibbs vdd vdd sky130_fd_pr__pfet_01v8 L=1 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xbs45 vdd 0 vcm clk vdd ibos45 ibbs45 ihis45 ilos45 ios45 fujim_bias
XDhs45 ihis45 ihis45 vdd vdd sky130_fd_pr__pfet_01v8 L=1 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XDls45 ilos45 ilos45 vdd vdd sky130_fd_pr__pfet_01v8 L=1 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xs45 vdd 0 tclk45 vcm ios45 ibos45 fast out45 sum45 sum45 sm45 sm45 vr45 svp45 svn45 fujim_tri_core
Bs45 vr45 vcm v = time > t0 ? tones(time-t0) : 0
vsp45 svp45 sum45 0
vsn45 sum45 svn45 0
Xms45 vdd 0 out45 rmp lo bin45 fujim_mux
cbs45 bin45 0 0.1p
XDbs45 ibbs45 ibbs45 vdd vdd sky130_fd_pr__pfet_01v8 L=1 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xbs55 vdd 0 vcm clk vdd ibos55 ibbs55 ihis55 ilos55 ios55 fujim_bias
XDhs55 ihis55 ihis55 vdd vdd sky130_fd_pr__pfet_01v8 L=1 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XDls55 ilos55 ilos55 vdd vdd sky130_fd_pr__pfet_01v8 L=1 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xs55 vdd 0 tclk55 vcm ios55 ibos55 fast out55 sum55 sum55 sm55 sm55 vr55 svp55 svn55 fujim_tri_core
Bs55 vr55 vcm v = time > t0 ? tones(time-t0) : 0
vsp55 svp55 sum55 0
vsn55 sum55 svn55 0
Xms55 vdd 0 out55 rmp lo bin55 fujim_mux
cbs55 bin55 0 0.1p
XDbs55 ibbs55 ibbs55 vdd vdd sky130_fd_pr__pfet_01v8 L=1 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* twin50: the same circuit at the same duty without tones, whose held midpoint is subtracted
Xbt50 vdd 0 vcm clk vdd ibot50 ibbt50 ihit50 ilot50 iot50 fujim_bias
XDht50 ihit50 ihit50 vdd vdd sky130_fd_pr__pfet_01v8 L=1 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XDlt50 ilot50 ilot50 vdd vdd sky130_fd_pr__pfet_01v8 L=1 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xst50 vdd 0 tclk50 vcm iot50 ibot50 fast outt50 sumt50 sumt50 smt50 smt50 vcm sumt50 sumt50 fujim_tri_core
Xmst50 vdd 0 outt50 rmp lo bint50 fujim_mux
cbst50 bint50 0 0.1p
XDbt50 ibbt50 ibbt50 vdd vdd sky130_fd_pr__pfet_01v8 L=1 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* twin45: the same circuit at the same duty without tones, whose held midpoint is subtracted
Xbt45 vdd 0 vcm clk vdd ibot45 ibbt45 ihit45 ilot45 iot45 fujim_bias
XDht45 ihit45 ihit45 vdd vdd sky130_fd_pr__pfet_01v8 L=1 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XDlt45 ilot45 ilot45 vdd vdd sky130_fd_pr__pfet_01v8 L=1 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xst45 vdd 0 tclk45 vcm iot45 ibot45 fast outt45 sumt45 sumt45 smt45 smt45 vcm sumt45 sumt45 fujim_tri_core
Xmst45 vdd 0 outt45 rmp lo bint45 fujim_mux
cbst45 bint45 0 0.1p
XDbt45 ibbt45 ibbt45 vdd vdd sky130_fd_pr__pfet_01v8 L=1 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* twin55: the same circuit at the same duty without tones, whose held midpoint is subtracted
Xbt55 vdd 0 vcm clk vdd ibot55 ibbt55 ihit55 ilot55 iot55 fujim_bias
XDht55 ihit55 ihit55 vdd vdd sky130_fd_pr__pfet_01v8 L=1 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XDlt55 ilot55 ilot55 vdd vdd sky130_fd_pr__pfet_01v8 L=1 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xst55 vdd 0 tclk55 vcm iot55 ibot55 fast outt55 sumt55 sumt55 smt55 smt55 vcm sumt55 sumt55 fujim_tri_core
Xmst55 vdd 0 outt55 rmp lo bint55 fujim_mux
cbst55 bint55 0 0.1p
XDbt55 ibbt55 ibbt55 vdd vdd sky130_fd_pr__pfet_01v8 L=1 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

.include ip/fujim_tri.spice
.include ip/fujim_mux.spice
.include ip/fujim_buf.spice

.control
* ---- OTA loop ----
op
* branch currents of the OTA at rest (instance 1): pair side and cascode leg, means of the two
let ota_pair_ua = 1e6*(@m.xo1.xota.xm1.msky130_fd_pr__pfet_01v8_lvt[id] + @m.xo1.xota.xm2.msky130_fd_pr__pfet_01v8_lvt[id])/2
let ota_leg_ua = 1e6*(@m.xo1.xota.xm5.msky130_fd_pr__nfet_01v8[id] + @m.xo1.xota.xm6.msky130_fd_pr__nfet_01v8[id])/2
echo "ota_pair_ua = $&ota_pair_ua"
echo "ota_leg_ua = $&ota_leg_ua"
* sel = 0
ac dec 40 1e3 2e9
let tv = -v(sum1)/v(inn1)
alter vv1 acmag=0
alter ii1 acmag=1
ac dec 40 1e3 2e9
let ia = -i(vv1)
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
alter vsels dc = 1.7
alter vv1 acmag=1
alter ii1 acmag=0
ac dec 40 1e3 2e9
let tv = -v(sum1)/v(inn1)
alter vv1 acmag=0
alter ii1 acmag=1
ac dec 40 1e3 2e9
let ia = -i(vv1)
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

* ---- servo loops ----
* the DC-only inductors of the AC instances stall a transient: made small (those instances idle)
alter l1 1e-6
save v(out) v(sm) v(vr) v(bin) v(sm45) v(vr45) v(sm55) v(vr55) v(smt50) v(smt45) v(smt55) i(vsp) i(vsn) i(vsp45) i(vsn45) i(vsp55) i(vsn55) i(vio) v(vcm)
tran 2n 34u 0 4n
* Io, and the OTA's branches against it
meas tran iio avg i(vio) from=13u to=16u
let io_ua = abs(iio)*1e6
let opair = op1.ota_pair_ua
let oleg = op1.ota_leg_ua
let ota_branch_io = opair/io_ua
if oleg  lt  opair
  let ota_branch_io = oleg/io_ua
end
echo "io_ua = $&io_ua"
echo "ota_branch_io = $&ota_branch_io"
* triangle at out and at the bus, tone-free window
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
* servo current: the integral path's two drains into sum, over 15-20 us
linearize v(sm) v(vr) v(sm45) v(vr45) v(sm55) v(vr55) v(smt50) v(smt45) v(smt55) v(vcm) i(vsp) i(vsn) i(vsp45) i(vsn45) i(vsp55) i(vsn55)
let tt0 = time - 16e-6
let w = ((time  ge  16e-6)  and  (time  lt  34e-6))*(1 - cos(2*pi*(time - 16e-6)/18e-6))/2
let wq = (time  ge  13e-6)  and  (time  lt  16e-6)
let fb = 55.5556e3
compose fr values 1 3 5 7 9 11
let fr = fr*fb
let worst = 180
let nreg = 0
foreach case 50 45 55
  if $case = 50
    let xv = v(sm) - v(smt50)
    let cv = v(vr) - v(vcm)
    let ip = i(vsp)
    let in = i(vsn)
  end
  if $case = 45
    let xv = v(sm45) - v(smt45)
    let cv = v(vr45) - v(vcm)
    let ip = i(vsp45)
    let in = i(vsn45)
  end
  if $case = 55
    let xv = v(sm55) - v(smt55)
    let cv = v(vr55) - v(vcm)
    let ip = i(vsp55)
    let in = i(vsn55)
  end
  let ipm = mean(ip*wq)/mean(wq)
  let inm = mean(in*wq)/mean(wq)
  let share = ipm/(ipm + inm)
  let corr_na = 1e9*(ipm - inm)
  if $case = 50
    echo "servo_share = $&share"
    echo "servo_corr_na = $&corr_na"
  else
    echo "servo_share_duty$case = $&share"
    echo "servo_corr_na_duty$case = $&corr_na"
  end
  * remove each signal's mean over the window (its DC would leak into the lowest tone's bin)
  let w0 = (time  ge  16e-6)  and  (time  lt  34e-6)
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
    if $case = 50
      echo "servo_pm_deg_duty50 = $&pms"
      echo "servo_fc_khz = $&fck"
    else
      echo "servo_pm_deg_duty$case = $&pms"
      echo "servo_fc_khz_duty$case = $&fck"
    end
    if pms  lt  worst
      let worst = pms
    end
    let nreg = nreg + 1
  else
    echo "servo loop at duty $case: no margin"
  end
end
if nreg  gt  2.5
  echo "servo_pm_deg = $&worst"
end
.endc
.end
