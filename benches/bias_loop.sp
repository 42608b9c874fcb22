FUJIM bias loops: phase margin of each V-to-I loop, output currents, Io ripple
* Xa, Xm: fujim_bias_core in AC with clk held low. Xa breaks the vcm/R loop at DC only between xr
* and its sense gate, T = -v(xr)/v(xr_s). Xm breaks the beta multiplier's positive loop at the
* nfet mirror gate, T = v(bn)/v(bn_r); it must stay below unity at every frequency.
* Xs: fujim_bias_core with clk running. The switched-capacitor loop is broken at the OTA's sense
* gate: x2_s = x2 + eight 1 mV tones from 8 us (multiples of 50 kHz, 50-800 kHz), and
* T = -X2(f)/X2S(f) from DFTs over 12-32 us (whole periods of every tone and of clk).
* Xo: fujim_bias itself with clk running, for the output currents and the Io ripple.
* Outputs are loaded by diode-connected pfets like their consumers'.
vdd vdd 0 {vdd}
vcms vcms 0 0.5
rcm vcms vcm 30k
ccm vcm 0 2p
vcklo cklo 0 0
vck cks 0 pulse(0 {vdd} 5n 1n 1n 24n 50n)
rck cks cka 100
Xbk cka 0 0 vdd vdd clk sky130_fd_sc_hd__clkbuf_4

* ---- AC instances ----
Xa vdd 0 vcm cklo vdd aota abuf ahi alo aio abn abn axr axs ax2 ax2 fujim_bias_core
Rla axr alp 1G
Cla alp 0 1
Ela axs ainj alp 0 1
Vai ainj 0 dc 0 ac 1
Xm vdd 0 vcm cklo vdd mota mbuf mhi mlo mio mbn mbr mxr mxr mx2 mx2 fujim_bias_core
Rlm mbn mlp 1G
Clm mlp 0 1
Elm mbr minj mlp 0 1
Vmi minj 0 dc 0 ac 1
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

* ---- switched-capacitor loop in transient ----
.param ta=1e-3 t0=8e-6
Bt sx2s sx2 v = time > t0 ? ta*(sin(2*pi*50e3*(time-t0)) + sin(2*pi*100e3*(time-t0)) + sin(2*pi*150e3*(time-t0)) + sin(2*pi*200e3*(time-t0)) + sin(2*pi*300e3*(time-t0)) + sin(2*pi*400e3*(time-t0)) + sin(2*pi*600e3*(time-t0)) + sin(2*pi*800e3*(time-t0))) : 0
Xs vdd 0 vcm clk vdd sota sbuf shi slo sio sbn sbn sxr sxr sx2 sx2s fujim_bias_core
XDs1 sota sota vdd vdd sky130_fd_pr__pfet_01v8 L=1 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XDs2 sbuf sbuf vdd vdd sky130_fd_pr__pfet_01v8 L=1 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XDs3 shi shi vdd vdd sky130_fd_pr__pfet_01v8 L=1 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XDs4 slo slo vdd vdd sky130_fd_pr__pfet_01v8 L=1 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XDs5 sio sio vdd vdd sky130_fd_pr__pfet_01v8 L=2 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58

* ---- the bias itself, output currents ----
Xo vdd 0 vcm clk vdd nota nbuf nhi nlo nio fujim_bias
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

* ---- switched-capacitor loop ----
save v(sx2) v(sx2s) i(vm1) i(vm2) i(vm5)
tran 2n 32u
meas tran iota avg i(vm1) from=28u to=32u
meas tran ibuf avg i(vm2) from=28u to=32u
meas tran iio avg i(vm5) from=28u to=32u
meas tran iomax max i(vm5) from=28u to=32u
meas tran iomin min i(vm5) from=28u to=32u
let ib_ua = abs(ibuf)*1e6
let ibota_ua = abs(iota)*1e6
let io_ua = abs(iio)*1e6
let ripple_pct = 100*(iomax-iomin)/abs(iio)
echo "ib_ua = $&ib_ua"
echo "ibota_ua = $&ibota_ua"
echo "io_ua = $&io_ua"
echo "ripple_pct = $&ripple_pct"
linearize v(sx2) v(sx2s)
let tt0 = time - 8e-6
let w = (time  ge  12e-6)  and  (time  lt  32e-6)
let xv = v(sx2)
let cv = v(sx2s)
compose fr values 50e3 100e3 150e3 200e3 300e3 400e3 600e3 800e3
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
  let tr = -(xr*cr + xi*ci)/(cr*cr + ci*ci)
  let ti = -(xi*cr - xr*ci)/(cr*cr + ci*ci)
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
* a regulating loop has its gain well above 1 at the lowest tone
let g0 = tmag[0]
if g0  lt  2
  let found = 0
  echo "switched-capacitor loop: loop gain $&g0 at 50 kHz, not a regulating loop"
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
  else
    echo "beta multiplier loop gain reaches $&bmx: no margin printed"
  end
else
  echo "switched-capacitor loop: no crossover between 50 and 800 kHz"
end
.endc
.end
