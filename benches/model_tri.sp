model_tri: the self-test path for the model, triangle to bus, and the comparators' clock
* fujim_bias, fujim_tri, fujim_mux (sel = 0), fujim_buf, fujim_tgate,
* the 10 pF bus and fujim_core, wired as in fujim_afe, hi and lo loaded by the sequencer's input
* cells.  Supply, reference, clocks and control come as in the top bench: the supply and vref ramp
* over 1 us, clk and tclk through 50 ohm into the macro's clock buffers, fast high until tfast,
* and the bus switch closed from the start, both through the macro's kit cells.  The core stays:
* its ladder feeds vcm, and without its clocked comparators on the bus and the taps the slopes
* came out 0.2 % lower than in the whole circuit.
*
* The servo settles in fast acquisition by about 6 us; the three triangle periods from the
* nfirst-th rising edge of tclk are then read.  For each period p (0 to 2) and each node (tri,
* buf_in, atb) the deck prints the times at which the triangle crosses 0.35 V and 0.65 V on its
* rising and falling segment, with the rising crossings of period 3 to close the last trough,
* the bus's extremes around each apex and trough, and the edges of tclk at its source; and the
* delay from the clock source's rising edge to the core's clock pin, over the same periods.
* Each crossing is looked for after the one before it: with the bus's lag behind the triangle, a
* trough near 0.35 V put the previous fall through 0.35 V just after the tclk edge.
.include ip/fujim_core.spice
.include ip/fujim_bias.spice
.include ip/fujim_tgate.spice
.include ip/fujim_tri.spice
.include ip/fujim_mux.spice
.include ip/fujim_buf.spice

.param tfast=6.5u tstop=9.85u nfirst=16
.csparam tstop={tstop} nfirst={nfirst}

* supply, reference, clocks
vsup vdd 0 pwl(0 0 1u {vdd})
vrefs vref_s 0 pwl(0 0 1u 1.2)
rref vref_s vref 100
vclk clk_s 0 pulse(0 {vdd} 1.01u 1n 1n 24n 50n)
rclk clk_s clk 50
vtclk tclk_s 0 pulse(0 {vdd} 1.013u 1n 1n 236.037n 474.0741n)
rtclk tclk_s tclk 50

* sequencer outputs, through the macro's receivers
vfast fast_s 0 pwl(0 {vdd} {tfast} {vdd} {tfast+1n} 0)
rfast fast_s fast 50
vdrv drv_s 0 pwl(0 0 1u {vdd})
rdrv drv_s drv_en 50
vsel sel_s 0 0
rsel sel_s sel 50
xckc clk 0 0 vdd vdd clk_cmp sky130_fd_sc_hd__clkbuf_4
xckb clk 0 0 vdd vdd clk_bias sky130_fd_sc_hd__clkbuf_2
xckt tclk 0 0 vdd vdd tclk_i sky130_fd_sc_hd__clkbuf_2
xbsel sel 0 0 vdd vdd sel_i sky130_fd_sc_hd__buf_2
xben drv_en 0 0 vdd vdd en_i sky130_fd_sc_hd__buf_2
xien drv_en 0 0 vdd vdd enb_i sky130_fd_sc_hd__inv_2
xbfst fast 0 0 vdd vdd fast_i sky130_fd_sc_hd__buf_2

* the self-test path
xcore vdd 0 vref clk_cmp atb ib_hi ib_lo hi lo vcm fujim_core
xih hi 0 0 vdd vdd hi_s sky130_fd_sc_hd__buf_1
xil lo 0 0 vdd vdd lo_s sky130_fd_sc_hd__buf_1
xbias vdd 0 vcm clk_bias vdd ib_ota ib_buf ib_hi ib_lo io fujim_bias
xtri vdd 0 tclk_i vcm io ib_ota fast_i tri fujim_tri
xmux vdd 0 tri ramp sel_i buf_in fujim_mux
xbuf vdd 0 buf_in buf_out atb ib_buf fujim_buf
xsw buf_out atb en_i enb_i vdd 0 fujim_tgate
cbus atb 0 10p
* the ramp input idles at its low level through its 1 kohm source
vramp ramp_s 0 0.23
rramp ramp_s ramp 1k

* estimated wire loads, as in the macro
cw_clk_cmp clk_cmp 0 10f
cw_clk_bias clk_bias 0 5f
cw_tclk_i tclk_i 0 5f
cw_sel_i sel_i 0 5f
cw_en_i en_i 0 5f
cw_enb_i enb_i 0 5f
cw_fast_i fast_i 0 5f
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
save v(tclk_s) v(tri) v(buf_in) v(atb) v(vdd) v(clk_s) v(clk_cmp)
tran 0.5n $&tstop
meas tran vsup find v(vdd) at=2u
let vh = vsup/2
echo "level_lo_v = 0.35"
echo "level_hi_v = 0.65"
let edge = nfirst + 0
meas tran tclk_rise_0 when v(tclk_s)=$&vh rise=$&edge
let t0 = tclk_rise_0
meas tran tclk_fall_0 when v(tclk_s)=$&vh fall=1 from=$&t0
meas tran tri_r35_0 when v(tri)=0.35 rise=1 from=$&t0
meas tran tri_r65_0 when v(tri)=0.65 rise=1 from=$&tri_r35_0
meas tran tri_f65_0 when v(tri)=0.65 fall=1 from=$&tri_r65_0
meas tran tri_f35_0 when v(tri)=0.35 fall=1 from=$&tri_f65_0
meas tran buf_in_r35_0 when v(buf_in)=0.35 rise=1 from=$&t0
meas tran buf_in_r65_0 when v(buf_in)=0.65 rise=1 from=$&buf_in_r35_0
meas tran buf_in_f65_0 when v(buf_in)=0.65 fall=1 from=$&buf_in_r65_0
meas tran buf_in_f35_0 when v(buf_in)=0.35 fall=1 from=$&buf_in_f65_0
meas tran atb_r35_0 when v(atb)=0.35 rise=1 from=$&t0
meas tran atb_r65_0 when v(atb)=0.65 rise=1 from=$&atb_r35_0
meas tran atb_f65_0 when v(atb)=0.65 fall=1 from=$&atb_r65_0
meas tran atb_f35_0 when v(atb)=0.35 fall=1 from=$&atb_f65_0
let edge = nfirst + 1
meas tran tclk_rise_1 when v(tclk_s)=$&vh rise=$&edge
let t0 = tclk_rise_1
meas tran tclk_fall_1 when v(tclk_s)=$&vh fall=1 from=$&t0
meas tran tri_r35_1 when v(tri)=0.35 rise=1 from=$&t0
meas tran tri_r65_1 when v(tri)=0.65 rise=1 from=$&tri_r35_1
meas tran tri_f65_1 when v(tri)=0.65 fall=1 from=$&tri_r65_1
meas tran tri_f35_1 when v(tri)=0.35 fall=1 from=$&tri_f65_1
meas tran buf_in_r35_1 when v(buf_in)=0.35 rise=1 from=$&t0
meas tran buf_in_r65_1 when v(buf_in)=0.65 rise=1 from=$&buf_in_r35_1
meas tran buf_in_f65_1 when v(buf_in)=0.65 fall=1 from=$&buf_in_r65_1
meas tran buf_in_f35_1 when v(buf_in)=0.35 fall=1 from=$&buf_in_f65_1
meas tran atb_r35_1 when v(atb)=0.35 rise=1 from=$&t0
meas tran atb_r65_1 when v(atb)=0.65 rise=1 from=$&atb_r35_1
meas tran atb_f65_1 when v(atb)=0.65 fall=1 from=$&atb_r65_1
meas tran atb_f35_1 when v(atb)=0.35 fall=1 from=$&atb_f65_1
let edge = nfirst + 2
meas tran tclk_rise_2 when v(tclk_s)=$&vh rise=$&edge
let t0 = tclk_rise_2
meas tran tclk_fall_2 when v(tclk_s)=$&vh fall=1 from=$&t0
meas tran tri_r35_2 when v(tri)=0.35 rise=1 from=$&t0
meas tran tri_r65_2 when v(tri)=0.65 rise=1 from=$&tri_r35_2
meas tran tri_f65_2 when v(tri)=0.65 fall=1 from=$&tri_r65_2
meas tran tri_f35_2 when v(tri)=0.35 fall=1 from=$&tri_f65_2
meas tran buf_in_r35_2 when v(buf_in)=0.35 rise=1 from=$&t0
meas tran buf_in_r65_2 when v(buf_in)=0.65 rise=1 from=$&buf_in_r35_2
meas tran buf_in_f65_2 when v(buf_in)=0.65 fall=1 from=$&buf_in_r65_2
meas tran buf_in_f35_2 when v(buf_in)=0.35 fall=1 from=$&buf_in_f65_2
meas tran atb_r35_2 when v(atb)=0.35 rise=1 from=$&t0
meas tran atb_r65_2 when v(atb)=0.65 rise=1 from=$&atb_r35_2
meas tran atb_f65_2 when v(atb)=0.65 fall=1 from=$&atb_r65_2
meas tran atb_f35_2 when v(atb)=0.35 fall=1 from=$&atb_f65_2
let edge = nfirst + 3
meas tran tclk_rise_3 when v(tclk_s)=$&vh rise=$&edge
let t0 = tclk_rise_3
meas tran tclk_fall_3 when v(tclk_s)=$&vh fall=1 from=$&t0
meas tran tri_r35_3 when v(tri)=0.35 rise=1 from=$&t0
meas tran tri_r65_3 when v(tri)=0.65 rise=1 from=$&tri_r35_3
meas tran buf_in_r35_3 when v(buf_in)=0.35 rise=1 from=$&t0
meas tran buf_in_r65_3 when v(buf_in)=0.65 rise=1 from=$&buf_in_r35_3
meas tran atb_r35_3 when v(atb)=0.35 rise=1 from=$&t0
meas tran atb_r65_3 when v(atb)=0.65 rise=1 from=$&atb_r35_3
* the comparators' clock, at the first edge of the first period and 30 edges later
let t0 = tclk_rise_0
meas tran ck_s_first when v(clk_s)=$&vh rise=1 from=$&t0
let t0 = ck_s_first
meas tran ck_c_first when v(clk_cmp)=$&vh rise=1 from=$&t0
let t0 = ck_s_first + 1.49u
meas tran ck_s_last when v(clk_s)=$&vh rise=1 from=$&t0
let t0 = ck_s_last
meas tran ck_c_last when v(clk_cmp)=$&vh rise=1 from=$&t0
let clk_delay_ns = (ck_c_first + ck_c_last - ck_s_first - ck_s_last)/2*1e9
echo "clk_delay_ns = $&clk_delay_ns"
let ta = atb_r65_0
let tb = atb_f65_0
meas tran atb_max_0 max v(atb) from=$&ta to=$&tb
let ta = atb_f35_0
let tb = atb_r35_1
meas tran atb_min_0 min v(atb) from=$&ta to=$&tb
let ta = atb_r65_1
let tb = atb_f65_1
meas tran atb_max_1 max v(atb) from=$&ta to=$&tb
let ta = atb_f35_1
let tb = atb_r35_2
meas tran atb_min_1 min v(atb) from=$&ta to=$&tb
let ta = atb_r65_2
let tb = atb_f65_2
meas tran atb_max_2 max v(atb) from=$&ta to=$&tb
let ta = atb_f35_2
let tb = atb_r35_3
meas tran atb_min_2 min v(atb) from=$&ta to=$&tb
.endc
.end
