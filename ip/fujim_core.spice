* fujim_core: the comparator core, ladder and the two window comparators.
* hi = 1 when atb > vrp (0.65 V); lo = 1 when atb < vrn (0.35 V); vcm is the 0.5 V tap.
* ib_hi, ib_lo: each preamplifier's 10 uA bias (sunk by the bias generator).
.include fujim_ladder.spice
.include fujim_cmp.spice
.subckt fujim_core vdd vss vref clk atb ib_hi ib_lo hi lo vcm
XLAD vref vss vrp vcm vrn fujim_ladder
XCHI vdd vss clk atb vrp ib_hi hi fujim_cmp_hi
XCLO vdd vss clk vrn atb ib_lo lo fujim_cmp_lo
.ends fujim_core
