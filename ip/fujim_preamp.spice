* fujim_preamp: cascoded p-input preamplifiers of the high and low window comparators

* Gain gm*RL, 15 uA a side into 33.4 kohm (output common mode 0.50 V); the reference input sits
* on a ladder tap of 25-30 kohm, so the pair runs at low current with short channels to keep the
* gate charge that the crossing bus moves onto the tap small (it goes with I*L^2).
.subckt fujim_preamp_hi vdd vss inp inn outp outn ib
* bias diode and tail: pfet_01v8 L=1, 5 um fingers at 5 uA a finger; tail = 3 units, 30 uA
XMB  ib   ib vdd vdd sky130_fd_pr__pfet_01v8 L=1 W=10 nf=2 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMT1 tail ib vdd vdd sky130_fd_pr__pfet_01v8 L=1 W=10 nf=2 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMT2 tail ib vdd vdd sky130_fd_pr__pfet_01v8 L=1 W=10 nf=2 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMT3 tail ib vdd vdd sky130_fd_pr__pfet_01v8 L=1 W=10 nf=2 ad=1.45 as=1.45 pd=10.58 ps=10.58
* cascode bias: 5 uA into six load units (100 kohm), 0.50 V, a replica of the output common mode
XMV  vb   ib vdd vdd sky130_fd_pr__pfet_01v8 L=1 W=5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XRV1 vb  vb1 vss sky130_fd_pr__res_high_po w=1 l=50.5
XRV2 vb1 vb2 vss sky130_fd_pr__res_high_po w=1 l=50.5
XRV3 vb2 vb3 vss sky130_fd_pr__res_high_po w=1 l=50.5
XRV4 vb3 vb4 vss sky130_fd_pr__res_high_po w=1 l=50.5
XRV5 vb4 vb5 vss sky130_fd_pr__res_high_po w=1 l=50.5
XRV6 vb5 vss vss sky130_fd_pr__res_high_po w=1 l=50.5
* input pair pfet_01v8_lvt, body on vdd: 24 fingers of 10 um, L = 0.5 (120 um^2 a device,
* sigma(pair) about 1.45 mV); the common source stays 0.3 V above the outputs at ff_hot
XM1 d1 inp tail vdd sky130_fd_pr__pfet_01v8_lvt L=0.5 W=240 nf=24 ad=34.8 as=34.8 pd=246.96 ps=246.96
XM2 d2 inn tail vdd sky130_fd_pr__pfet_01v8_lvt L=0.5 W=240 nf=24 ad=34.8 as=34.8 pd=246.96 ps=246.96
* cascodes pfet_01v8_lvt, body on source: gate at 0.50 V puts the drains of the pair 0.2-0.65 V
* above the outputs (0.2 V at ff_hot) and keeps the StrongARM's clock kick off the pair
XMC1 outn vb d1 d1 sky130_fd_pr__pfet_01v8_lvt L=0.5 W=40 nf=4 ad=5.8 as=5.8 pd=41.16 ps=41.16
XMC2 outp vb d2 d2 sky130_fd_pr__pfet_01v8_lvt L=0.5 W=40 nf=4 ad=5.8 as=5.8 pd=41.16 ps=41.16
* loads: two units of 16.8 kohm each side, 33.5 kohm; w = 1 keeps their capacitance to the
* substrate small (w = 2 gave 52 MHz at ss_hot, w = 1 gives 62 MHz);
* sigma(dR/R) 0.29 % between the sides, 0.2 mV at the input
XRL1 outn nl1 vss sky130_fd_pr__res_high_po w=1 l=50.5
XRL2 nl1  vss vss sky130_fd_pr__res_high_po w=1 l=50.5
XRL3 outp nl2 vss sky130_fd_pr__res_high_po w=1 l=50.5
XRL4 nl2  vss vss sky130_fd_pr__res_high_po w=1 l=50.5
* output clamp: lvt diodes across the outputs, off near the trip point (L=1 keeps their leakage
* under a nA at ff_hot). Without it a fully steered side drives its cascode and pair into
* triode, and the tap device's gate charge keeps changing far past the crossing.
XCL1 outn outn outp outp sky130_fd_pr__pfet_01v8_lvt L=1 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XCL2 outp outp outn outn sky130_fd_pr__pfet_01v8_lvt L=1 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* charge return: 40 fF from each drain to the other gate; the bus side's drain falls while the
* tap side's gate charge rises, which halves the tap's movement at vrp (sized in transient with
* the ladder and 2 pF taps)
XCN1 d1 inn sky130_fd_pr__cap_mim_m3_1 W=4.47 L=4.47
XCN2 d2 inp sky130_fd_pr__cap_mim_m3_1 W=4.47 L=4.47
.ends fujim_preamp_hi

.subckt fujim_preamp_lo vdd vss inp inn outp outn ib
* bias, cascode bias, cascodes, loads and clamp as in fujim_preamp_hi
XMB  ib   ib vdd vdd sky130_fd_pr__pfet_01v8 L=1 W=10 nf=2 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMT1 tail ib vdd vdd sky130_fd_pr__pfet_01v8 L=1 W=10 nf=2 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMT2 tail ib vdd vdd sky130_fd_pr__pfet_01v8 L=1 W=10 nf=2 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMT3 tail ib vdd vdd sky130_fd_pr__pfet_01v8 L=1 W=10 nf=2 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMV  vb   ib vdd vdd sky130_fd_pr__pfet_01v8 L=1 W=5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XRV1 vb  vb1 vss sky130_fd_pr__res_high_po w=1 l=50.5
XRV2 vb1 vb2 vss sky130_fd_pr__res_high_po w=1 l=50.5
XRV3 vb2 vb3 vss sky130_fd_pr__res_high_po w=1 l=50.5
XRV4 vb3 vb4 vss sky130_fd_pr__res_high_po w=1 l=50.5
XRV5 vb4 vb5 vss sky130_fd_pr__res_high_po w=1 l=50.5
XRV6 vb5 vss vss sky130_fd_pr__res_high_po w=1 l=50.5
* input pair pfet_01v8, body on vdd: 12 fingers of 10 um, L = 0.25 (30 um^2 a device,
* sigma(pair) about 1.4 mV). At 0.35 V in an lvt pair leaves its common source only 0.15-0.3 V
* above the outputs at ff_hot, too little for pair and cascode; this one's Vsg of 0.7-1.05 V
* leaves 0.55 V or more. Its weak-inversion gate capacitance is several times the lvt device's,
* so W is kept to what matching needs.
XM1 d1 inp tail vdd sky130_fd_pr__pfet_01v8 L=0.25 W=120 nf=12 ad=17.4 as=17.4 pd=123.48 ps=123.48
XM2 d2 inn tail vdd sky130_fd_pr__pfet_01v8 L=0.25 W=120 nf=12 ad=17.4 as=17.4 pd=123.48 ps=123.48
XMC1 outn vb d1 d1 sky130_fd_pr__pfet_01v8_lvt L=0.5 W=40 nf=4 ad=5.8 as=5.8 pd=41.16 ps=41.16
XMC2 outp vb d2 d2 sky130_fd_pr__pfet_01v8_lvt L=0.5 W=40 nf=4 ad=5.8 as=5.8 pd=41.16 ps=41.16
XRL1 outn nl1 vss sky130_fd_pr__res_high_po w=1 l=50.5
XRL2 nl1  vss vss sky130_fd_pr__res_high_po w=1 l=50.5
XRL3 outp nl2 vss sky130_fd_pr__res_high_po w=1 l=50.5
XRL4 nl2  vss vss sky130_fd_pr__res_high_po w=1 l=50.5
XCL1 outn outn outp outp sky130_fd_pr__pfet_01v8_lvt L=1 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XCL2 outp outp outn outn sky130_fd_pr__pfet_01v8_lvt L=1 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* charge return: 20 fF, the smaller pair moves less charge while steering
XCN1 d1 inn sky130_fd_pr__cap_mim_m3_1 W=3.16 L=3.16
XCN2 d2 inp sky130_fd_pr__cap_mim_m3_1 W=3.16 L=3.16
.ends fujim_preamp_lo
