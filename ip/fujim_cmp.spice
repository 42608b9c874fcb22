* fujim_cmp: clocked comparators, preamplifier > StrongARM > NOR SR latch > output buffer
* out = 1 when inp > inn, sampled at clk rising, valid until the next rising edge. The two
* variants differ only in their preamplifier (fujim_cmp_hi compares near 0.65 V, fujim_cmp_lo
* near 0.35 V).
.include fujim_preamp.spice
.include fujim_strongarm.spice
.include fujim_srlatch.spice
.subckt fujim_cmp_hi vdd vss clk inp inn ib out
XPA vdd vss inp inn pp pn ib fujim_preamp_hi
XSA vdd vss clk pp pn sq sqb fujim_strongarm
XL  vdd vss sq sqb lq fujim_srlatch
* output buffer: two inverters, the second sized for the sequencer's input cell and routing
XB1 lqb lq  vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XB2 lqb lq  vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XB3 out lqb vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=3 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
XB4 out lqb vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1.5 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
.ends fujim_cmp_hi

.subckt fujim_cmp_lo vdd vss clk inp inn ib out
XPA vdd vss inp inn pp pn ib fujim_preamp_lo
XSA vdd vss clk pp pn sq sqb fujim_strongarm
XL  vdd vss sq sqb lq fujim_srlatch
* output buffer as in fujim_cmp_hi
XB1 lqb lq  vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XB2 lqb lq  vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XB3 out lqb vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=3 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
XB4 out lqb vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1.5 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
.ends fujim_cmp_lo
