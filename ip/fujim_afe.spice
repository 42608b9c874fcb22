* fujim_afe: the whole FUJIM analog macro.
* Ports: vdd vss vref clk tclk ramp atb sel drv_en fast hi lo
*   vref    1.2 V reference for the window ladder
*   clk     20 MHz sample clock (comparators sample on its rising edge; it also switches the
*           switched-capacitor Io of the bias)
*   tclk    triangle switching clock, 27/256 of clk
*   ramp    the controller's PWM ramp, the second source for the bus
*   atb     the analog test bus (10 pF outside the macro)
*   sel drv_en fast   control from the sequencer: source select (0 triangle, 1 ramp), bus switch
*           enable, servo fast acquisition
*   hi lo   comparator decisions: atb above VR+, atb below VR-
* Every control input and clock enters through a kit standard cell, as on the chip, so the
* sequencer's outputs reach the analog switches through logic-level drivers.
* The non-leaf children below are included by the benches (fujim_tri, fujim_mux, fujim_buf);
* fujim_bias, fujim_tgate and fujim_core are leaf cells of sign-off.
.subckt fujim_afe vdd vss vref clk tclk ramp atb sel drv_en fast hi lo
* clock and control receivers (kit standard cells; the clkbuf_4 drives two preamp-StrongARM
* clock trees, about 100 fF; buf_2 drives the switch gates, about 40 fF)
XCKC clk vss vss vdd vdd clk_cmp sky130_fd_sc_hd__clkbuf_4
XCKB clk vss vss vdd vdd clk_bias sky130_fd_sc_hd__clkbuf_2
XCKT tclk vss vss vdd vdd tclk_i sky130_fd_sc_hd__clkbuf_2
XBSEL sel vss vss vdd vdd sel_i sky130_fd_sc_hd__buf_2
XBEN drv_en vss vss vdd vdd en_i sky130_fd_sc_hd__buf_2
XIEN drv_en vss vss vdd vdd enb_i sky130_fd_sc_hd__inv_2
XBFST fast vss vss vdd vdd fast_i sky130_fd_sc_hd__buf_2
* bias: vcm/R and constant-gm currents, switched-capacitor Io; always enabled in the macro
Xbias vdd vss vcm clk_bias vdd ib_ota ib_buf ib_hi ib_lo io fujim_bias
* window ladder and the two clocked comparators
Xcore vdd vss vref clk_cmp atb ib_hi ib_lo hi lo vcm fujim_core
* triangle generator, source multiplexer, bus buffer and bus switch
Xtri vdd vss tclk_i vcm io ib_ota fast_i tri fujim_tri
Xmux vdd vss tri ramp sel_i buf_in fujim_mux
Xbuf vdd vss buf_in buf_out atb ib_buf fujim_buf
Xsw buf_out atb en_i enb_i vdd vss fujim_tgate
* estimated wire loads of the macro's own nets (routing between blocks, 20-60 um each)
Cw_clk_cmp clk_cmp vss 10f
Cw_clk_bias clk_bias vss 5f
Cw_tclk_i tclk_i vss 5f
Cw_sel_i sel_i vss 5f
Cw_en_i en_i vss 5f
Cw_enb_i enb_i vss 5f
Cw_fast_i fast_i vss 5f
Cw_vcm vcm vss 8f
Cw_ib_ota ib_ota vss 5f
Cw_ib_buf ib_buf vss 5f
Cw_ib_hi ib_hi vss 5f
Cw_ib_lo ib_lo vss 5f
Cw_io io vss 5f
Cw_tri tri vss 5f
Cw_buf_in buf_in vss 5f
Cw_buf_out buf_out vss 10f
.ends fujim_afe
