* fujim_fcota: folded-cascode OTA with a pfet_01v8_lvt input pair
* ib takes the 10 uA constant-gm current that fujim_bias sinks. Every branch runs at 3 ib, so
* the output can carry Io and its load's current with the pair still near balance at every
* corner (ib falls to 6.5 uA at ss_cold, Io is then 8.9 uA). The pair keeps the beta multiplier's unit density, so Gm follows 1/R of res_high_po.
.subckt fujim_fcota vdd vss inp inn out ib
* ib diode
XMB ib ib vdd vdd sky130_fd_pr__pfet_01v8 L=1 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* tail 6 ib
XMT tail ib vdd vdd sky130_fd_pr__pfet_01v8 L=1 W=24 nf=2 ad=3.48 as=6.96 pd=25.16 ps=50.32

* input pair, 3 ib each, own well at the tail
XM1 f1 inp tail tail sky130_fd_pr__pfet_01v8_lvt L=0.5 W=60 nf=4 ad=8.7 as=13.05 pd=31.16 ps=46.74
XM2 f2 inn tail tail sky130_fd_pr__pfet_01v8_lvt L=0.5 W=60 nf=4 ad=8.7 as=13.05 pd=31.16 ps=46.74

* folding sinks 6 ib, Vdsat about 0.1 V
XM3 f1 vbn vss vss sky130_fd_pr__nfet_01v8 L=1 W=48 nf=4 ad=6.96 as=10.44 pd=25.16 ps=37.74
XM4 f2 vbn vss vss sky130_fd_pr__nfet_01v8 L=1 W=48 nf=4 ad=6.96 as=10.44 pd=25.16 ps=37.74

* cascodes, 3 ib each, Vdsat under 80 mV
XM5 o1 vbn2 f1 vss sky130_fd_pr__nfet_01v8 L=1 W=120 nf=8 ad=17.4 as=21.75 pd=62.32 ps=77.9
XM6 out vbn2 f2 vss sky130_fd_pr__nfet_01v8 L=1 W=120 nf=8 ad=17.4 as=21.75 pd=62.32 ps=77.9
XM9 o1 vbp2 s7 vdd sky130_fd_pr__pfet_01v8 L=1 W=120 nf=8 ad=17.4 as=21.75 pd=62.32 ps=77.9
XM10 out vbp2 s8 vdd sky130_fd_pr__pfet_01v8 L=1 W=120 nf=8 ad=17.4 as=21.75 pd=62.32 ps=77.9

* top mirror, gate at o1 (low-voltage cascode mirror)
XM7 s7 o1 vdd vdd sky130_fd_pr__pfet_01v8 L=1 W=48 nf=4 ad=6.96 as=10.44 pd=25.16 ps=37.74
XM8 s8 o1 vdd vdd sky130_fd_pr__pfet_01v8 L=1 W=48 nf=4 ad=6.96 as=10.44 pd=25.16 ps=37.74

* sink bias: 5 uA into a diode at 1/6.8 of the sinks' width
XMB1 vbn ib vdd vdd sky130_fd_pr__pfet_01v8 L=1 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMB2 vbn vbn vss vss sky130_fd_pr__nfet_01v8 L=1 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* nfet cascode gate: diode at the cascodes' density plus 0.15 V across RN
XMB3 vbn2 ib vdd vdd sky130_fd_pr__pfet_01v8 L=1 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* RN 60 kohm
XRN vbn2 nb3 vss sky130_fd_pr__res_high_po w=0.5 l=85
XMB4 nb3 nb3 vss vss sky130_fd_pr__nfet_01v8 L=1 W=10 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58

* pfet cascode gate: diode at the cascodes' density, 0.2 V across RP, 2.5 uA sink
XMB5 pb5 pb5 vdd vdd sky130_fd_pr__pfet_01v8 L=1 W=10 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
* RP 80 kohm
XRP pb5 vbp2 vss sky130_fd_pr__res_high_po w=0.5 l=150
XMB6 vbp2 vbn vss vss sky130_fd_pr__nfet_01v8 L=1 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* estimated wire loads
Cw_tail tail vss 8f
Cw_f1 f1 vss 8f
Cw_f2 f2 vss 8f
Cw_o1 o1 vss 8f
Cw_s7 s7 vss 3f
Cw_s8 s8 vss 3f
Cw_vbn vbn vss 4f
Cw_vbn2 vbn2 vss 4f
Cw_nb3 nb3 vss 2f
Cw_vbp2 vbp2 vss 4f
Cw_pb5 pb5 vss 2f
Cw_out out vss 8f
.ends fujim_fcota
