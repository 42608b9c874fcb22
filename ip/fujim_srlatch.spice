* fujim_srlatch: NOR SR latch after the StrongARM. Both inputs low (the StrongARM's reset)
* holds q; s high sets q = 1, r high sets q = 0. q stays valid to the next evaluation.
* (A NAND latch would force q = qb = 1 during every reset.)
.subckt fujim_srlatch vdd vss s r q
* q = NOR(r, qb): series pfets 2x the parallel nfets' width for balanced edges
XP1 p1 r  vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XP2 q  qb p1  vdd sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XN1 q  r  vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XN2 q  qb vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
* qb = NOR(s, q): the same
XP3 p2 s  vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XP4 qb q  p2  vdd sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XN3 qb s  vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XN4 qb q  vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
.ends fujim_srlatch
