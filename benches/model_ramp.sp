model_ramp: the ramp path for the model, 1 kohm source to bus, and the buffer's slew
* fujim_bias, fujim_mux (sel = 1), fujim_buf, fujim_tgate and the
* 10 pF bus, wired as in fujim_afe, with the ladder feeding vcm and the window preamplifiers (each
* into a StrongARM held in reset) loading the bus and the taps; the triangle's input of the
* multiplexer is held at 0.5 V through 1 kohm.  Supply and reference ramp over 1 us as in the
* top bench, clk comes through 50 ohm and the bus switch is closed from the start.
*
* Once the bias has started, the ramp input steps from 0.25 V to 0.75 V at tstep and back 0.3 us
* later (1 ns edges), then runs as the top bench's ramp from tramp.  The deck prints the times at
* which the bus passes 35 % and 65 % of each step, and for two ramp periods the times at which
* the source, the buffer's input and the bus cross 0.35 V and 0.65 V, rising and on the flyback,
* with the bus's extremes around each top and bottom.
.include ip/fujim_bias.spice
.include ip/fujim_tgate.spice
.include ip/fujim_ladder.spice
.include ip/fujim_preamp.spice
.include ip/fujim_strongarm.spice
.include ip/fujim_mux.spice
.include ip/fujim_buf.spice

.param tstep=4u tramp=4.6u tstop=5.9u
.csparam tstep={tstep} tramp={tramp} tstop={tstop}

* supply, reference, clock
vsup vdd 0 pwl(0 0 1u {vdd})
vrefs vref_s 0 pwl(0 0 1u 1.2)
rref vref_s vref 100
vclk clk_s 0 pulse(0 {vdd} 1.01u 1n 1n 24n 50n)
rclk clk_s clk 50

* sequencer outputs, through the macro's receivers
vdrv drv_s 0 pwl(0 0 1u {vdd})
rdrv drv_s drv_en 50
vsel sel_s 0 pwl(0 0 1u {vdd})
rsel sel_s sel 50
xckb clk 0 0 vdd vdd clk_bias sky130_fd_sc_hd__clkbuf_2
xbsel sel 0 0 vdd vdd sel_i sky130_fd_sc_hd__buf_2
xben drv_en 0 0 vdd vdd en_i sky130_fd_sc_hd__buf_2
xien drv_en 0 0 vdd vdd enb_i sky130_fd_sc_hd__inv_2

* the ramp: two steps, then the top bench's ramp, through its 1 kohm source
vstep ramp_m 0 pwl(0 0.02 {tstep} 0.02 {tstep+1n} 0.52 {tstep+0.3u} 0.52 {tstep+0.3u+1n} 0.02
+ {tramp-0.1u} 0.02 {tramp-0.1u+1n} 0)
vramp ramp_s ramp_m pulse(0.23 0.69 {tramp} 516.5207n 40n 1p 556.5217n)
rramp ramp_s ramp 1k
vtri tri_s 0 0.5
rtri tri_s tri 1k

* the ramp path
xlad vref 0 vrp vcm vrn fujim_ladder
xbias vdd 0 vcm clk_bias vdd ib_ota ib_buf ib_hi ib_lo io fujim_bias
xmux vdd 0 tri ramp sel_i buf_in fujim_mux
xbuf vdd 0 buf_in buf_out atb ib_buf fujim_buf
xsw buf_out atb en_i enb_i vdd 0 fujim_tgate
cbus atb 0 10p
* the triangle's bias inputs, loaded as by its diodes
xlota ib_ota ib_ota vdd vdd sky130_fd_pr__pfet_01v8 L=1 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xlio io io vdd vdd sky130_fd_pr__pfet_01v8 L=2 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58

* the comparators' first stages on the bus and the taps
xpah vdd 0 atb vrp pph pnh ib_hi fujim_preamp_hi
xpal vdd 0 vrn atb ppl pnl ib_lo fujim_preamp_lo
xsah vdd 0 0 pph pnh sqh sqbh fujim_strongarm
xsal vdd 0 0 ppl pnl sql sqbl fujim_strongarm

* estimated wire loads, as in the macro
cw_clk_bias clk_bias 0 5f
cw_sel_i sel_i 0 5f
cw_en_i en_i 0 5f
cw_enb_i enb_i 0 5f
cw_vcm vcm 0 8f
cw_ib_ota ib_ota 0 5f
cw_ib_buf ib_buf 0 5f
cw_ib_hi ib_hi 0 5f
cw_ib_lo ib_lo 0 5f
cw_io io 0 5f
cw_tri tri 0 5f
cw_buf_in buf_in 0 5f
cw_buf_out buf_out 0 10f

.control
save v(ramp_s) v(buf_in) v(atb)
tran 0.5n $&tstop
echo "level_lo_v = 0.35"
echo "level_hi_v = 0.65"
* the steps: 0.25 V to 0.75 V and back, 35 % and 65 % of the way
meas tran step_rise_35 when v(atb)=0.425 rise=1 from=$&tstep
meas tran step_rise_65 when v(atb)=0.575 rise=1 from=$&tstep
let t0 = tstep + 0.3u
meas tran step_high find v(atb) at=$&t0
meas tran step_fall_65 when v(atb)=0.575 fall=1 from=$&t0
meas tran step_fall_35 when v(atb)=0.425 fall=1 from=$&t0
let t0 = tstep + 0.45u
meas tran step_low find v(atb) at=$&t0
* two ramp periods, and the rising crossings of the third
let t0 = tramp + 0*556.5217n
meas tran ramp_s_r35_0 when v(ramp_s)=0.35 rise=1 from=$&t0
meas tran ramp_s_r65_0 when v(ramp_s)=0.65 rise=1 from=$&ramp_s_r35_0
meas tran ramp_s_f65_0 when v(ramp_s)=0.65 fall=1 from=$&ramp_s_r65_0
meas tran ramp_s_f35_0 when v(ramp_s)=0.35 fall=1 from=$&ramp_s_f65_0
meas tran buf_in_r35_0 when v(buf_in)=0.35 rise=1 from=$&t0
meas tran buf_in_r65_0 when v(buf_in)=0.65 rise=1 from=$&buf_in_r35_0
meas tran buf_in_f65_0 when v(buf_in)=0.65 fall=1 from=$&buf_in_r65_0
meas tran buf_in_f35_0 when v(buf_in)=0.35 fall=1 from=$&buf_in_f65_0
meas tran atb_r35_0 when v(atb)=0.35 rise=1 from=$&t0
meas tran atb_r65_0 when v(atb)=0.65 rise=1 from=$&atb_r35_0
meas tran atb_f65_0 when v(atb)=0.65 fall=1 from=$&atb_r65_0
meas tran atb_f35_0 when v(atb)=0.35 fall=1 from=$&atb_f65_0
let t0 = tramp + 1*556.5217n
meas tran ramp_s_r35_1 when v(ramp_s)=0.35 rise=1 from=$&t0
meas tran ramp_s_r65_1 when v(ramp_s)=0.65 rise=1 from=$&ramp_s_r35_1
meas tran ramp_s_f65_1 when v(ramp_s)=0.65 fall=1 from=$&ramp_s_r65_1
meas tran ramp_s_f35_1 when v(ramp_s)=0.35 fall=1 from=$&ramp_s_f65_1
meas tran buf_in_r35_1 when v(buf_in)=0.35 rise=1 from=$&t0
meas tran buf_in_r65_1 when v(buf_in)=0.65 rise=1 from=$&buf_in_r35_1
meas tran buf_in_f65_1 when v(buf_in)=0.65 fall=1 from=$&buf_in_r65_1
meas tran buf_in_f35_1 when v(buf_in)=0.35 fall=1 from=$&buf_in_f65_1
meas tran atb_r35_1 when v(atb)=0.35 rise=1 from=$&t0
meas tran atb_r65_1 when v(atb)=0.65 rise=1 from=$&atb_r35_1
meas tran atb_f65_1 when v(atb)=0.65 fall=1 from=$&atb_r65_1
meas tran atb_f35_1 when v(atb)=0.35 fall=1 from=$&atb_f65_1
let t0 = tramp + 2*556.5217n
meas tran ramp_s_r35_2 when v(ramp_s)=0.35 rise=1 from=$&t0
meas tran buf_in_r35_2 when v(buf_in)=0.35 rise=1 from=$&t0
meas tran atb_r35_2 when v(atb)=0.35 rise=1 from=$&t0
let ta = atb_r65_0
let tb = atb_f35_0
meas tran atb_max_0 max v(atb) from=$&ta to=$&tb
let ta = atb_f35_0
let tb = atb_r35_1
meas tran atb_min_0 min v(atb) from=$&ta to=$&tb
let ta = atb_r65_1
let tb = atb_f35_1
meas tran atb_max_1 max v(atb) from=$&ta to=$&tb
let ta = atb_f35_1
let tb = atb_r35_2
meas tran atb_min_1 min v(atb) from=$&ta to=$&tb
.endc
.end
