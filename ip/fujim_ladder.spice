* fujim_ladder: reference ladder for the comparator window.
* 24 equal res_high_po units of 5 kohm between vref and vss: 10 uA from vref = 1.2 V,
* 50 mV a unit. Taps counted from the bottom: unit 7 -> vrn 0.35 V, unit 10 -> vcm 0.50 V,
* unit 13 -> vrp 0.65 V. Equal units make each tap a ratio, so the res corners and the
* temperature coefficient cancel; the one contact head per unit is equal in every unit too.
* One dummy unit at each end of the row (both terminals on the end net) keeps the etch of
* the end units like that of the inner ones.
* vcm gets 2.6 pF (it also feeds the bias generator and the triangle's + input).
.subckt fujim_ladder vref vss vrp vcm vrn
* unit: w = 1 um, l = 14.2 um: 325 ohm/sq * (14.2 + 0.247) + 299 ohm head = 5.0 kohm
XR1  vss n1  vss sky130_fd_pr__res_high_po w=1 l=14.2
XR2  n1  n2  vss sky130_fd_pr__res_high_po w=1 l=14.2
XR3  n2  n3  vss sky130_fd_pr__res_high_po w=1 l=14.2
XR4  n3  n4  vss sky130_fd_pr__res_high_po w=1 l=14.2
XR5  n4  n5  vss sky130_fd_pr__res_high_po w=1 l=14.2
XR6  n5  n6  vss sky130_fd_pr__res_high_po w=1 l=14.2
XR7  n6  vrn vss sky130_fd_pr__res_high_po w=1 l=14.2
XR8  vrn n8  vss sky130_fd_pr__res_high_po w=1 l=14.2
XR9  n8  n9  vss sky130_fd_pr__res_high_po w=1 l=14.2
XR10 n9  vcm vss sky130_fd_pr__res_high_po w=1 l=14.2
XR11 vcm n11 vss sky130_fd_pr__res_high_po w=1 l=14.2
XR12 n11 n12 vss sky130_fd_pr__res_high_po w=1 l=14.2
XR13 n12 vrp vss sky130_fd_pr__res_high_po w=1 l=14.2
XR14 vrp n14 vss sky130_fd_pr__res_high_po w=1 l=14.2
XR15 n14 n15 vss sky130_fd_pr__res_high_po w=1 l=14.2
XR16 n15 n16 vss sky130_fd_pr__res_high_po w=1 l=14.2
XR17 n16 n17 vss sky130_fd_pr__res_high_po w=1 l=14.2
XR18 n17 n18 vss sky130_fd_pr__res_high_po w=1 l=14.2
XR19 n18 n19 vss sky130_fd_pr__res_high_po w=1 l=14.2
XR20 n19 n20 vss sky130_fd_pr__res_high_po w=1 l=14.2
XR21 n20 n21 vss sky130_fd_pr__res_high_po w=1 l=14.2
XR22 n21 n22 vss sky130_fd_pr__res_high_po w=1 l=14.2
XR23 n22 n23 vss sky130_fd_pr__res_high_po w=1 l=14.2
XR24 n23 vref vss sky130_fd_pr__res_high_po w=1 l=14.2
* end dummies: same unit, both terminals on the end net, carry no current
XRD1 vss  vss  vss sky130_fd_pr__res_high_po w=1 l=14.2
XRD2 vref vref vss sky130_fd_pr__res_high_po w=1 l=14.2
* tap capacitors: 2.0 pF on each window tap (31.6 um square), so that a tap of 25-30 kohm
* recovers from the preamplifier's kick with 50-60 ns (75 ns at ss), well within the 237 ns
* half period of the triangle
XCP1 vrp vss sky130_fd_pr__cap_mim_m3_1 W=31.6 L=31.6
XCN1 vrn vss sky130_fd_pr__cap_mim_m3_1 W=31.6 L=31.6
* vcm: 36 um x 36 um = 2.6 pF (>= 2 pF at cap low)
XCM1 vcm vss sky130_fd_pr__cap_mim_m3_1 W=36 L=36
.ends fujim_ladder
