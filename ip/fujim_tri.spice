* fujim_tri: triangle generator. Inverting switched-current integrator around fujim_fcota
* (+ input at vcm), push Io always, pull 2 Io steered into the summing node while tclk is high,
* C = 4 pF MIM with Rz in series (nulls the Io/Gm corner step), PI servo on the pull sink
* holding the mean of out at vcm, and a fast-acquisition mode while fast is high.
* Ports: vdd vss tclk vcm io ib fast out
* io: Io = vcm f_clk Csc (8.4 uA) sunk by fujim_bias, terminated here in a pfet diode.
* ib: constant-gm 10 uA sunk by fujim_bias, terminated in the OTA's pfet diode.
* VA = vcm (256/27) Csc / (4 C): a ratio of MIM capacitors.
.include fujim_fcota.spice

* fujim_tri_core carries two loop-break pairs for the loop benches, tied in fujim_tri:
*   sum / inn: summing node / OTA inverting gate; vsd / vsg: servo integrator / servo device gate.
.subckt fujim_tri vdd vss tclk vcm io ib fast out
Xcore vdd vss tclk vcm io ib fast out sum sum vs vs fujim_tri_core
.ends fujim_tri

.subckt fujim_tri_core vdd vss tclk vcm io ib fast out sum inn vsd vsg
* ---- integrator ----
Xota vdd vss vcm inn out ib fujim_fcota
XRZ out nz vss sky130_fd_pr__res_high_po w=1 l=20
* Rz about 6.5 kohm: the corner step at out was smallest here in a sweep of l (12-34 um) at tt: 5 mV left,
* from the OTA's large-signal step (its branches carry 10 uA against Io = 8.4 uA)
XC nz sum sky130_fd_pr__cap_mim_m3_1 W=44.7 L=44.7
* C 4.0 pF: VA = 0.5 (256/27) 0.84 pF / (4 C) = 0.25 V
* ---- currents from io ----
* io diode: 8.4 uA at W/L 4, L=2 for low channel-length modulation
XMI io io vdd vdd sky130_fd_pr__pfet_01v8 L=2 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
* push Io into the summing node, 1:1
XMP sum io vdd vdd sky130_fd_pr__pfet_01v8 L=2 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
* fixed part of the pull, 1.9 Io: the servo adds about 0.1 Io, so its range covers mirror and duty errors
XMF nf io vdd vdd sky130_fd_pr__pfet_01v8 L=2 W=15.2 nf=1 ad=4.408 as=4.408 pd=30.98 ps=30.98
* nfet diode of the pull mirror: W/L 8, Vdsat about 0.13 V at 2 Io
XMNF nf nf vss vss sky130_fd_pr__nfet_01v8 L=2 W=16 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
* pull sink 1:1: 2 Io with the servo's share
XMNS sk nf vss vss sky130_fd_pr__nfet_01v8 L=2 W=16 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
* current steering of the pull: both switches stay saturated, sk held at vh - Vgs
* steers 2 Io into the summing node while tclk is high
XMA sum pa sk vss sky130_fd_pr__nfet_01v8 L=0.5 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* steers it to vdd while tclk is low
XMB vdd pb sk vss sky130_fd_pr__nfet_01v8 L=0.5 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* vh: gate level of the steering switches = Vgs at their density + 0.25 V
* Io/2 into the vh replica
XMPH vh io vdd vdd sky130_fd_pr__pfet_01v8 L=2 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* quarter-width replica of XMA at a quarter of 2 Io
XMH vh vh nh vss sky130_fd_pr__nfet_01v8 L=0.5 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XRH nh vss vss sky130_fd_pr__res_high_po w=0.5 l=85
* RH about 60 kohm: 4.2 uA x 60 k = 0.25 V sets sk above the sink's Vdsat, below sum - Vdsat
XCH vh vss sky130_fd_pr__cap_mim_m3_1 W=16 L=16
* 0.5 pF holds vh while the drivers switch the steering gates
* tclk buffer (full swing) and the reduced-swing drivers at vh
* tclk inverter
XI1P t1b tclk vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* tclk inverter
XI1N t1b tclk vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* second inverter
XI2P t1 t1b vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* second inverter
XI2N t1 t1b vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* driver of XMA from vh: pa high while tclk is high
XDAP pa t1b vh vh sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* driver of XMA: weak pull-down, so that both switches overlap at each edge and sk never floats
XDAN pa t1b vss vss sky130_fd_pr__nfet_01v8 L=1 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* driver of XMB from vh: pb high while tclk is low
XDBP pb t1 vh vh sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* driver of XMB: weak pull-down (overlap)
XDBN pb t1 vss vss sky130_fd_pr__nfet_01v8 L=1 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* ---- servo: ripple filter, proportional and integral transconductors ----
XRF1 out mf1 vss sky130_fd_pr__res_high_po w=0.5 l=290
XRF2 mf1 mf2 vss sky130_fd_pr__res_high_po w=0.5 l=290
XRF3 mf2 mf3 vss sky130_fd_pr__res_high_po w=0.5 l=290
XRF4 mf3 mf4 vss sky130_fd_pr__res_high_po w=0.5 l=290
XRF5 mf4 mf vss sky130_fd_pr__res_high_po w=0.5 l=290
* RF 5 x 200 kohm = 1 Mohm with CF: ripple pole about 80 kHz (fc/25)
XCF mf vss sky130_fd_pr__cap_mim_m3_1 W=31.6 L=31.6
* CF 2 pF
* fast: shorts RF1-RF4, ripple pole to about 400 kHz (the only effect of fast)
XFTN out fast mf4 vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* fast: transmission gate, pfet half
XFTP out fastb mf4 vdd sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* fast inverter
XFIP fastb fast vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* fast inverter
XFIN fastb fast vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
* proportional path Gp about 1 uS, output current straight into the pull diode nf
* tail 1 uA from the ib diode (W/L 0.25 of W/L 4 over 10)
XGPT gpt ib vdd vdd sky130_fd_pr__pfet_01v8 L=1.7 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* pair W/L 0.42/8: gm about 1.3 uS; mf up -> less pull
XGP1 nf mf gpt gpt sky130_fd_pr__pfet_01v8 L=8 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* pair, vcm side
XGP2 gpd vcm gpt gpt sky130_fd_pr__pfet_01v8 L=8 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* mirror diode
XGP3 gpd gpd vss vss sky130_fd_pr__nfet_01v8 L=2 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* mirror output into nf
XGP4 nf gpd vss vss sky130_fd_pr__nfet_01v8 L=2 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* integral path Gi about 0.15 uS into CS at vsd
* tail about 70 nA: stack of two W/L 0.42/8 (L 16) from the ib diode
XGITa git1 ib vdd vdd sky130_fd_pr__pfet_01v8 L=8 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* tail stack
XGITb git ib git1 vdd sky130_fd_pr__pfet_01v8 L=8 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* long pair, mf side: stack of four W/L 0.42/8 (L 32), gm about 0.17 uS
XGI1a gi1a mf git git sky130_fd_pr__pfet_01v8 L=8 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* stack
XGI1b gi1b mf gi1a git sky130_fd_pr__pfet_01v8 L=8 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* stack
XGI1c gi1c mf gi1b git sky130_fd_pr__pfet_01v8 L=8 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* stack
XGI1d gid mf gi1c git sky130_fd_pr__pfet_01v8 L=8 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* pair, vcm side: mf up -> vsd up -> less pull
XGI2a gi2a vcm git git sky130_fd_pr__pfet_01v8 L=8 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* stack
XGI2b gi2b vcm gi2a git sky130_fd_pr__pfet_01v8 L=8 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* stack
XGI2c gi2c vcm gi2b git sky130_fd_pr__pfet_01v8 L=8 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* stack
XGI2d vsd vcm gi2c git sky130_fd_pr__pfet_01v8 L=8 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* mirror diode
XGI3 gid gid vss vss sky130_fd_pr__nfet_01v8 L=2 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* mirror output
XGI4 vsd gid vss vss sky130_fd_pr__nfet_01v8 L=2 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XCS vsd vdd sky130_fd_pr__cap_mim_m3_1 W=100 L=100
* CS 20 pF to vdd, so that vsd starts at vdd at power-up with the servo device off (pull 1.9 Io,
* a small shortfall) instead of fully on; integral zero gv (Gi + Gfi)/(2 pi CS (Gp + Gfp))
* the faster pair of transconductors, always on: switching them off at the end of fast acquisition
* left a 90 mV midpoint step that the slow integral took 25 us to remove; fast now only bypasses
* four fifths of the ripple filter
* tail 2 uA
XFPT fpts ib vdd vdd sky130_fd_pr__pfet_01v8 L=1 W=0.8 nf=1 ad=0.232 as=0.232 pd=2.18 ps=2.18

* proportional pair: about 3 uS
XFP1 nf mf fpts fpts sky130_fd_pr__pfet_01v8 L=2 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* pair, vcm side
XFP2 fpd vcm fpts fpts sky130_fd_pr__pfet_01v8 L=2 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* mirror diode
XFP3 fpd fpd vss vss sky130_fd_pr__nfet_01v8 L=1 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* mirror output into nf
XFP4 nf fpd vss vss sky130_fd_pr__nfet_01v8 L=1 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* tail 4 uA
XFIT fits ib vdd vdd sky130_fd_pr__pfet_01v8 L=1 W=1.6 nf=1 ad=0.464 as=0.464 pd=3.78 ps=3.78

* integral pair: about 10 uS
XFI1 fid mf fits fits sky130_fd_pr__pfet_01v8 L=2 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* pair, vcm side
XFI2 vsd vcm fits fits sky130_fd_pr__pfet_01v8 L=2 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* mirror diode
XFI3 fid fid vss vss sky130_fd_pr__nfet_01v8 L=1 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* mirror output
XFI4 vsd fid vss vss sky130_fd_pr__nfet_01v8 L=1 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* servo device: degenerated pfet into the pull diode, about 0.15 Io at the operating point (the fixed
* part gives 1.85 Io), 0-5 uA over the vsg range; own well at its source
XMPV nf vsg sv sv sky130_fd_pr__pfet_01v8 L=1 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XRV vdd sv vss sky130_fd_pr__res_high_po w=0.35 l=216
* RV about 200 kohm of degeneration: gain about 4 uS, 0-5 uA over the vsg range
Cw_nz nz vss 5f ; estimated wire load
Cw_sum sum vss 10f ; estimated wire load
Cw_nf nf vss 5f ; estimated wire load
Cw_sk sk vss 5f ; estimated wire load
Cw_pa pa vss 3f ; estimated wire load
Cw_pb pb vss 3f ; estimated wire load
Cw_t1 t1 vss 2f ; estimated wire load
Cw_t1b t1b vss 2f ; estimated wire load
Cw_nh nh vss 2f ; estimated wire load
Cw_mf mf vss 3f ; estimated wire load
Cw_vsd vsd vss 3f ; estimated wire load
Cw_sv sv vss 2f ; estimated wire load
Cw_gpd gpd vss 2f ; estimated wire load
Cw_gid gid vss 2f ; estimated wire load
Cw_fastb fastb vss 2f ; estimated wire load
.ends fujim_tri_core
