FUJIM bias start-up: supply ramp from 0 with clk running
* Supply 0 to vdd in 1 us. vcm from 0.5 V through 30 kohm with the ladder's 2 pF, ramped with the
* supply. clk 20 MHz through a clkbuf_4. Each output is loaded by a diode-connected pfet like its
* consumer's, and its current is measured. Each output's settling time is the time after the end
* of the ramp from which it stays within 5 % of its final value (mean over 30-35 us), negative for
* one that has settled before the ramp ends; t_start_us is the longest, printed only when every
* output has settled. io_peak_pct is Io's largest excess over its final value anywhere in the run.
vdd vdd 0 {vdd}
* the block runs from vsup, which ramps from 0 to vdd in 1 us; vdd loads only rl
rl vdd 0 1meg
vsup vsup 0 pwl(0 0 1u {vdd})
vcms vcms 0 pwl(0 0 1u 0.5)
rcm vcms vcm 30k
ccm vcm 0 2p
vck cks 0 pulse(0 {vdd} 5n 1n 1n 24n 50n)
rck cks cka 100
Xbk cka 0 0 vsup vsup clk sky130_fd_sc_hd__clkbuf_4
Xb vsup 0 vcm clk vsup nota nbuf nhi nlo nio fujim_bias
* consumers' diodes (fcota, buffer and preamps: pfet W=4 L=1; triangle io: pfet W=8 L=2)
vm1 vsup m1 0
vm2 vsup m2 0
vm3 vsup m3 0
vm4 vsup m4 0
vm5 vsup m5 0
XD1 nota nota m1 m1 sky130_fd_pr__pfet_01v8 L=1 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XD2 nbuf nbuf m2 m2 sky130_fd_pr__pfet_01v8 L=1 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XD3 nhi nhi m3 m3 sky130_fd_pr__pfet_01v8 L=1 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XD4 nlo nlo m4 m4 sky130_fd_pr__pfet_01v8 L=1 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XD5 nio nio m5 m5 sky130_fd_pr__pfet_01v8 L=2 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
.control
save i(vm1) i(vm2) i(vm3) i(vm4) i(vm5)
tran 2n 35u
let ok = 1
let tmax = 0
foreach k 1 2 3 4 5
  let ik = -i(vm$k)
  meas tran fin avg ik from=30u to=35u
  let e = abs(ik/fin - 1)
  meas tran elast max e from=25u to=35u
  if elast  gt  0.05
    echo "output $k not within 5 % over 25-35 us: error $&elast"
    let ok = 0
  else
    meas tran tk when e=0.05 cross=LAST
    let tk_us = (tk - 1u)*1e6
    if $k = 1
      echo "t_ota_us = $&tk_us"
    end
    if $k = 2
      echo "t_buf_us = $&tk_us"
    end
    if $k = 3
      echo "t_hi_us = $&tk_us"
    end
    if $k = 4
      echo "t_lo_us = $&tk_us"
    end
    if $k = 5
      echo "t_io_us = $&tk_us"
      let ex = ik/fin - 1
      meas tran expk max ex from=0 to=35u
      let io_peak_pct = 100*expk
      echo "io_peak_pct = $&io_peak_pct"
    end
    if tk  gt  tmax
      let tmax = tk
    end
  end
end
if ok  gt  0.5
  let ts = (tmax - 1u)*1e6
  echo "t_start_us = $&ts"
end
.endc
.end
