* fujim_buf: bus buffer, two-stage Miller amplifier used as a unity-gain follower.
* + input inp (from fujim_mux), - input fb (senses the bus side of the bus switch, so the loop
* closes through the switch into the 10 pF bus); out drives the bus switch.
* First stage: pfet_01v8_lvt pair folded into nfet sinks (the pair's drains sit near 0.2 V, so
* the pair works down to 0.2 V in at ff_hot, where its |Vgs| is under 0.1 V), nfet cascodes
* and a pfet mirror; second stage: nfet common source with a pfet current source.
* Bias: ib takes the 10 uA that fujim_bias sinks; ib ends in a diode-connected pfet.
* Current at tt: 10 (diode) + 20 (cascode biases) + 80 (tail) + 50 (fold) + 660 (second
* stage) uA: 816 uA in the buf_ac transient.
.subckt fujim_buf vdd vss inp out fb ib
* bias diode: pfet_01v8 L = 0.5, 2 fingers of 10 um (5 uA a finger); every pfet mirror below
* uses the same finger, so ratios are finger counts
XMPB ib ib vdd vdd sky130_fd_pr__pfet_01v8 L=0.5 W=20 nf=2 ad=5.8 as=5.8 pd=41.16 ps=41.16
* tail: 16 fingers = 80 uA; 5 uA a finger keeps its Vdsat under 100 mV
XMPT tail ib vdd vdd sky130_fd_pr__pfet_01v8 L=0.5 W=160 nf=16 ad=46.4 as=46.4 pd=329.28 ps=329.28
* 10 uA each into the sink-bias and cascode-bias diodes
XMPN vbn ib vdd vdd sky130_fd_pr__pfet_01v8 L=0.5 W=20 nf=2 ad=5.8 as=5.8 pd=41.16 ps=41.16
XMPC vbc ib vdd vdd sky130_fd_pr__pfet_01v8 L=0.5 W=20 nf=2 ad=5.8 as=5.8 pd=41.16 ps=41.16
* sink-bias diode: 2 fingers of 4 um carry 10 uA; the sinks have 14 fingers (62-67 uA each)
XMNBN vbn vbn vss vss sky130_fd_pr__nfet_01v8 L=0.5 W=8 nf=2 ad=2.32 as=2.32 pd=17.16 ps=17.16
* cascode-bias diode: a regular-Vth nfet at 10 uA, W/L = 2 for a Vgs one Vth-difference plus
* about 0.1 V above the lvt cascodes' Vgs: the fold nodes sit 0.17-0.23 V above vss (tt,
* ss_cold, ff_hot), the sinks stay saturated and the pair keeps its Vsd down to 0.2 V in
XMNBC vbc vbc vss vss sky130_fd_pr__nfet_01v8 L=1 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* input pair pfet_01v8_lvt, body tied to the common source (own n-well), 40 uA a side near
* weak inversion; L = 0.35, W = 80 um: gm1 ~ 0.5 mS at a small tail-node capacitance (the
* tail node's charge limits the falling slew), >= 0.37 V of tail headroom at 0.8 V in, ss_cold
XMP1 d1 fb tail tail sky130_fd_pr__pfet_01v8_lvt L=0.35 W=80 nf=8 ad=23.2 as=23.2 pd=164.64 ps=164.64
XMP2 d2 inp tail tail sky130_fd_pr__pfet_01v8_lvt L=0.35 W=80 nf=8 ad=23.2 as=23.2 pd=164.64 ps=164.64
* fold sinks: about 65 uA each, 14 fingers of 4 um at L = 0.5; 2 x 65 uA > 80 uA tail, so
* the tail node is pulled down with about 50 uA while slewing
XMNS1 d1 vbn vss vss sky130_fd_pr__nfet_01v8 L=0.5 W=56 nf=14 ad=16.24 as=16.24 pd=120.12 ps=120.12
XMNS2 d2 vbn vss vss sky130_fd_pr__nfet_01v8 L=0.5 W=56 nf=14 ad=16.24 as=16.24 pd=120.12 ps=120.12
* cascodes nfet_01v8_lvt, about 25 uA each; small (W = 20 um) so the fold-node pole stays
* above 1 GHz
XMNC1 y1 vbc d1 vss sky130_fd_pr__nfet_01v8_lvt L=0.3 W=20 nf=2 ad=5.8 as=5.8 pd=41.16 ps=41.16
XMNC2 x2 vbc d2 vss sky130_fd_pr__nfet_01v8_lvt L=0.3 W=20 nf=2 ad=5.8 as=5.8 pd=41.16 ps=41.16
* pfet mirror on top, L = 0.5 for output resistance (first-stage gain about 45 dB, 75 dB in all at tt)
XMP7 y1 y1 vdd vdd sky130_fd_pr__pfet_01v8 L=0.5 W=20 nf=2 ad=5.8 as=5.8 pd=41.16 ps=41.16
XMP8 x2 y1 vdd vdd sky130_fd_pr__pfet_01v8 L=0.5 W=20 nf=2 ad=5.8 as=5.8 pd=41.16 ps=41.16
* second stage: nfet_01v8_lvt common source, gm2 ~ 11 mS at 660 uA (tt) puts the pole of the
* 10 pF bus near 2x the unity-gain frequency; W = 140 um at L = 0.25 (wider gave no more
* phase margin for its gate charge)
XMN5 out x2 vss vss sky130_fd_pr__nfet_01v8_lvt L=0.25 W=140 nf=14 ad=40.6 as=40.6 pd=288.12 ps=288.12
* second-stage current source: 128 fingers = 64 x the diode, 660 uA at tt; pulls the 10 pF bus
* up at about 60 V/us
XMP6 out ib vdd vdd sky130_fd_pr__pfet_01v8 L=0.5 W=1280 nf=128 ad=371.2 as=371.2 pd=2634.24 ps=2634.24
* Miller compensation: Cc = 20 x 20 um MIM (0.8 pF): with gm1 = 0.55 mS the loop crosses
* unity at 85 MHz at tt (buf_ac).
* Nulling resistor res_high_po w = 2.85, l = 11 (about 1.4 kohm with its head), well above
* 1/gm2: a left-half-plane zero near 140 MHz. Of the four corners ff_hot (res and cap low) has
* the least margin, 56.6 deg at 0.8 V in; ss at 1.71 V with res and cap low, beyond the
* corners, gives 51.7 deg (125 C) and 54.8 deg (-40 C) there, under the 55 deg asked (pending)
XRZ x2 xz vss sky130_fd_pr__res_high_po w=2.85 l=11
XCC xz out sky130_fd_pr__cap_mim_m3_1 W=20 L=20
* estimated wire load
Cw_tail tail vss 5f
Cw_d1 d1 vss 3f
Cw_d2 d2 vss 3f
Cw_y1 y1 vss 3f
Cw_x2 x2 vss 5f
Cw_xz xz vss 3f
Cw_vbn vbn vss 3f
Cw_vbc vbc vss 3f
.ends fujim_buf
