* fujim_preamp: resistively loaded p-input preamplifier in front of the StrongARM.
* Gain gm*R (target 6-10, so that the StrongARM offset / gain stays near 0.8 mV), output
* pole R*C near 100 MHz (>= 50 MHz), output common mode I*R about 0.5 V (0.4-0.6 V over the
* res corners). Small-signal runs at nominal res, inputs at a tap: gain 6.5 tt, 7.8-8.2
* ss_cold, 5.6-5.8 ss_hot, 4.8-5.6 ff_hot (lowest at 0.35 V in); -3 dB at 76-138 MHz.
* Supply current: 10 uA in the ib diode (sunk by the bias generator) + 60 uA tail = 70 uA.
* outp - outn follows +(inp - inn).
.subckt fujim_preamp vdd vss inp inn outp outn ib
* bias: the ib pin is terminated in a diode-connected unit; the tail is 6 repeated units
* of it (60 uA). Unit pfet_01v8 W=10 L=1: L=1 for output resistance and matching, W/L=10
* keeps Vdsat near 0.15 V at 10 uA, inside the 0.29 V left above the pair's source at
* ss_cold with the inputs at 0.65 V.
XMB  ib   ib vdd vdd sky130_fd_pr__pfet_01v8 L=1 W=10 nf=2 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMT1 tail ib vdd vdd sky130_fd_pr__pfet_01v8 L=1 W=10 nf=2 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMT2 tail ib vdd vdd sky130_fd_pr__pfet_01v8 L=1 W=10 nf=2 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMT3 tail ib vdd vdd sky130_fd_pr__pfet_01v8 L=1 W=10 nf=2 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMT4 tail ib vdd vdd sky130_fd_pr__pfet_01v8 L=1 W=10 nf=2 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMT5 tail ib vdd vdd sky130_fd_pr__pfet_01v8 L=1 W=10 nf=2 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMT6 tail ib vdd vdd sky130_fd_pr__pfet_01v8 L=1 W=10 nf=2 ad=1.45 as=1.45 pd=10.58 ps=10.58
* input pair: pfet_01v8_lvt (|Vth| 0.69 V at ss_cold: pfet_01v8 at 1.1 V leaves no tail
* headroom at 0.65 V in). L = 0.75, W = 100 (20 fingers of 5 um): 75 um^2 a device, so
* sigma(pair) = 1.41*10.9/sqrt(75) = 1.8 mV (<= 2 mV needs >= 60 um^2); wide for gm/Id
* about 13-15 at 30 uA.
* Body on vdd: the body effect lifts the common source most where it is low (0.35 V in,
* ff_hot), keeping >= 0.2 V of Vsd under the cascodes; at 0.65 V in (ss_cold) the source sits
* near vdd, the body effect is small, and the tail keeps 0.28 V.
XM1 d1 inp tail vdd sky130_fd_pr__pfet_01v8_lvt L=0.75 W=100 nf=20 ad=14.5 as=14.5 pd=105.8 ps=105.8
XM2 d2 inn tail vdd sky130_fd_pr__pfet_01v8_lvt L=0.75 W=100 nf=20 ad=14.5 as=14.5 pd=105.8 ps=105.8
* cascodes, gate on vss: hold the pair's drains at one Vsg (0.5-0.8 V) and keep the StrongARM's
* clock kick on outp/outn off the pair's Cgd, so off the taps and the bus; they also lift
* the output resistance, so the gain is gm*R. pfet_01v8_lvt, body on its source (own n-well),
* W=20 L=0.5: Vsg 0.55-0.8 V at 30 uA.
XMC1 outn vss d1 d1 sky130_fd_pr__pfet_01v8_lvt L=0.5 W=20 nf=4 ad=2.9 as=2.9 pd=21.16 ps=21.16
XMC2 outp vss d2 d2 sky130_fd_pr__pfet_01v8_lvt L=0.5 W=20 nf=4 ad=2.9 as=2.9 pd=21.16 ps=21.16
* loads: res_high_po w=2 l=101.5: 325*101.75/2 + 160 = 16.7 kohm; 30 uA -> 0.50 V common mode.
* w=2 for matching: sigma(dR/R) = 2.06 %um / sqrt(180) = 0.15 %, about 0.1 mV at the input.
XRL1 outn vss vss sky130_fd_pr__res_high_po w=2 l=101.5
XRL2 outp vss vss sky130_fd_pr__res_high_po w=2 l=101.5
.ends fujim_preamp
