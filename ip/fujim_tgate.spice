* fujim_tgate: analog test bus switch, a transmission gate between the buffer output (a) and
* the bus (b), on while en = 1 (enb its complement, both from kit standard cells).
* Row: <= 100 ohm from 0.2 to 0.8 V at ss_cold (aim <= 50 ohm).
* At ss, 1.71 V, -40 C the pfet hardly conducts below 0.8 V (Vsg <= 0.8 V against |Vth| of
* 0.6-0.7 V), so the nfet_01v8_lvt carries the range: W = 100 um gave 35 ohm at 0.8 V there
* (dc scan of the device alone); W = 120 um leaves margin for the 50 ohm aim: this cell gave
* at most 28.7 ohm over 0.2-0.8 V at ss_cold (34.0 at ss_hot, 15.9 at tt, 14.4 at ff_hot),
* from a 1 mV dc scan in a scratch deck.
.subckt fujim_tgate a b en enb vdd vss
* nfet_01v8_lvt: lowest Vth of the kit's 1.8 V nfets; L = 0.15 minimum for least R per fF;
* W = 120 um in 12 fingers of 10 um for <= 50 ohm at 0.8 V, ss_cold
XMN a en b vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=120 nf=12 ad=34.8 as=34.8 pd=247 ps=247
* pfet_01v8_lvt (L = 0.35 minimum for this device): carries the top of the range at tt and ff
* and cancels part of the nfet's charge injection; W = 60 um, half the nfet, 6 fingers of 10 um
XMP a enb b vdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=60 nf=6 ad=17.4 as=17.4 pd=123.5 ps=123.5
.ends fujim_tgate
