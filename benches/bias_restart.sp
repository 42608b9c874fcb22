FUJIM bias through a stopped and restarted clock
* The supply ramps from 0 in 1 us with clk running. clk stops low at 15 us for 20 us (gated by
* the kit's and2 cell, as a clock gate upstream would stop it) and restarts at 35 us. Each output's
* current before the gap is its mean over 12-15 us; its settling time after the restart is the
* time after 35 us from which it stays within 1 % of that value (to 45 us), negative for one that
* never leaves the band. t_restart_us is the longest, printed only when every output is back.
* Each output is loaded by a diode-connected pfet like its consumer's, as in bias_start.
vdd vdd 0 {vdd}
rl vdd 0 1meg
vsup vsup 0 pwl(0 0 1u {vdd})
vcms vcms 0 pwl(0 0 1u 0.5)
rcm vcms vcm 30k
ccm vcm 0 2p
vck cks 0 pulse(0 {vdd} 5n 1n 1n 24n 50n)
rck cks cka 100
* clock gate: en low from 15 us to 35 us, each edge while clk is low
ven gte 0 pwl(0 {vdd} 14.99u {vdd} 14.991u 0 34.99u 0 34.991u {vdd})
Xg cka gte 0 0 vsup vsup ckg sky130_fd_sc_hd__and2_1
Xbk ckg 0 0 vsup vsup clk sky130_fd_sc_hd__clkbuf_4
Xb vsup 0 vcm clk vsup nota nbuf nhi nlo nio fujim_bias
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
tran 2n 55u
let ok = 1
let tmax = 0
let iio = -i(vm5)
meas tran io_before avg iio from=12u to=15u
meas tran io_wait avg iio from=37.7u to=38.2u
meas tran io_end avg iio from=50u to=55u
let io_wait_pct = 100*(io_wait/io_before - 1)
let io_end_pct = 100*(io_end/io_before - 1)
echo "io_wait_pct = $&io_wait_pct"
echo "io_end_pct = $&io_end_pct"
foreach k 1 2 3 4
  let ik = -i(vm$k)
  meas tran before avg ik from=12u to=15u
  let e = abs(ik/before - 1)
  meas tran egap max e from=15u to=35u
  meas tran elast max e from=50u to=55u
  let gap_pct = 100*egap
  if elast  gt  0.01
    echo "output $k not within 1 % at 50-55 us: error $&elast"
    let ok = 0
  else
    let tk = 35u
    meas tran eon max e from=35u to=55u
    if eon  gt  0.01
      meas tran tk when e=0.01 cross=LAST
    end
    let tk_us = (tk - 35u)*1e6
    if $k = 1
      echo "gap_ota_pct = $&gap_pct"
      echo "t_ota_us = $&tk_us"
    end
    if $k = 2
      echo "gap_buf_pct = $&gap_pct"
      echo "t_buf_us = $&tk_us"
    end
    if $k = 3
      echo "gap_hi_pct = $&gap_pct"
      echo "t_hi_us = $&tk_us"
    end
    if $k = 4
      echo "gap_lo_pct = $&gap_pct"
      echo "t_lo_us = $&tk_us"
    end
    if tk  gt  tmax
      let tmax = tk
    end
  end
end
if ok  gt  0.5
  let ts = (tmax - 35u)*1e6
  echo "t_restart_us = $&ts"
end
.endc
.end
