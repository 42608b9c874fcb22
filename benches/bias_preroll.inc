* Bias pre-roll, netlist part (with benches/bias_preroll.ngs, which the control section sources).
* The bias runs as after its start-up. With the clock stopped, as at the operating point, the
* switched-capacitor Io loop of fujim_bias has its hold node x2 charged high and its pass gate
* gc at the rail; once the clock runs, gc slews back through CGS (5 pF onto ga) for several us
* and drags ga, ib_hi and ib_lo with it (at ss_cold ga fell 33 mV in the first 250 ns, and the
* 1 mV steps of cmp_tdec read 10.7 ns). So gc and x2 are held at their running values for every
* operating point (.ic, released at t = 0): a first guess from the operating point, then a 1.5 us
* pre-roll with the clock running, read 3 ns after a falling clock edge (the phase of t = 0:
* clock low, Csc switched to ground). The bench names the bias instance xbias.
.param gc0=0.2 x20=0.5
.ic v(xbias.xcore.gc)={gc0} v(xbias.x2)={x20}
