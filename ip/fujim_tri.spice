* fujim_tri: triangle generator, a switched-current integrator with a midpoint servo
* io ends in a pfet diode here (Io = f_clk Csc vcm from fujim_bias), ib in the OTA's diode.
* VA = vcm (256/27) Csc / (4 C), a ratio of MIM capacitors.
.include fujim_fcota.spice

.subckt fujim_tri vdd vss tclk vcm io ib fast out
Xcore vdd vss tclk vcm io ib fast out sum sum sm sm vcm sum sum fujim_tri_core
.ends fujim_tri

* The core carries the loop breaks of tri_loop, tied in fujim_tri: sum/inn (summing node and the
* OTA's inverting gate), sm/smg (the held midpoint and every servo transconductor's gate on it),
* vr (every servo transconductor's reference gate, tied to vcm), and svp, svn (the integral
* path's two output drains, which join sum).
.subckt fujim_tri_core vdd vss tclk vcm io ib fast out sum inn sm smg vr svp svn

* ---- integrator ----
Xota vdd vss vcm inn out ib fujim_fcota
* Rz 2 kohm, about 1/Gm: cancels the OTA's input step at each current reversal; 3.7 kohm rang
* (the pole of Rz with sum's capacitance) and overshot each corner by 10 mV
XRZ out nz vss sky130_fd_pr__res_high_po w=1 l=6.5
* C 4.0 pF
XC nz sum sky130_fd_pr__cap_mim_m3_1 W=44.7 L=44.7
* own compensation: 2 pF keeps the OTA's output pole dominant in both multiplexer states and
* holds each corner's step near 1.5 mV at the bus. It took over a 1 pF that sat on the buffer's
* input behind the multiplexer, where it also rounded the ramp's corners (0.4 % of VA at tt);
* without either, each corner stepped 13 mV outward
XCO out vss sky130_fd_pr__cap_mim_m3_1 W=31.6 L=31.6

* ---- push Io, fixed pull 2 Io ----
XMI io io vdd vdd sky130_fd_pr__pfet_01v8 L=2 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMP sum io vdd vdd sky130_fd_pr__pfet_01v8 L=2 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMF ng io vdd vdd sky130_fd_pr__pfet_01v8 L=2 W=16.5 nf=1 ad=4.79 as=4.79 pd=33.58 ps=33.58
* pull mirror: XMC replicates the steering switch, so the diode's drain x sits at sk's level
XMC ng vh x vss sky130_fd_pr__nfet_01v8 L=0.5 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMNF x ng vss vss sky130_fd_pr__nfet_01v8 L=2 W=16 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
XMNS sk ng vss vss sky130_fd_pr__nfet_01v8 L=2 W=16 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58

* ---- current steering of the pull ----
* into the summing node while tclk is high, to vdd while it is low
XMA sum pa sk vss sky130_fd_pr__nfet_01v8 L=0.5 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMB vdd pb sk vss sky130_fd_pr__nfet_01v8 L=0.5 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* vh: Vgs of the switches at their density plus 0.25 V across RH
XMPH vh io vdd vdd sky130_fd_pr__pfet_01v8 L=2 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMH vh vh nh vss sky130_fd_pr__nfet_01v8 L=0.5 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* RH 60 kohm
XRH nh vss vss sky130_fd_pr__res_high_po w=0.5 l=85
XCH vh vss sky130_fd_pr__cap_mim_m3_1 W=16 L=16
* tclk buffer
XI1P t1b tclk vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XI1N t1b tclk vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XI2P t1 t1b vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XI2N t1 t1b vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* switch drivers swinging to vh; weak pull-downs, so both switches overlap at each edge and sk
* never floats
XDAP pa t1b vh vh sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XDAN pa t1b vss vss sky130_fd_pr__nfet_01v8 L=1 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XDBP pb t1 vh vh sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XDBN pb t1 vss vss sky130_fd_pr__nfet_01v8 L=1 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* ---- servo: the midpoint sampled on both ramps, a PI correction straight into sum ----
* out is sampled about 0.1 us after each current reversal, once on the rising ramp (onto CA) and
* once on the falling ramp (onto CB); then CA and CB share their charge with CM, so CM holds the
* mean of the two, which is the midpoint of the extremes whatever the exact delay, since the two
* ramps have the same slope. The held midpoint carries no ripple, so the proportional path can be fast
* in every mode and no ripple filter stands in the loop.
* The correction pairs send one drain into sum and mirror the other out of it: on both sides of
* zero around the fixed push Io and pull 2 Io. Tails are copies of io.

* sampling windows from linear ramps that start at the tclk edges: each ramp is a copy of io
* charging 0.2 pF (MIM at 2 fF/um2), held at vss during the other half period. A window is a
* pair of nfets in series: the first is gated by a fast ramp (on from about 30 ns), the second
* by a weak inverter of a slower ramp (off when that ramp passes the inverter's threshold). The
* gates swing fully but move over tens of ns, and nothing switches sharply away from the tclk
* edges.
* ramps after the rising edge: rua (3.4 uA) opens CA's window, rxa closes it near 127 ns, 14 ns
* before the share opens: at 118 ns against a share at 129 ns, CA was still on the ramp when the
* share began in some mismatch samples. rxa's copy is long (L=4) and its inverter L=2 W=0.84 so
* that their mismatch moves the closing by little, and CX 0.18 pF sets the time
XRU1 rua io vdd vdd sky130_fd_pr__pfet_01v8 L=2 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XCU1 rua vss sky130_fd_pr__cap_mim_m3_1 W=10 L=10
XZU1 rua t1b vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XRX1 rxa io vdd vdd sky130_fd_pr__pfet_01v8 L=4 W=1.86 nf=1 ad=0.539 as=0.539 pd=4.3 ps=4.3
XCX1 rxa vss sky130_fd_pr__cap_mim_m3_1 W=9.5 L=9.5
XZX1 rxa t1b vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XIU1P gua1 rua vdd vdd sky130_fd_pr__pfet_01v8 L=1 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XIU1N gua1 rua vss vss sky130_fd_pr__nfet_01v8 L=1 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XIU2P gua gua1 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XIU2N gua gua1 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XIX1P gxa rxa vdd vdd sky130_fd_pr__pfet_01v8 L=2 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XIX1N gxa rxa vss vss sky130_fd_pr__nfet_01v8 L=2 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* ramps after the falling edge: rub and rxb, the same for CB
XRU2 rub io vdd vdd sky130_fd_pr__pfet_01v8 L=2 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XCU2 rub vss sky130_fd_pr__cap_mim_m3_1 W=10 L=10
XZU2 rub t1 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XRX2 rxb io vdd vdd sky130_fd_pr__pfet_01v8 L=4 W=1.86 nf=1 ad=0.539 as=0.539 pd=4.3 ps=4.3
XCX2 rxb vss sky130_fd_pr__cap_mim_m3_1 W=9.5 L=9.5
XZX2 rxb t1 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XIU3P gub1 rub vdd vdd sky130_fd_pr__pfet_01v8 L=1 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XIU3N gub1 rub vss vss sky130_fd_pr__nfet_01v8 L=1 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XIU4P gub gub1 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XIU4N gub gub1 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XIX2P gxb rxb vdd vdd sky130_fd_pr__pfet_01v8 L=2 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XIX2N gxb rxb vss vss sky130_fd_pr__nfet_01v8 L=2 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* share after the rising edge: rs1 (0.53 uA, one weak inverter) opens it near 141 ns, rs2
* (0.44 uA into 0.16 pF, two weak inverters) closes it near 190 ns
XRS1 rs1 io vdd vdd sky130_fd_pr__pfet_01v8 L=2 W=0.51 nf=1 ad=0.148 as=0.148 pd=1.6 ps=1.6
XCS1 rs1 vss sky130_fd_pr__cap_mim_m3_1 W=10 L=10
XZS1 rs1 t1b vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XIS1P gs1n rs1 vdd vdd sky130_fd_pr__pfet_01v8 L=1 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XIS1N gs1n rs1 vss vss sky130_fd_pr__nfet_01v8 L=1 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XRS2 rs2 io vdd vdd sky130_fd_pr__pfet_01v8 L=3 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XCS2 rs2 vss sky130_fd_pr__cap_mim_m3_1 W=8.9 L=8.9
XZS2 rs2 t1b vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XIS3P gs2 rs2 vdd vdd sky130_fd_pr__pfet_01v8 L=1 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XIS3N gs2 rs2 vss vss sky130_fd_pr__nfet_01v8 L=1 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* rising ramp onto CA
XSA1 out gua sa1 vss sky130_fd_pr__nfet_01v8 L=0.15 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XSA2 sa1 gxa sa vss sky130_fd_pr__nfet_01v8 L=0.15 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XCA sa vss sky130_fd_pr__cap_mim_m3_1 W=10 L=10
* falling ramp onto CB
XSB1 out gub sb1 vss sky130_fd_pr__nfet_01v8 L=0.15 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XSB2 sb1 gxb sb vss sky130_fd_pr__nfet_01v8 L=0.15 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XCB sb vss sky130_fd_pr__cap_mim_m3_1 W=10 L=10
* share of CA and CB into CM: one pulse, shr = NOR(gs1n, g2n, t1b), high from rs1's threshold
* to rs2's, and never outside tclk's high half. Two switches in series, each gated by one ramp,
* raced at each tclk edge (one rising while the other fell) and moved CM by 5 to 13 mV a period.
XIS4P g2n gs2 vdd vdd sky130_fd_pr__pfet_01v8 L=1 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XIS4N g2n gs2 vss vss sky130_fd_pr__nfet_01v8 L=1 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSG1P shx1 gs1n vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSG2P shx2 g2n shx1 vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSG3P shr t1b shx2 vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSG1N shr gs1n vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSG2N shr g2n vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSG3N shr t1b vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* minimum switches: 4 um ones moved the held midpoint by 30 mV when they opened onto 0.1 pF
XSH1 sa shr sm vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSH3 sb shr sm vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* CM 0.3 pF, read by the servo pairs: it moves 57 % of the way to (sa + sb)/2 at each share. It is
* returned to vcm, so it starts at vcm and the servo starts neutral.
XCM sm vcm sky130_fd_pr__cap_mim_m3_1 W=12.2 L=12.2

* proportional: 0.44 uA tail, about 3 uS, crossover 140 to 160 kHz in tri_loop; the sampled
* midpoint lags by about a period, so a faster loop loses its margin
XPT pt io vdd vdd sky130_fd_pr__pfet_01v8 L=2 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPA pd smg pt pt sky130_fd_pr__pfet_01v8_lvt L=2 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XPC sum vr pt pt sky130_fd_pr__pfet_01v8_lvt L=2 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XPD pd pd vss vss sky130_fd_pr__nfet_01v8_lvt L=4 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPE sum pd vss vss sky130_fd_pr__nfet_01v8_lvt L=4 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* fastb slowed to about 0.5 us (500 kohm, 1 pF), so the integral boost fades out instead of
* stopping (its mirror follows, and no charge is dumped into vsd), and is gone 3 us before the
* count begins; a 3 us fade still ran through the count
XFI fast vss vss vdd vdd fastb sky130_fd_sc_hd__inv_1
XRFI fastb fib vss sky130_fd_pr__res_high_po w=0.35 l=538
XCFI fib vss sky130_fd_pr__cap_mim_m3_1 W=22.4 L=22.4

* integral: a pair in weak inversion on a 75 nA tail (zero near 20 kHz, well below the
* crossover), plus about 0.35 uA while fast is high, so that vsd slews at about 20 mV/us and
* the servo reaches the pull's imbalance at 45 % and 55 % tclk duty (about 0.1 Io) within the
* fast period. The same devices serve both modes, and vref follows their diode, so the resting
* offset does not move when the boost fades.
* 25 nA: io divided by 20 in a pfet, then by 20 in an nfet
XIND1 ind1 io vdd vdd sky130_fd_pr__pfet_01v8 L=2 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XIND2 ind1 ind1 vss vss sky130_fd_pr__nfet_01v8 L=2 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XIND3 ind3 ind1 vss vss sky130_fd_pr__nfet_01v8 L=8 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XIND4 ind3 ind3 vdd vdd sky130_fd_pr__pfet_01v8 L=2 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XIT int ind3 vdd vdd sky130_fd_pr__pfet_01v8 L=2 W=1.26 nf=1 ad=0.365 as=0.365 pd=2.58 ps=2.58
* fast boost, 0.35 uA: a copy of io's diode (W/L 1/25 of XMI's), not of ind3, whose 0.42 um
* diode gave a wide copy 2.6 times its current instead of 6 (narrow-width threshold); its
* switch sits at the supply, where fib turns it fully on
XIFS ift fib vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XIFT int io ift vdd sky130_fd_pr__pfet_01v8 L=4 W=0.63 nf=1 ad=0.183 as=0.183 pd=1.84 ps=1.84
* midpoint up, vsd up, more current into sum. This pair and its mirror alone set the held
* midpoint's offset, so they are regular-Vt and large: the lvt pfet's Vt mismatch is 10.9 mV.um
* against 5.9 for pfet_01v8, and at 2 um2 lvt devices put one mismatch sample's midpoint 40 mV
* off. Pair 8 um2 (about 2 mV a device), mirror L=4 (about 1.7 mV): near 4 mV at the input
XIA ind smg int int sky130_fd_pr__pfet_01v8 L=2 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XIC vsd vr int int sky130_fd_pr__pfet_01v8 L=2 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XID ind ind vss vss sky130_fd_pr__nfet_01v8 L=4 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XIE vsd ind vss vss sky130_fd_pr__nfet_01v8 L=4 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* vref: a replica of the integral's mirror diode at its current density for half the tail, in
* both modes, at 16 times its size (0.6 uA): about 50 kohm, so vref settles within a microsecond of
* the bias. At the diode's own size it took tens of microseconds, and vsd, riding on it through
* CS, started the servo far from rest (still moving through the count at ss_cold).
* its currents come from io's diode (0.63 uA, and 2.8 uA while fast is high: eight times the
* boost, at the boost's length, so the replica stays at half the tail's density). Mirrored from
* ind3, whose 25 nA diode then charged their gates, vref came up only 4 us after Io at ss_hot,
* and with 45 % tclk duty the triangle ran to the rail before the integral path could act
XRFN vref io vdd vdd sky130_fd_pr__pfet_01v8 L=2 W=0.56 nf=1 ad=0.1624 as=0.1624 pd=1.7 ps=1.7
XRFT rft io vdd vdd sky130_fd_pr__pfet_01v8 L=4 W=5.04 nf=1 ad=1.46 as=1.46 pd=10.7 ps=10.7
XRFS vref fib rft vdd sky130_fd_pr__pfet_01v8 L=0.15 W=16 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
XRFD vref vref vss vss sky130_fd_pr__nfet_01v8 L=4 W=16 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
XCR vref vss sky130_fd_pr__cap_mim_m3_1 W=31.6 L=31.6
* CS 20 pF from vsd to vref: at power-up vsd starts at vref, where the integral path gives no
* correction, so the servo starts from the fixed push and pull instead of a rail
XCS vsd vref sky130_fd_pr__cap_mim_m3_1 W=100 L=100

* integral path's transconductor: 1.25 uA tail, about 7 uS, range +-1.25 uA (+-0.15 Io)
XGVT gvt io vdd vdd sky130_fd_pr__pfet_01v8 L=2 W=1.2 nf=1 ad=0.348 as=0.348 pd=2.98 ps=2.98
XGV1 gvd vsd gvt gvt sky130_fd_pr__pfet_01v8_lvt L=2 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XGV2 svp vref gvt gvt sky130_fd_pr__pfet_01v8_lvt L=2 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XGV3 gvd gvd vss vss sky130_fd_pr__nfet_01v8_lvt L=2 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XGV4 svn gvd vss vss sky130_fd_pr__nfet_01v8_lvt L=2 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* estimated wire loads
Cw_nz nz vss 5f
Cw_sum sum vss 10f
Cw_ng ng vss 8f
Cw_x x vss 3f
Cw_sk sk vss 5f
Cw_pa pa vss 3f
Cw_pb pb vss 3f
Cw_t1 t1 vss 3f
Cw_t1b t1b vss 3f
Cw_nh nh vss 2f
Cw_sa sa vss 3f
Cw_rua rua vss 2f
Cw_rub rub vss 2f
Cw_rxa rxa vss 2f
Cw_rxb rxb vss 2f
Cw_rs1 rs1 vss 2f
Cw_rs2 rs2 vss 2f
Cw_gxa gxa vss 2f
Cw_gua gua vss 2f
Cw_gub gub vss 2f
Cw_gua1 gua1 vss 1f
Cw_gub1 gub1 vss 1f
Cw_gxb gxb vss 2f
Cw_gs1n gs1n vss 1f
Cw_g2n g2n vss 1f
Cw_shx1 shx1 vss 1f
Cw_shx2 shx2 vss 1f
Cw_shr shr vss 2f
Cw_gs2 gs2 vss 2f
Cw_sa1 sa1 vss 1f
Cw_sb1 sb1 vss 1f
Cw_sm sm vss 3f
Cw_sb sb vss 3f
Cw_smg smg vss 2f
Cw_pt pt vss 2f
Cw_pd pd vss 2f
Cw_fastb fastb vss 3f
Cw_fib fib vss 2f
Cw_int int vss 2f
Cw_ift ift vss 2f
Cw_ind ind vss 2f
Cw_vsd vsd vss 5f
Cw_vref vref vss 5f
Cw_ind1 ind1 vss 2f
Cw_ind3 ind3 vss 2f
Cw_rft rft vss 2f
Cw_gvt gvt vss 2f
Cw_gvd gvd vss 2f
Cw_svp svp vss 2f
Cw_svn svn vss 2f
.ends fujim_tri_core
