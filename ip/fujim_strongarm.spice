* fujim_strongarm: p-input StrongARM latch. Evaluates while clk is high; q and qb are reset
* LOW while clk is low (so a NOR SR latch after it holds). q rises when inp > inn.
.subckt fujim_strongarm vdd vss clk inp inn q qb
* clock inverter: clkb drives the tail switch and the four reset nfets (about 20 fF)
XMI1 clkb clk vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMI2 clkb clk vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* tail switch: on while clk is high (clkb low); W=8 keeps its drop small beside the pair's Vsg
XMT tail clkb vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=8 nf=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
* input pair, pfet_01v8 (inputs at the preamp outputs, 0.4-0.6 V): W*L = 3 um^2,
* sigma(pair) = 1.41*5.9/sqrt(3) = 4.8 mV, 0.6-1.0 mV at the preamp input (gain 4.8-8).
* M1 (inp) feeds qb, M2 (inn) feeds q: the lower gate carries more current and wins.
XM1 x1 inp tail vdd sky130_fd_pr__pfet_01v8 L=0.5 W=6 nf=2 ad=0.87 as=0.87 pd=6.58 ps=6.58
XM2 x2 inn tail vdd sky130_fd_pr__pfet_01v8 L=0.5 W=6 nf=2 ad=0.87 as=0.87 pd=6.58 ps=6.58
* cross-coupled pfets (regeneration, minimum L for speed)
XM3 qb q  x1 vdd sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM4 q  qb x2 vdd sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* cross-coupled nfets
XM5 qb q  vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM6 q  qb vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* reset: outputs and pair drains to vss while clk is low (clkb high); small, minimum L
XMR1 q  clkb vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMR2 qb clkb vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMR3 x1 clkb vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMR4 x2 clkb vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends fujim_strongarm
