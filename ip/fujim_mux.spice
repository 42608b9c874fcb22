* fujim_mux: source multiplexer in front of the bus buffer.
* sel = 0 passes a (the triangle generator's OTA output), sel = 1 passes b (the controller's
* ramp through 1 kohm). Load: the buffer's + input (a gate, a few hundred fF).
.subckt fujim_mux vdd vss a b sel y
* own complement of sel: small inverter, it drives four switch gates (about 60 fF)
XMPI selb sel vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMNI selb sel vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* path a, on while sel = 0. nfet_01v8_lvt carries 0.2-0.8 V at ss_cold: at most 491 ohm
* there for W = 8 um (1 mV dc scan, scratch deck); with the 1 kohm source and a few hundred
* fF at y (the pair gate is 71 fF at tt) the pole sits near 1 GHz, outside the buffer's loop
XMNA a selb y vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=8 nf=2 ad=2.32 as=2.32 pd=17.16 ps=17.16
* pfet_01v8_lvt: conducts at the top of the range at tt and ff, cancels part of the injection
XMPA a sel y vdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=8 nf=2 ad=2.32 as=2.32 pd=17.16 ps=17.16
* path b, on while sel = 1: same sizes as path a, so both sources see the same switch
XMNB b sel y vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=8 nf=2 ad=2.32 as=2.32 pd=17.16 ps=17.16
XMPB b selb y vdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=8 nf=2 ad=2.32 as=2.32 pd=17.16 ps=17.16
* estimated wire load
Cw_selb selb vss 3f
.ends fujim_mux
