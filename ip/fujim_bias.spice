* fujim_bias: bias generator of FUJIM.
* Ports: vdd vss vcm clk en ib_ota ib_buf ib_hi ib_lo io
*  (a)  vcm/R V-to-I: 5T OTA + pfet pass device force vcm across 50 kohm of res_high_po;
*       10 uA copies sunk from ib_buf, ib_hi, ib_lo.
*  (a') constant-gm beta-multiplier on res_high_po with pfet_01v8_lvt devices at the density of
*       fujim_fcota's input pair (W=20 L=0.5 at 10 uA): 10 uA sunk from ib_ota; own start-up.
*       It also biases the tails of the two 5T OTAs, so one start-up serves the whole block.
*  (b)  switched-capacitor V-to-I: vcm across Csc = 0.84 pF switched at clk,
*       Io = vcm f_clk Csc = 8.4 uA sunk from io; non-overlapping phases from clk.
*  en = 1 enables; en = 0 stops the beta-multiplier and with it every output.
* Consumers terminate each output pin in a diode-connected pfet at vdd.
* fujim_bias_core carries two loop-break pairs for the loop bench, tied in fujim_bias:
*   bn / bn_r: the beta-multiplier's nfet mirror gate; xr / xr_s: the vcm/R node / its OTA sense gate.
.subckt fujim_bias vdd vss vcm clk en ib_ota ib_buf ib_hi ib_lo io
Xcore vdd vss vcm clk en ib_ota ib_buf ib_hi ib_lo io bn bn xr xr fujim_bias_core
.ends fujim_bias

.subckt fujim_bias_core vdd vss vcm clk en ib_ota ib_buf ib_hi ib_lo io bn bn_r xr xr_s
* ---- enable ----
* en inverter
XEIP enb en vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* en inverter
XEIN enb en vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
* en low: holds the pfet gates at vdd
XE1 vgp en vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* en low: holds the nfet mirror gates at vss
XE2 bn enb vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* ---- (a') beta-multiplier, 10 uA ----
* unit device: the fcota pair's W/L and current, so gm = f(1/RB)
XB1 vgp vgp vdd vdd sky130_fd_pr__pfet_01v8_lvt L=0.5 W=20 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
* K = 4 times the unit, own well at its source (no body effect, like the pair)
XB2 bn vgp bs2 bs2 sky130_fd_pr__pfet_01v8_lvt L=0.5 W=80 nf=1 ad=23.2 as=23.2 pd=160.6 ps=160.6
XRB vdd bs2 vss sky130_fd_pr__res_high_po w=1 l=35
* RB sets I: Vsg1 - Vsg2 = I RB; about 10 uA with 12.5 kohm (moderate inversion)
* nfet mirror, unit side (loop-break input)
XB3 vgp bn_r vss vss sky130_fd_pr__nfet_01v8 L=2 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* nfet diode of the mirror
XB4 bn bn vss vss sky130_fd_pr__nfet_01v8 L=2 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* start-up: st high while bn is low pulls vgp down; bn running pulls st low
* weak pull-up of st, about 0.5 uA (two in series, L 16)
XS1a st1 enb vdd vdd sky130_fd_pr__pfet_01v8 L=8 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* weak pull-up, second device
XS1b st enb st1 vdd sky130_fd_pr__pfet_01v8 L=8 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* running: bn at about 0.6 V sinks far more than the pull-up gives
XS2 st bn vss vss sky130_fd_pr__nfet_01v8 L=1 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* start-up kick into vgp, off once st is low
XS3 vgp st vss vss sky130_fd_pr__nfet_01v8 L=1 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* en low: st low (no kick)
XS4 st enb vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
* ib_ota: 10 uA 1:1 copy of the beta-multiplier current
XO1 ib_ota bn vss vss sky130_fd_pr__nfet_01v8 L=2 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* ---- (a) vcm/R: 5T OTA with 2 uA tail from vgp ----
* tail 2 uA (1/5 of the unit)
XAT at vgp vdd vdd sky130_fd_pr__pfet_01v8_lvt L=0.5 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* pair: vcm side drives the output (xr up -> ga up -> less pass current)
XA1 ga vcm at at sky130_fd_pr__pfet_01v8 L=1 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* pair: sense side (loop-break input)
XA2 ad xr_s at at sky130_fd_pr__pfet_01v8 L=1 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* mirror diode
XA3 ad ad vss vss sky130_fd_pr__nfet_01v8 L=2 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* mirror output
XA4 ga ad vss vss sky130_fd_pr__nfet_01v8 L=2 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* pass device: 10 uA into RV
XP1 xr ga vdd vdd sky130_fd_pr__pfet_01v8 L=2 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XRV xr vss vss sky130_fd_pr__res_high_po w=0.5 l=72
* RV 50 kohm: 0.5 V / 50 k = 10 uA
XCG ga vdd sky130_fd_pr__cap_mim_m3_1 W=38.7 L=38.7
* CG 3 pF on the pass gate: dominant pole, crossover about 2 MHz below the xr pole
* 10 uA copy of the pass current
XP2 nm ga vdd vdd sky130_fd_pr__pfet_01v8 L=2 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* nfet diode of the output mirror
XN1 nm nm vss vss sky130_fd_pr__nfet_01v8 L=2 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* ib_buf: 10 uA sunk
XN2 ib_buf nm vss vss sky130_fd_pr__nfet_01v8 L=2 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* ib_hi: 10 uA sunk
XN3 ib_hi nm vss vss sky130_fd_pr__nfet_01v8 L=2 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* ib_lo: 10 uA sunk
XN4 ib_lo nm vss vss sky130_fd_pr__nfet_01v8 L=2 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* ---- (b) switched-capacitor V-to-I ----
* tail 0.6 uA (W/L 2.4 of the unit's 40)
XCT ct vgp vdd vdd sky130_fd_pr__pfet_01v8_lvt L=0.5 W=1.2 nf=1 ad=0.348 as=0.348 pd=2.98 ps=2.98
* long pair (two in series, L 16) in strong inversion: gm about 1.2 uS, slew 0.3 V/us into CGS
XC1a c1a vcm ct ct sky130_fd_pr__pfet_01v8 L=8 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* stack: vcm side drives the output (x2 up -> gc up -> less current)
XC1b gc vcm c1a ct sky130_fd_pr__pfet_01v8 L=8 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* pair, x2 side
XC2a c2a x2 ct ct sky130_fd_pr__pfet_01v8 L=8 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* stack
XC2b cd x2 c2a ct sky130_fd_pr__pfet_01v8 L=8 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* mirror diode
XC3 cd cd vss vss sky130_fd_pr__nfet_01v8 L=4 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* mirror output
XC4 gc cd vss vss sky130_fd_pr__nfet_01v8 L=4 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* pass device: Io into x2 and Csc; 0.84 of XP1, so that gc = ga gives Io at the typical R C
XPS x2 gc vdd vdd sky130_fd_pr__pfet_01v8 L=2 W=3.36 nf=1 ad=0.9744 as=0.9744 pd=7.3 ps=7.3
XCGS gc ga sky130_fd_pr__cap_mim_m3_1 W=31.6 L=31.6
* CGS 2 pF: dominant pole, crossover about 240 kHz, under the x2 pole.
* Returned to ga (the vcm/R pass gate, held by its fast loop) rather than to vdd: gc starts
* where ga is, within the R C spread of its final value, so start-up needs no slewing.
XCH x2 vss sky130_fd_pr__cap_mim_m3_1 W=54.8 L=54.8
* CH 6 pF holds x2: 70 mV of sawtooth each clock; x2 pole f Csc / (2 pi CH) = 450 kHz
XCSC sc vss sky130_fd_pr__cap_mim_m3_1 W=20.5 L=20.5
* CSC 0.84 pF: Io = vcm f_clk Csc = 8.4 uA
* phase 1: Csc charges from x2 (Ron about 1 kohm, 1 ns against 25 ns)
XSW1 x2 p1 sc vss sky130_fd_pr__nfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* phase 2: Csc discharged to vss
XSW2 sc p2 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* Io copy of the pass current (matched to XPS)
XPO no gc vdd vdd sky130_fd_pr__pfet_01v8 L=2 W=3.36 nf=1 ad=0.9744 as=0.9744 pd=7.3 ps=7.3
* nfet diode of the Io mirror
XNO1 no no vss vss sky130_fd_pr__nfet_01v8 L=2 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* io: Io sunk
XNO2 io no vss vss sky130_fd_pr__nfet_01v8 L=2 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* non-overlapping phases from clk: cross-coupled NOR pair, two inverters of delay in each arm
* clk inverter
XK1P ck clk vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* clk inverter
XK1N ck clk vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
* NOR A (inputs ck, p2d): p1 high while clk is high
XNA1 na1 ck vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* NOR A series pfet
XNA2 p1b p2d na1 vdd sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* NOR A
XNA3 p1b ck vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
* NOR A
XNA4 p1b p2d vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
* delay inverter
XDA1P p1i p1b vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* delay inverter
XDA1N p1i p1b vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
* delay inverter: drives p1
XDA2P p1 p1i vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* delay inverter
XDA2N p1 p1i vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* NOR B (inputs clk, p1): p2 high while clk is low
XNB1 nb1 clk vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* NOR B series pfet
XNB2 p2b p1 nb1 vdd sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* NOR B
XNB3 p2b clk vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
* NOR B
XNB4 p2b p1 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
* delay inverter
XDB1P p2i p2b vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* delay inverter
XDB1N p2i p2b vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
* delay inverter: drives p2
XDB2P p2 p2i vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* delay inverter
XDB2N p2 p2i vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* p2 copy for NOR A
XDC1P p2db p2 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* p2 copy
XDC1N p2db p2 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
* p2 copy
XDC2P p2d p2db vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* p2 copy
XDC2N p2d p2db vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
Cw_vgp vgp vss 10f ; estimated wire load
Cw_bn bn vss 5f ; estimated wire load
Cw_bs2 bs2 vss 3f ; estimated wire load
Cw_st st vss 2f ; estimated wire load
Cw_at at vss 2f ; estimated wire load
Cw_ga ga vss 5f ; estimated wire load
Cw_ad ad vss 2f ; estimated wire load
Cw_xr xr vss 5f ; estimated wire load
Cw_nm nm vss 5f ; estimated wire load
Cw_ct ct vss 2f ; estimated wire load
Cw_gc gc vss 5f ; estimated wire load
Cw_cd cd vss 2f ; estimated wire load
Cw_x2 x2 vss 5f ; estimated wire load
Cw_sc sc vss 5f ; estimated wire load
Cw_no no vss 5f ; estimated wire load
Cw_p1 p1 vss 3f ; estimated wire load
Cw_p2 p2 vss 3f ; estimated wire load
Cw_ck ck vss 2f ; estimated wire load
Cw_enb enb vss 2f ; estimated wire load
.ends fujim_bias_core
