bus_switch: on-resistance of the transmission-gate bus switch over 0.2 to 0.8 V
* fujim_tgate with its gates driven as in fujim_afe: the sequencer's drv_en through 1 kohm into a
* buf_2 (en) and an inv_2 (enb). The buffer side (a) is swept from 0.2 to 0.8 V in 5 mV steps and
* the bus side (b) is held 1 mV below it, so the switch carries a small current in its on-state.
* r_max_ohm is the largest of 1 mV / I over the sweep.
vdd vdd 0 {vdd}

* switch enable from the sequencer, through kit standard cells
vdrv drv_s 0 {vdd}
rdrv drv_s drv_en 1k
xen drv_en 0 0 vdd vdd en sky130_fd_sc_hd__buf_2
xenb drv_en 0 0 vdd vdd enb sky130_fd_sc_hd__inv_2
cw_en en 0 5f
cw_enb enb 0 5f

* bias across the switch: b follows a, 1 mV lower; i(vdiff) is the switch current
va a 0 0.5
eb bf 0 a 0 1
vdiff bf b 1m
xsw a b en enb vdd 0 fujim_tgate

.control
dc va 0.2 0.8 0.005
let r = 1m/abs(i(vdiff))
let r_max_ohm = vecmax(r)
let r_min_ohm = vecmin(r)
meas dc r_020 find r at=0.2
meas dc r_050 find r at=0.5
meas dc r_080 find r at=0.8
if r_min_ohm gt 0
  echo "r_at_0v2_ohm = $&r_020"
  echo "r_at_0v5_ohm = $&r_050"
  echo "r_at_0v8_ohm = $&r_080"
  echo "r_min_ohm = $&r_min_ohm"
  echo "r_max_ohm = $&r_max_ohm"
else
  echo "bus_switch: no current through the switch"
end
.endc
.end
