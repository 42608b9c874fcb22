FUJIM bias loops: phase margin of each V-to-I loop, output currents, Io ripple
* Xa: fujim_bias_core with the vcm/R loop broken at DC only between xr and its OTA sense gate
*     (xr_s driven by xr through a 1 Gohm / 1 F low-pass plus the AC source); T = -v(xr)/v(xr_s).
* Xm: fujim_bias_core with the beta-multiplier's positive loop broken at DC only at the nfet
*     mirror gate (bn to bn_r); T = +v(bn)/v(bn_r). Its margin: the loop stays below unity gain
*     at every frequency (bm_loop_max); bm_pm_deg is printed as 180 when |T| never reaches 1.
*     Xa and Xm run with clk held low (the switched loop idle): the AC runs see gc unregulated.
* Xs: fujim_bias, clk running. The switched loop is measured in transient: eight sines of 1 mV
*     on vcm from 20 us (multiples of 50 kHz, from 100 to 800 kHz), closed-loop H = X2(f)/VCM(f)
*     from DFTs (phasors as sums of v cos and v sin, whose ratio is the conjugate: the phase is negated) over 25-45 us (exactly 400 clock periods), loop gain T = H/(1-H) (x2 feeds back to the
*     OTA's inverting side with unity gain), crossover and phase interpolated in log f.
* Outputs loaded by diode-connected pfets at vdd like their consumers'.
vdd vdd 0 {vdd}
vcms vcms 0 0.5
rcm vcms vcm 30k
ccm vcm 0 2p
vcklo cklo 0 0
vck cks 0 pulse(0 {vdd} 5n 1n 1n 24n 50n)
rck cks cka 100
Xbk cka 0 0 vdd vdd clk sky130_fd_sc_hd__clkbuf_4
* --- AC instances (own vcm from a quiet 0.5 V through 30 kohm) ---
ra vcms vcma 30k
ca vcma 0 2p
Xa vdd 0 vcma cklo vdd aota abuf ahi alo aio abn abn axr axs fujim_bias_core
* DC-only break: axs = (axr low-passed at 1e-10 Hz) + ac source
Rla axr alp 1G
Cla alp 0 1
Ela axs ainj alp 0 1
Vai ainj 0 dc 0 ac 1
Xm vdd 0 vcma cklo vdd mota mbuf mhi mlo mio mbn mbr mxr mxr fujim_bias_core
Rlm mbn mlp 1G
Clm mlp 0 1
Elm mbr minj mlp 0 1
Vmi minj 0 dc 0 ac 1
* loads of the AC instances
XDa1 aota aota vdd vdd sky130_fd_pr__pfet_01v8 L=1 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XDa2 abuf abuf vdd vdd sky130_fd_pr__pfet_01v8 L=1 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XDa3 ahi ahi vdd vdd sky130_fd_pr__pfet_01v8 L=1 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XDa4 alo alo vdd vdd sky130_fd_pr__pfet_01v8 L=1 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XDa5 aio aio vdd vdd sky130_fd_pr__pfet_01v8 L=2 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XDm1 mota mota vdd vdd sky130_fd_pr__pfet_01v8 L=1 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XDm2 mbuf mbuf vdd vdd sky130_fd_pr__pfet_01v8 L=1 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XDm3 mhi mhi vdd vdd sky130_fd_pr__pfet_01v8 L=1 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XDm4 mlo mlo vdd vdd sky130_fd_pr__pfet_01v8 L=1 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XDm5 mio mio vdd vdd sky130_fd_pr__pfet_01v8 L=2 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
* --- transient instance: tones on vcm from 20 us ---
Bt vst vcms v = 0.5e-3*0 + (time > 20e-6 ? 1e-3*(sin(2*3.14159265358979*250e3*(time-20e-6)) + sin(2*3.14159265358979*100e3*(time-20e-6)) + sin(2*3.14159265358979*150e3*(time-20e-6)) + sin(2*3.14159265358979*200e3*(time-20e-6)) + sin(2*3.14159265358979*300e3*(time-20e-6)) + sin(2*3.14159265358979*400e3*(time-20e-6)) + sin(2*3.14159265358979*600e3*(time-20e-6)) + sin(2*3.14159265358979*800e3*(time-20e-6))) : 0)
rcs vst vcmt 30k
ccs vcmt 0 2p
Xs vdd 0 vcmt clk vdd nota nbuf nhi nlo nio fujim_bias
vm1 vdd m1 0
vm2 vdd m2 0
vm5 vdd m5 0
XD1 nota nota m1 m1 sky130_fd_pr__pfet_01v8 L=1 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XD2 nbuf nbuf m2 m2 sky130_fd_pr__pfet_01v8 L=1 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XD3 nhi nhi vdd vdd sky130_fd_pr__pfet_01v8 L=1 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XD4 nlo nlo vdd vdd sky130_fd_pr__pfet_01v8 L=1 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XD5 nio nio m5 m5 sky130_fd_pr__pfet_01v8 L=2 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
.control
op
ac dec 40 100 1e9
let ta = -v(axr)/v(axs)
let tm = v(mbn)/v(mbr)
let ma = mag(ta)
let pa = 180/pi*cph(ta)
meas ac fa when ma=1 fall=1
meas ac pha find pa when ma=1 fall=1
let vr_pm_deg = 180 + pha
let fa_mhz = fa/1e6
echo "vr_pm_deg = $&vr_pm_deg"
echo "vr_fc_mhz = $&fa_mhz"
let mm = mag(tm)
let bm_loop_max = vecmax(mm)
echo "bm_loop_max = $&bm_loop_max"
let bm_pm_deg = 0
if bm_loop_max  lt  1
  let bm_pm_deg = 180
  echo "bm_pm_deg = $&bm_pm_deg"
end
* --- switched loop, transient (Xa, Xm idle) ---
save v(vcmt) v(xs.xcore.x2) i(vm1) i(vm2) i(vm5)
tran 2n 45u
meas tran iota avg i(vm1) from=15u to=20u
meas tran ibuf avg i(vm2) from=15u to=20u
meas tran iio avg i(vm5) from=15u to=20u
meas tran iomax max i(vm5) from=15u to=20u
meas tran iomin min i(vm5) from=15u to=20u
let ib_ua = abs(ibuf)*1e6
let ibota_ua = abs(iota)*1e6
let io_ua = abs(iio)*1e6
let ripple_pct = 100*(iomax-iomin)/abs(iio)
echo "ib_ua = $&ib_ua"
echo "ibota_ua = $&ibota_ua"
echo "io_ua = $&io_ua"
echo "ripple_pct = $&ripple_pct"
linearize v(vcmt) v(xs.xcore.x2)
let tt0 = time - 25e-6
let w = (time  ge  25e-6)  and  (time  lt  45e-6)
let xv = v(xs.xcore.x2)
let cv = v(vcmt)
compose fr values 100e3 150e3 200e3 250e3 300e3 400e3 600e3 800e3
let tmag = fr*0
let tph = fr*0
let k = 0
while k  lt  8
  let f = fr[k]
  let cs = cos(2*pi*f*tt0)*w
  let sn = sin(2*pi*f*tt0)*w
  let xr = mean(xv*cs)
  let xi = mean(xv*sn)
  let cr = mean(cv*cs)
  let ci = mean(cv*sn)
  let hr = (xr*cr + xi*ci)/(cr*cr + ci*ci)
  let hi = (xi*cr - xr*ci)/(cr*cr + ci*ci)
  let dr = 1 - hr
  let di = -hi
  let tr = (hr*dr + hi*di)/(dr*dr + di*di)
  let ti = (hi*dr - hr*di)/(dr*dr + di*di)
  let tmag[k] = sqrt(tr*tr + ti*ti)
  let tph[k] = -180/pi*cph(tr + j(ti))
  let k = k + 1
end
print fr tmag tph
let found = 0
let k = 0
while k  lt  7
  if found  lt  0.5
    if tmag[k]  ge  1
      if tmag[k+1]  lt  1
        let a = ln(tmag[k])/(ln(tmag[k]) - ln(tmag[k+1]))
        let sc_fc = exp(ln(fr[k]) + a*(ln(fr[k+1]) - ln(fr[k])))
        let p0 = tph[k]
        let p1 = tph[k+1]
        if p0  gt  0
          let p0 = p0 - 360
        end
        if p1  gt  0
          let p1 = p1 - 360
        end
        let sc_pm_deg = 180 + p0 + a*(p1 - p0)
        let found = 1
      end
    end
  end
  let k = k + 1
end
if found  gt  0.5
  let sc_fc_khz = sc_fc/1e3
  echo "sc_pm_deg = $&sc_pm_deg"
  echo "sc_fc_khz = $&sc_fc_khz"
  let bmx = ac1.bm_loop_max
  if bmx  lt  1
    let pm = ac1.vr_pm_deg
    if sc_pm_deg  lt  pm
      let pm = sc_pm_deg
    end
    echo "pm_deg = $&pm"
  end
end
.endc
.end
