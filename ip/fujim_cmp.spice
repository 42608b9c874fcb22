* fujim_cmp: clocked comparator, preamplifier > StrongARM > NOR SR latch > output buffer.
* out = 1 when inp > inn, sampled at clk rising, valid until the next rising edge.
* Supply current 75 uA budget: 70 uA preamplifier (ib diode included) + StrongARM, latch and
* buffer; a clocked transient gave 71.2 uA tt, 69.5 ss_cold, 71.4 ss_hot, 73.6 ff_hot.
.include fujim_preamp.spice
.include fujim_strongarm.spice
.include fujim_srlatch.spice
.subckt fujim_cmp vdd vss clk inp inn ib out
XPA vdd vss inp inn pp pn ib fujim_preamp
XSA vdd vss clk pp pn sq sqb fujim_strongarm
XL  vdd vss sq sqb lq fujim_srlatch
* output buffer: two inverters, the second sized for the sequencer's input cell and routing
XB1 lqb lq  vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XB2 lqb lq  vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XB3 out lqb vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=3 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
XB4 out lqb vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1.5 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
.ends fujim_cmp
