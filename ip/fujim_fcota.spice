* fujim_fcota: folded-cascode OTA, pfet_01v8_lvt input pair, single-ended output.
* Ports: vdd vss inp inn out ib
* ib: 10 uA sunk from this pin by fujim_bias (constant-gm current); terminated here in a pfet diode.
* Currents: ib diode 10, tail 20, folding sinks 2 x 20, cascode bias 2 x 2.5, sink bias 5 uA: 80 uA.
* The pair runs at the current density of the beta-multiplier's unit device in fujim_bias
* (pfet_01v8_lvt W=20 L=0.5 at 10 uA, body at source), so its gm tracks 1/R of res_high_po.
.subckt fujim_fcota vdd vss inp inn out ib
* ib diode: 10 uA at W/L 4, L=1 for mirror matching
XMB ib ib vdd vdd sky130_fd_pr__pfet_01v8 L=1 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* tail 20 uA (2 x the ib diode)
XMT tail ib vdd vdd sky130_fd_pr__pfet_01v8 L=1 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
* input pair: 10 uA each, W/L 40 near weak inversion (gm about 0.25 mS); own well at the tail
XM1 f1 inp tail tail sky130_fd_pr__pfet_01v8_lvt L=0.5 W=20 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
* input pair, matched to XM1
XM2 f2 inn tail tail sky130_fd_pr__pfet_01v8_lvt L=0.5 W=20 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
* folding sink 20 uA: W/L 16 gives Vdsat about 0.1 V
XM3 f1 vbn vss vss sky130_fd_pr__nfet_01v8 L=1 W=16 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
* folding sink, matched to XM3
XM4 f2 vbn vss vss sky130_fd_pr__nfet_01v8 L=1 W=16 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
* nfet cascode 10 uA (above Io = 8.4 uA, which the output must carry), W/L 40 keeps Vdsat under 80 mV
XM5 o1 vbn2 f1 vss sky130_fd_pr__nfet_01v8 L=1 W=40 nf=1 ad=11.6 as=11.6 pd=80.58 ps=80.58
* output nfet cascode, matched to XM5
XM6 out vbn2 f2 vss sky130_fd_pr__nfet_01v8 L=1 W=40 nf=1 ad=11.6 as=11.6 pd=80.58 ps=80.58
* top mirror 10 uA, gate at o1 (low-voltage cascode mirror)
XM7 s7 o1 vdd vdd sky130_fd_pr__pfet_01v8 L=1 W=16 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
* top mirror output side, matched to XM7
XM8 s8 o1 vdd vdd sky130_fd_pr__pfet_01v8 L=1 W=16 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
* pfet cascode 10 uA, W/L 40 keeps Vdsat under 80 mV
XM9 o1 vbp2 s7 vdd sky130_fd_pr__pfet_01v8 L=1 W=40 nf=1 ad=11.6 as=11.6 pd=80.58 ps=80.58
* output pfet cascode, matched to XM9
XM10 out vbp2 s8 vdd sky130_fd_pr__pfet_01v8 L=1 W=40 nf=1 ad=11.6 as=11.6 pd=80.58 ps=80.58
* sink bias: 5 uA copy of ib into an nfet diode at a quarter of the sinks' width
* 5 uA copy of ib
XMB1 vbn ib vdd vdd sky130_fd_pr__pfet_01v8 L=1 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* diode for the 20 uA sinks (width ratio 4)
XMB2 vbn vbn vss vss sky130_fd_pr__nfet_01v8 L=1 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* nfet cascode gate: diode at the cascodes' current density plus 0.15 V across R
* 2.5 uA copy of ib
XMB3 vbn2 ib vdd vdd sky130_fd_pr__pfet_01v8 L=1 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XRN vbn2 nb3 vss sky130_fd_pr__res_high_po w=0.5 l=85
* RN about 60 kohm: 2.5 uA x 60 k = 0.15 V sets the sinks' Vds above their Vdsat
* diode at a quarter of the cascode width and a quarter of its current
XMB4 nb3 nb3 vss vss sky130_fd_pr__nfet_01v8 L=1 W=10 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
* pfet cascode gate: pfet diode at the cascodes' density, 0.2 V across R, then an nfet sink
* diode at a quarter of the pfet cascode width and a quarter of its current
XMB5 pb5 pb5 vdd vdd sky130_fd_pr__pfet_01v8 L=1 W=10 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XRP pb5 vbp2 vss sky130_fd_pr__res_high_po w=0.5 l=150
* RP about 80 kohm: 0.2 V of Vsd for the top mirror
* 2.5 uA sink (half of the 5 uA diode XMB2)
XMB6 vbp2 vbn vss vss sky130_fd_pr__nfet_01v8 L=1 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
Cw_tail tail vss 5f ; estimated wire load
Cw_f1 f1 vss 5f ; estimated wire load
Cw_f2 f2 vss 5f ; estimated wire load
Cw_o1 o1 vss 5f ; estimated wire load
Cw_s7 s7 vss 2f ; estimated wire load
Cw_s8 s8 vss 2f ; estimated wire load
Cw_vbn vbn vss 3f ; estimated wire load
Cw_vbn2 vbn2 vss 3f ; estimated wire load
Cw_nb3 nb3 vss 2f ; estimated wire load
Cw_vbp2 vbp2 vss 3f ; estimated wire load
Cw_pb5 pb5 vss 2f ; estimated wire load
Cw_out out vss 5f ; estimated wire load
.ends fujim_fcota
