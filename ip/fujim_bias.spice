* fujim_bias: FUJIM bias currents and the switched-capacitor Io
.subckt fujim_bias vdd vss vcm clk en ib_ota ib_buf ib_hi ib_lo io
Xcore vdd vss vcm clk en ib_ota ib_buf ib_hi ib_lo io bn bn xr xr x2 x2 fujim_bias_core
.ends fujim_bias

* The core carries three loop breaks, tied in fujim_bias: bn/bn_r (beta-multiplier mirror gate),
* xr/xr_s (vcm/R node and its sense gate), x2/x2_s (switched-capacitor node and its sense gate).
.subckt fujim_bias_core vdd vss vcm clk en ib_ota ib_buf ib_hi ib_lo io bn bn_r xr xr_s x2 x2_s
* ---- enable ----
XEIP enb en vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XEIN enb en vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XE1 vgp en vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XE2 bn enb vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* ---- constant-gm beta multiplier, 10 uA (ib_ota, and vgp for every tail) ----
* unit device at the density of the fcota pair, so the pair's gm follows 1/RB
XB1 vgp vgp vdd vdd sky130_fd_pr__pfet_01v8_lvt L=0.5 W=20 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
* K = 4, own well at its source
XB2 bn vgp bs2 bs2 sky130_fd_pr__pfet_01v8_lvt L=0.5 W=80 nf=1 ad=23.2 as=23.2 pd=160.6 ps=160.6
* RB 12.5 kohm
XRB vdd bs2 vss sky130_fd_pr__res_high_po w=1 l=35
XB3 vgp bn_r vss vss sky130_fd_pr__nfet_01v8 L=2 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XB4 bn bn vss vss sky130_fd_pr__nfet_01v8 L=2 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* start-up: st pulls vgp down until bn runs
XS1a st1 enb vdd vdd sky130_fd_pr__pfet_01v8 L=8 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XS1b st enb st1 vdd sky130_fd_pr__pfet_01v8 L=8 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XS2 st bn vss vss sky130_fd_pr__nfet_01v8 L=1 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XS3 vgp st vss vss sky130_fd_pr__nfet_01v8 L=1 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XS4 st enb vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
* ib_ota
XO1 ib_ota bn vss vss sky130_fd_pr__nfet_01v8 L=2 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* ---- vcm/R: 5T OTA and pass device force vcm across RV ----
* tail 4 uA: slews CG in about 0.3 us at power-up
XAT at vgp vdd vdd sky130_fd_pr__pfet_01v8_lvt L=0.5 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
* lvt pair keeps the tail out of triode at ss_cold
XA1 ga vcm at at sky130_fd_pr__pfet_01v8_lvt L=1 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XA2 ad xr_s at at sky130_fd_pr__pfet_01v8_lvt L=1 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
* mirror wide enough to stay saturated with ga at 0.25 V (ss_cold)
XA3 ad ad vss vss sky130_fd_pr__nfet_01v8 L=2 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XA4 ga ad vss vss sky130_fd_pr__nfet_01v8 L=2 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* pass device, 10 uA into RV
XP1 xr ga vdd vdd sky130_fd_pr__pfet_01v8 L=2 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* RV 50 kohm
XRV xr vss vss sky130_fd_pr__res_high_po w=0.5 l=72
* CG 2 pF: crossover 4-6 MHz, far under the xr pole
XCG ga vdd sky130_fd_pr__cap_mim_m3_1 W=31.6 L=31.6
* output copies
XP2 nm ga vdd vdd sky130_fd_pr__pfet_01v8 L=2 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XN1 nm nm vss vss sky130_fd_pr__nfet_01v8 L=2 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XN2 ib_buf nm vss vss sky130_fd_pr__nfet_01v8 L=2 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XN3 ib_hi nm vss vss sky130_fd_pr__nfet_01v8 L=2 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XN4 ib_lo nm vss vss sky130_fd_pr__nfet_01v8 L=2 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* ---- switched-capacitor V-to-I: Io = f_clk Csc vcm ----
* tail 1 uA
XCT ct vgp vdd vdd sky130_fd_pr__pfet_01v8_lvt L=0.5 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* lvt pair: at 0.5 V in the tail keeps 0.3 V at ss_cold, and gc stays below the pair's source
* at ff_hot
XC1 gc ssr ct ct sky130_fd_pr__pfet_01v8_lvt L=4 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XC2 cd x2_s ct ct sky130_fd_pr__pfet_01v8_lvt L=4 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XC3 cd cd vss vss sky130_fd_pr__nfet_01v8 L=4 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XC4 gc cd vss vss sky130_fd_pr__nfet_01v8 L=4 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* pass device at 0.68 of XP1: with gc at ga it gives at most the final Io at every corner
* (Io/(vcm/R) spans 0.69 at ff_hot to 1.10 at ss_hot), so Io starts low and never overshoots
XPS x2 gc vdd vdd sky130_fd_pr__pfet_01v8 L=2 W=2.7 nf=1 ad=0.783 as=0.783 pd=5.98 ps=5.98
* CGS 5 pF to gr, a replica of ga that feeds nothing: gc starts where ga settles, so start-up
* needs little slewing, and gc's swing while clk is stopped (up to vdd and back) lands on gr, not
* on ga, which sets every amplifier's bias
XCGS gc gr sky130_fd_pr__cap_mim_m3_1 W=50 L=50
* gr: XP1 and XN1 again, so gr sits at ga; 10 uA keeps it within about 15 mV while the OTA's
* whole 1 uA tail flows through CGS
XGR1 gr gr vdd vdd sky130_fd_pr__pfet_01v8 L=2 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XGR2 gr nm vss vss sky130_fd_pr__nfet_01v8 L=2 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* soft start: the OTA's reference is xr through 1 Mohm and 0.5 pF. xr rises only when the pass
* devices can conduct, and x2 starts from 0 V, so a reference at vcm from the first instant would
* wind the OTA up and overshoot Io. 0.5 us is above x2's own time constant CH/(f Csc) = 0.36 us.
XRS1 xr ss1 vss sky130_fd_pr__res_high_po w=0.35 l=269
XRS2 ss1 ss2 vss sky130_fd_pr__res_high_po w=0.35 l=269
XRS3 ss2 ss3 vss sky130_fd_pr__res_high_po w=0.35 l=269
XRS4 ss3 ssr vss sky130_fd_pr__res_high_po w=0.35 l=269
XCSS ssr vss sky130_fd_pr__cap_mim_m3_1 W=15.8 L=15.8
* CH 6 pF: 60 mV of sawtooth on x2, x2 pole f Csc/(2 pi CH) = 450 kHz
XCH x2 vss sky130_fd_pr__cap_mim_m3_1 W=54.8 L=54.8
* Csc 0.84 pF
XCSC sc vss sky130_fd_pr__cap_mim_m3_1 W=20.5 L=20.5
* phase switches, Ron about 1 kohm against 25 ns phases
XSW1 x2 p1 sc vss sky130_fd_pr__nfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XSW2 sc p2 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* Io output copy
XPO no gc vdd vdd sky130_fd_pr__pfet_01v8 L=2 W=2.7 nf=1 ad=0.783 as=0.783 pd=5.98 ps=5.98
XNO1 no no vss vss sky130_fd_pr__nfet_01v8 L=2 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XNO2 io no vss vss sky130_fd_pr__nfet_01v8 L=2 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* ---- non-overlapping phases: p1 while clk is high, p2 while it is low ----
XK1P ck clk vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XK1N ck clk vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
* NOR A (ck, p2d)
XNA1 na1 ck vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XNA2 p1b p2d na1 vdd sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XNA3 p1b ck vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XNA4 p1b p2d vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XDA1P p1i p1b vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XDA1N p1i p1b vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XDA2P p1 p1i vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XDA2N p1 p1i vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* NOR B (clk, p1)
XNB1 nb1 clk vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XNB2 p2b p1 nb1 vdd sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XNB3 p2b clk vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XNB4 p2b p1 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XDB1P p2i p2b vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XDB1N p2i p2b vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XDB2P p2 p2i vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XDB2N p2 p2i vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* p2 delayed back into NOR A
XDC1P p2db p2 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XDC1N p2db p2 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XDC2P p2d p2db vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XDC2N p2d p2db vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58

* estimated wire loads
Cw_vgp vgp vss 10f
Cw_bn bn vss 5f
Cw_bs2 bs2 vss 3f
Cw_st st vss 2f
Cw_at at vss 2f
Cw_ga ga vss 5f
Cw_ad ad vss 2f
Cw_xr xr vss 5f
Cw_nm nm vss 5f
Cw_ct ct vss 2f
Cw_gc gc vss 5f
Cw_gr gr vss 3f
Cw_cd cd vss 2f
Cw_x2 x2 vss 5f
Cw_sc sc vss 5f
Cw_no no vss 5f
Cw_p1 p1 vss 3f
Cw_p2 p2 vss 3f
Cw_ck ck vss 2f
Cw_enb enb vss 2f
Cw_ssr ssr vss 2f
Cw_ss1 ss1 vss 2f
Cw_ss2 ss2 vss 2f
Cw_ss3 ss3 vss 2f
.ends fujim_bias_core
