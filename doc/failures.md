# FUJIM design failures

Each design failure met while building the monitor, with its cause and its fix. Figures
named here come from schematic runs of the named bench (`signoff sim signoff/fujim.toml BENCH
--corner C`) or from scratch decks where said.

## Comparator core (ladder, preamplifier, StrongARM, latch)

1. **No headroom with a pfet_01v8 preamp pair.** |Vgs| of 1.17 V at ss_cold put the pair's
   source above vdd at 0.65 V in. Fix: pfet_01v8_lvt pair, 75 um^2 a device.
2. **Preamp gain only about 5.** The pair's output resistance at L = 0.5 um (gds 21 uS) set the
   gain. Fix: L = 0.75 um and cascodes.
3. **Tap glitch of 0.34 mV a clock** (target 0.2 mV): the StrongARM's clock edges kicked the
   preamp outputs, and the pair's Cgd carried it to the taps. Fix: cascodes with their gates
   on vss; cmp_thr now prints 0.002-0.094 mV.
4. **cmp_lo's pair at the edge of saturation at ff_hot** (0.35 V in, about 75 mV Vsd). Fix: the
   pair's body on vdd instead of its source (Vsd at least 0.21 V; the tail keeps 0.28 V at
   ss_cold).
5. **Trip points moved by about 1 mV with the time step** at the kit's default tolerances.
   Fix: `.options reltol=1e-4` in cmp_thr and cmp_tdec and a 5 ns step limit in cmp_thr; the
   DC trip, the ramp and the step results then agree within 0.1 mV.
6. **cmp_tdec bench faults.** The search transients ran into the step part of the source (a
   parameter now holds atb at the trial value); `>` in a `let` is output redirection in
   ngspice (now `gt`, `lt`, `and`); vectors made by `let` vanish at the next plot (the search
   state lives in the const plot); the vrn tap was still recovering from a 0.3 V jump of atb
   when the lo steps ran, so lo never moved at ss_hot and ff_hot (each comparator now has its
   own step transient).

## Bus driver (buffer, bus switch, source multiplexer)

7. **A pfet pair on an nfet mirror load could not follow low inputs when hot**: 51 mV error
   at 0.2 V at ff_hot, the pair in triode, since the lvt pfet's |Vgs| falls under 0.1 V there
   while the load sits at 0.5 V. Fix: fold the pair into nfet sinks (drains at 0.17-0.23 V);
   gain rose from 44 to 75 dB.
8. **Tail headroom of 0.15 V at ss_cold** when the pair was shrunk for the failure above. Fix:
   the folded stage removed the trade: a wide pair near weak inversion keeps 0.37 V.
9. **Falling slew stuck near 27-31 V/us**: the tail node discharges only with the difference
   of the sinks and the tail. Fix: pair W 160 -> 80 um and sinks raised to about 65 uA each.
10. **Fold nodes at 0.135 V at tt, sinks near triode.** Fix: cascode-bias diode at W/L 2/1,
    lifting the fold nodes about 60 mV.
11. **Phase margin 55.6 deg at ff_hot under mismatch** with the nulling resistor at l = 10 um.
    Fix: l = 11 um gives 57.9 deg nominal and 56.8 deg at worst over 12 samples.

## Sequencer and top bench

12. **The sequencer saw none of its inputs through d_cosim.** Icarus's co-simulation shim keeps
    each port's value in one 32-bit word, so a 43-bit input vector lost its top bits (clk and
    rst_n among them) and every output stayed at its power-up value. Fix: the wrapper's inputs
    are three vectors of at most 32 bits (ctl, lim1, lim2) in declaration order, fed from one
    node list on the instance; the bit order (most significant first) was checked with a
    counter in a scratch deck.
13. **The ramp source had a plateau and an instant fall.** ngspice's PULSE with a zero pulse
    width gave the wrong waveform (0.69 V held, then a step to 0.24 V), so the ramp run counted
    38 samples above VR+ for 22 expected. Fix: pw = 1 ps, rise shortened by 1 ps.
14. **`tran 0.5n {t_stop}` inside .control** is not evaluated. Fix: `.csparam` makes the
    stimulus times visible to the control block.
15. **idd printed with the wrong sign**: the current of the supply ammeter is positive into
    the macro. Fix in the deck.

## Bias generator and triangle generator

16. **Triangle corner step far too large in the first cut**: the OTA's branches carried 5 uA,
    less than Io, and the pull sink (W/L 2) sat in triode. Fix: 10 uA branches and a W/L 8
    sink.
17. **The switched-capacitor loop took more than 10 us to start at tt**: its long OTA pair
    could not carry the tail current. Fix: a shorter stacked pair, and the gate capacitor
    returned to the vcm/R pass gate; bias_start gives 4.4 us at tt.
18. **Transients stalled with 1 GH loop-break inductors.** Fix: a low-pass plus controlled
    source in bias_loop, and `alter` of the inductor to 1 uH before the transient in tri_loop.
19. **ngspice control-language traps**: `<` and `>` redirect output, and there is no `sgn` or
    `sum`. Fix: `lt`, `gt`, `ge`, `mean` and `x/abs(x)`.
20. **The midpoint servo did not regulate** (VX 0.34-0.56 V in tri_loop; in the top bench the
    triangle drifted from 0.05 to 0.8 V). Cause: the servo device's range (W/L 8/1 on
    50 kohm, fixed pull 1.7 Io) left the integral path railed, and its 20 pF integrator could
    move only 2 mV/us in slow mode. Fix: fixed pull 1.9 Io (measured 1.85 Io), servo device
    W/L 4/1 on 200 kohm (0-5 uA), integrator capacitor returned to vdd so that vsd starts with
    the servo device off, integral tail stack of two. A scratch run of the triangle alone
    (ideal bias currents, tt) then acquired VX within 10 us of power-up.
21. **A 90 mV midpoint step when fast acquisition ended**: switching off the fast
    transconductors removed their systematic offset current (drain voltages of the pair and
    mirror differ by 0.2-0.3 V), and the slow integral took about 25 us to recover. Fix: those
    transconductors stay on; `fast` now only bypasses four fifths of the ripple filter, which
    moved VX by less than 3 mV in the same scratch run. tri_loop then gave a servo phase
    margin of 53 deg at 55 kHz at tt.
22. **A 100 mV spike on the triangle at each tclk edge, passed to the bus.** Seen in the top
    bench at tt (step_mv 90 at the bus, VA error 35 % against the bus extremes) and reproduced
    in a scratch deck with the source multiplexer and the buffer as the triangle's load (140 mV
    with ringing at 100-200 MHz; 78 mV behind the multiplexer with a plain 0.3 pF). Tried
    first, without effect or worse: a capacitor across Rz (step 49 mV), Rz from 12 to 34 um,
    0.2 pF on the steering gates (the servo then ran out of range), the OTA at three times its
    current (32 mV, ringing). Cause: the follower driving the 10 pF bus presents a negative
    input resistance at high frequency, and behind the multiplexer's 0.5 kohm it made the
    integrator's OTA ring at each current reversal. Fix: 1 pF MIM on the buffer's input in
    fujim_afe; the scratch deck then gave a corner step of -0.1 mV at the bus, and the top
    bench at tt step_mv -0.2 mV, VA error 13.5 % (from 35 %), VX error 6.8 mV.
23. **The triangle's midpoint wandered by about +-38 mV with a period near 14 us in the
    top bench at tt**, so the bus extremes over the 256 samples exceed each period's own (VA
    of each period about 0.245 V, truth 0.283 V): VA error 13.5 %. With ideal bias currents
    (scratch deck, triangle, multiplexer and buffer) the midpoint held within 3 mV, so the
    wander comes through the bias generator's outputs (Io or the OTA's current) or vcm; not
    traced then. The same servo did not regulate in tri_loop at ss_cold and ss_hot, and the
    bias start-up took 21.8 us at ss_cold. Closed by the redesign in 36 to 42.

## Comparators after the first review

24. **Preamp cascodes starved at the hot corners.** With their gates on vss they kept only
    60 to 120 mV, so the gain fell to 4.5 at ff_hot, and a fully steered side collapsed its
    cascode and pair, whose gate charge kept moving the tap (36 fC at ss_hot). Fix: cascode
    gates on a 0.5 V replica of the output common mode, and lvt diode clamps across the
    outputs. The gain is now 6.3 to 9.6 over the corners (cmp_tdec).
25. **An lvt pair has no room at 0.35 V.** Its common source sits only 0.15 to 0.3 V above
    the outputs at ff_hot. Fix: the low comparator's preamp takes a regular pfet_01v8 pair,
    kept small because its gate capacitance in weak inversion is several times the lvt's.
26. **The taps took about 300 ns to recover from each crossing.** A 25 to 30 kohm tap with
    12.8 pF recovers slower than the 237 ns half period, and the first faster taps moved 1 to
    2.5 mV at a crossing. Fix: 2 pF taps (50 to 75 ns), half the pair current, shorter
    channels and drain-to-opposite-gate capacitors that return part of the steering charge;
    the taps now move at most 0.67 mV at their crossings (cmp_thr).
27. **The first crossing-scan bench took 5.5 minutes a run.** Fix: four crossings a triangle
    period and a bisection of the crossing level in eight trials (60 to 80 s a run).
28. **Bench faults in ngspice.** `$&x[0]` is refused by `alterparam`, an AC run dropped the
    vectors that cmp_tdec kept from earlier runs, and parallel `signoff sim` runs of one bench
    need their own output folders. Fix: scalar copies, the AC section first, and `--out`.

## Drawn comparator core

29. **Magic's DRC of the first drawing reported nothing.** The GDS was read with `gds
    flatglob`. Fix: flatten in klayout.db first, as sign-off does.
30. **Cuts 5 nm short of their spacing at cell seams.** Cut arrays were rounded edge by edge.
    Fix: every cut array starts on the 5 nm grid; abutting guard rings overlap so that their
    contacts coincide.
31. **Ladder taps one unit off.** The node-index formula was wrong, and LVS could not see it
    while the tap nets were unrouted. Fix: the formula, and the taps routed before LVS.
32. **Both outputs stuck high on the first extraction.** Dummy transistors tied to x1 loaded
    only that node (offset above 20 mV). Fix: each StrongARM pair in two islands with dummy
    poly.
33. **Decision time of 11.9 ns at ss_cold on the first extraction.** Wide source and drain
    regions and long tracks loaded x1, x2 and the outputs (x1 held 10 um^2 of diffusion
    against 1.7 in the schematic). Fix: narrower regions, a tighter column grid and buses,
    8.2 ns. Couplings from the clock and the latch into the StrongARM's outputs left an
    offset near 1 mV, reduced by shields and free columns to 0.2 to 0.9 mV.
34. **Second drawing, for the two preamplifier variants: metal spacing at the vss pins**
    (m3.2, two via pads 0.145 um apart) and a 1 um notch between two capacitor bottom plates
    (Magic's met3.3c). Fix: vss runs on m3 straight from its pin to its lane, and the notch is
    filled, so both plates share vss.
35. **The core's decision bench could not be judged on the extraction alone.** Once the bench
    took its bias currents from fujim_bias, a cell of the configuration with no layout, the
    row counted as met on the schematic. Fix: the deck includes the bias block's schematic
    itself, so the core configuration lists only the drawn core; sign-off notes the bench's
    kit devices that lie in no layout.

## Triangle and bias after the first review

36. **Io took 21.8 us to start at ss_cold, with an overshoot.** The switched-capacitor loop's
    regular-Vt pair left its tail no headroom at ss_cold. Fix: an lvt pair, its reference
    through a 0.5 us soft start, the pass device starting below the final Io; bias_start at
    ss_cold then gave 2.9 us with a 0.7 % peak.
37. **The servo ran out of range at the slow corners, and rang through the count.** The fixed
    pull was 2 Io only on paper (its mirror's drains sat at different levels), and the servo
    read the triangle through a ripple filter whose lag met its integral zero. Fix: the pull's
    diode drain held at the steering switch's level by a replica, the midpoint sampled once on
    each ramp at the same delay after each reversal and shared onto one capacitor (no ripple to
    filter), and a PI correction into the summing node on both sides of zero.
38. **Each corner overshot by about 10 mV, and VA read 5.7 % low against the bus at tt.** With
    Rz at 3.7 kohm (about twice 1/Gm) and 0.5 pF on the OTA's output, the OTA loop had 45 deg
    (tri_loop at tt), and each current reversal rang outward; the bus extremes took the
    overshoot, the counts did not. A scratch sweep of Rz at tt (l = 5 to 16.5 um) and of the
    output capacitor (0.5, 1 and 1.5 pF) gave the smallest corner error with Rz 2 kohm
    (l = 6.5 um) and 1 pF: overshoot 0.7 and 1.9 mV, the OTA loop at 64 deg.
39. **The held midpoint moved by 30 mV when its share switches opened.** 4 um switches dumped
    their channel charge onto a 0.1 pF CM. Fix: minimum switches and CM 0.3 pF.
40. **Widening the window ramps pushed the share's closing past the half period**, so CM was
    shared only in a 1.4 ns glitch at each tclk edge; then two series switches, each gated by
    one ramp, raced at every edge and moved CM by 5 to 13 mV a period, in a pattern that
    repeated every 27 periods (the clock's beat). Fix: one share pulse, a NOR of both ramps'
    inverters and tclk, into single minimum switches; the per-period midpoint at tt then held
    within 2.9 mV over the count (from 6.7 mV).
41. **The integral path started far from rest.** vref, the reference its output rides on
    through CS, was a 1 Mohm node with 22 pF on it and took tens of microseconds to come up.
    Fix: the replica at 16 times its size, about 50 kohm.
42. **The fast boost faded through the count.** Its 3 us fade (500 kohm, 6 pF) was still going
    when the first sample was taken. Fix: 1 pF, a 0.5 us fade that ends 3 us before the count.
43. **tri_loop printed no servo margin.** With 2 mV tones the servo's own settling and the
    sampled ripple, tens of times larger, filled the transforms (it printed a loop gain of 1.0
    at every tone); once a twin without tones was subtracted, the straight-line trend that the
    bench still removed from both signals leaked each tone into its neighbours' bins and
    bent the phase (-165 deg at 56 kHz). Fix: the twin, and only the means removed; a
    transform of the same run in Python gave the same loop gain (0.81 at 167 kHz, -131 deg).
44. **The servo lost the triangle at ss_hot with 45 % and 55 % tclk duty** (closed by 47). tri_loop
    there prints loop gains of 0.85 and 0.75 at its lowest tone (no regulating loop), while the
    50 % instance gives 61 deg. A scratch copy of the bench with the 45 % instance's nodes
    written out showed the triangle running to the bottom rail within 3 us of start-up: the
    imbalance of the fixed push and pull at that duty (about 0.3 uA) exceeds the proportional
    path's range, and the integral path slews vsd at most at its tail current into 20 pF. The
    same happens at tt, where the triangle recovers within the acquisition. First attempt: the
    low-impedance vref of 41. Second: vref fed from io's diode instead of ind3, whose 25 nA
    diode had to charge the replica's gates (vref came up 4 us after Io at ss_hot); vref now
    comes up with Io, but the triangle still reaches the rail. The third attempt, 47, found
    the cause in the fast boost itself.
45. **Under mismatch the triangle's midpoint moved by 35 mV and the self-test read NoGo**
    (closed by 48). The first mismatch sample of `make mismatch` put the midpoint at 0.536 V at tt and
    at ff_hot (self-test N2 = 24 and 27), while VA and VX errors stayed within their rows.
    Not traced yet. Suspects, from the circuit: the four weak inverters that time the two
    sampling windows (a threshold offset of 10 to 20 mV on their slow ramps moves a window by
    several nanoseconds, and each nanosecond on a 2 mV/ns ramp is 1 mV at the held
    midpoint), and the servo's pairs. Since then (circuit of 47), the scratch copy of tri_loop
    with one instance at 50 % duty, run over six mismatch samples at tt, put the held midpoint,
    the servo's own input, at 0.475 to 0.503 V at 32 us (0.500 V without mismatch): the servo
    itself is off by up to 25 mV. With the integral pair at twice and its mirror at four times
    their area (same W/L) the same six samples gave 0.487 to 0.507 V, so the pair's offset is
    one part and not the whole; the rest is not traced (a slow last approach of the integral
    path, as at 45 % duty, is one candidate). That enlargement alone was not adopted. The
    whole circuit, re-run over two samples at tt and ff_hot on the circuit of 47, still put
    the midpoint 40 mV high in sample 1 (NoGo) and passed in sample 2. Traced in 48.
46. **The decision time at ss_cold doubled when the bias was rebuilt.** cmp_tdec, which runs
    300 ns from an operating point, read 10.7 ns at ss_cold (row: 10 ns) after the bias gained
    its soft start and a 5 pF CGS from gc to ga; the old bias gave 5.7 ns. At the operating
    point the clock is stopped, so the switched-capacitor Io loop has its hold node x2 at the
    rail and gc at vdd; once the clock runs, gc slews back at 0.2 V/us through CGS and drags
    ga, and with it ib_hi, ib_lo and the taps (ga fell 33 mV in the first 250 ns, the tap rose
    0.5 mV between the two steps, and each 1 mV step met a moving trip point). The block was
    never in that state in use, where the bias has run for microseconds. Fix, in the bench: gc
    and x2 are held at their running values for each operating point (a guess from the
    operating point, then a 1.5 us pre-roll with the clock running): 5.38 ns at ss_cold.
47. **The fast boost of the integral path gave a third of its design current.** A scratch
    copy of tri_loop with only the 45 % instance, run at ss_hot with ammeters in the integral
    tail, read 57 nA in XIT and 147 nA in the boost XIFT even with the boost made three times
    wider: the boost copied ind3's 0.42 um diode into a wide device, and the narrow device's
    threshold differs, so the copy ratio fell from 6 to 2.6. vsd slewed at 6 to 9 mV/us and
    needed about 25 us to reach the pull's imbalance at 45 % duty (about 0.1 Io); moving the
    boost's switch to the supply side alone changed nothing. Fix: the boost copies io's own
    diode (W/L 1/25 of XMI, about 0.35 uA) through a switch at the supply, and vref's fast
    replica is scaled to match (eight times the boost). In the scratch runs at tt, ss_hot and
    ff_hot the held midpoint then stayed within 44 mV of vcm from 12 us on at 45 % and 55 %
    duty (within 22 mV at 32 us; ff_hot at 45 % the farthest), and tri_loop met tri_servo_pm
    at all four corners (52.2 deg worst, ss_cold). Tried in the same scratch and dropped: the
    proportional pair's tail tripled while fast is high (the held midpoint's lowest point rose
    from 0.09 V to 0.21 V, but it was still 0.17 V low at 32 us), and the proportional pair
    degenerated for three times its range at the same gm (the midpoint fell further).
48. **The triangle's midpoint under mismatch was set by the integral pair and by CA's window
    closing just before the share** (the cause of 45). In the scratch copy of tri_loop (one
    instance at 50 % duty, no tones) over six mismatch samples at tt, the circuit of 47 put the
    triangle's midpoint (its mean of maximum and minimum over 21.5 to 23.9 us) 16.9 mV low to
    8.7 mV high of vcm (sigma 10.4 mV), the held midpoint, the servo's input, at sigma 9.4 mV,
    and the midpoint 0.6 mV under to 15.8 mV above the held one. Two parts: the integral pair
    and its mirror were lvt devices of 2 um2 (the lvt pfet's Vt mismatch is 10.9 mV.um against
    5.9 for pfet_01v8), and CA's window closed near 118 ns while the share opened near 129 ns,
    so where a closing inverter was slow CA still tracked the ramp as it was shared. First
    attempt: the integral pair and mirror alone made large (midpoint sigma 5.2 mV). Second and
    third: the closing ramps slowed without moving the share, which put the closing after the
    share (148 ns against 129.5 ns) and the midpoint 33 to 6 mV under the held one (worse).
    Fix (fourth): the integral pair regular-Vt at L=2 W=4, its mirror and vref's replica at
    L=4; the closing ramps' copies L=4 into 0.18 pF with their inverters at L=2 W=0.84, so
    that a closing moves by little; the share opens later (near 141 ns, rs1 0.53 uA) and CA
    closes near 127 ns, 14 ns before it. The same six samples then put the midpoint 6.1 mV
    low to 1.5 mV high (sigma 2.7 mV) and 0.1 to 7.5 mV above the held one. `make mismatch`
    on the whole circuit (four samples at tt and at ff_hot) then put the triangle's midpoint at
    the bus within 13 mV of vcm in every sample, and every self-test read Go (FUJIM run record,
    "Mismatch-hardened servo and sampling windows").

## Drawn core after the second review

49. **The preamplifiers' end dummies doubled their drain nodes' junction area.** Each pair row
    ended in dummies with gate, source and drain on d1 or d2, and Magic gives such a device the
    node's whole diffusion on top of every finger's share: hi d1 and d2 extracted at 100 um^2
    against 52.2 drawn (its d1 and d2 are now 46.4 um^2 as drawn, lo 29.0). Fix: dummy poly on
    the field at the end of each row, tied to the n-well ring.
50. **Dummy poly over the ring extracted as a varactor.** The tail row's 1 um dummy poly
    overlapped the n-tap ring by 0.075 um and Magic found a cap_var_lvt there, so LVS failed.
    Fix: the ring is placed from the dummy poly's outer edge.
51. **The drawn core narrowed the window by 0.6 mV.** The StrongARM's two pair islands sat side
    by side, so the inner x2 strips faced each other over a shared dummy while x1 faced open
    n-well (0.15 fF more on x1); the latch halves were translated copies, so sq's jog sat
    between two lb columns; and the stacked cascodes were translated too, so outn's drain bus lay
    over d2's source (pn 0.26 fF to d2 against pp's 0.03 fF to d1). Equal totals on each pair of
    nets were not enough: making outn's pad as long as outp's moved the high trip from -0.12 to
    -0.23 mV, because what counts is each net's coupling to every node that moves at the clock
    edge, matched against its partner's. Averaging the extracted capacitances of d1/d2, pp/pn,
    x1/x2 and sq/sqb in a copy of the netlist gave back the schematic's trips exactly, which
    named the nets. Fix: the pair's islands a column apart, latch halves as mirror images about
    the StrongARM, x1 and x2 on one track between equal buses, vss shields between pair nets,
    sq and sqb changing tracks at the axis, the lower cascode drawn upside down and two vss guard
    columns. The extracted static trips at tt are now 0.649463 and 0.349678 V against the
    schematic's 0.649502 and 0.349678 V (cmp_tdec, nine recorded attempts).

## Model

52. **Icarus hung where the ramp's bus switch closed.** A slew that ended within 1 ps rounded
    its wait to zero and looped at one instant. Fix: the wait is never under 1 ps, and the slew
    ends once time reaches it.
53. **Undefined bits at time 0 became NaN and stuck in the ramp's lag.** Fix: every block starts
    from a defined form, and an undefined start takes the input's value.
54. **Verilator inlined the model's package functions into 70 MB of C++**, built for three
    minutes and then read a bus minimum of 0 where Icarus gave 0.2527 V. Fix: the package's
    routines are kept out of line (0.6 MB, a 14 s build, the same results as Icarus).
55. **The triangle's block deck read its slopes 0.2 % low with the schematic core.** The
    extracted core loads the bus and the taps as in the whole circuit, the schematic does not,
    although vcm and the taps agreed to 0.01 mV. Fix: the deck holds the extracted core.
56. **The model's triangle midpoint sits 3 to 8 mV high** (open). The triangle deck reads the
    servo about 3 us after the fast acquisition ends, while it still rings (a period of about
    7 us at tt), so the model's N1 and N2 split differently from the circuit's; N1 + N2, and so
    VA, agree within a count. Reading it after the ringing needs about 16 us of the circuit,
    roughly 220 CPU-seconds at tt, beyond the block runs' budget.

## The main figure as a bound

57. **The ramp read 2.1 % high at tt once the figure became a bound.** With each comparator's
    trip pinned by its block run and the sampling phase swept, the ramp's worst VA error at tt
    was 2.12 % (the self-test's 1.08 %), over va_err_tt's 2 %: the bus's extremes stood 2.3 mV
    inside the ramp's at the top and 2 mV at the bottom, a VA 1.1 % short of the source's
    0.23 V, while the counts see the straight lines. A scratch deck of the ramp path (bias,
    multiplexer, buffer, switch, 10 pF) put 0.4 % of it at tt and 0.3 % at ss_cold on the 1 pF
    that sat on the buffer's input behind the 1 kohm source and the multiplexer; the rest is the
    buffer's own lag, 1.7 ns at ss_cold (phase margin 73 deg there), which raises the trough
    after the 40 ns flyback by 5 mV. The 1 pF alone removed put the triangle's corner step at
    the bus at 13 mV (it had loaded the OTA's output through the multiplexer). Fix: the 1 pF
    moved onto the OTA's own output (its capacitor from 1 to 2 pF), off the ramp's path. The
    whole circuit, schematic but for the comparator core (as drawn before failure 51), then
    gave 1.68 / 2.23 / 1.49 / 1.26 % at tt / ss_cold / ss_hot / ff_hot (from 2.12 and 2.57 %
    at tt and ss_cold), the corner step 1.7 / 1.1 / -0.6 / 1.3 mV, and tri_loop's OTA margin
    73.6 deg at ff_hot.
58. **The model's ramp fit diverged at ss_cold.** With the 1 pF gone from the buffer's input
    (failure 57) the ramp's own lag through its 1 kohm source is a few ps, and at ss_cold the
    ramp's crossings lag no more than the multiplexer's and the buffer's lags from the triangle
    deck predict. The Gauss-Newton fit in tau stepped below zero, its exponentials overflowed,
    and the top bench at ss_cold gave no model parameters (CI job of 2026-12-25, midday). Fix:
    the fit works in ln(tau), with its steps bounded and tau no smaller than 1 ps; on the CI
    job's ss_cold block runs it gives 1 ps with a worst miss of 0.085 ns, and the tt, ss_hot
    and ff_hot fits are unchanged (0.051, 0.126, 0.126 ns). tests/test_model.py holds a ramp
    path of no lag of its own, which the old fit fails.

## Restart and bad input

59. **The amplifiers' bias followed a stopped clock.** With clk stopped for 20 us (bias_restart,
    the clock gated low by an and2 cell), the switched-capacitor loop's hold node charged up and
    its OTA drove gc to the rail; gc's 5 pF went to ga, so ga, and with it ib_buf, ib_hi and
    ib_lo, moved by 10 to 12.7 % during the gap, and after the restart gc's slew back at
    0.2 V/us held them out of 1 % for 5.5 us at tt, 3.8 us at ff_hot and over 10 us at ss_cold.
    Three attempts, each run at the four corners: CGS onto vdd held the outputs within 0.06 %
    but slowed Io's start-up from the supply to 4.4 / 6.5 / 5.3 / 3.2 us (tt / ss_cold / ss_hot
    / ff_hot), as gc then started at the rail; CGS onto a 2 uA replica of ga held them too, but
    the replica sat 100 mV above ga and CGS dragged it 180 mV on a restart; the replica at ga's
    own 10 uA (XP1 and XN1 again) holds the outputs within 0.05 % through the gap, and Io's
    start-up is 2.0 / 3.0 / 3.5 / 1.6 us against 1.9 / 2.9 / 3.1 / 1.5 us before. Fix: that
    replica, gr. Io itself is f Csc vcm and stops with the clock: its mean is 77 to 100 % low
    at the end of the 64-cycle wait at tt, ss_cold and ss_hot (4 % high at ff_hot), so a
    self-test after a clock gap needs a reset first (datasheet, Operation). With ga quiet, the
    comparator benches' bias pre-roll guarded nothing and went.
60. **The estimator read a cut file.** "256 51 51 0.65 0." gave an estimate from a window of
    0.65 to 0 V, and a window in mV (650 350) gave 249 V. Fix: the count line must end with its
    newline, and the command holds VR+ and VR- to 0 to 1.89 V. The reference technique's own
    cases, in a window of -0.5 to 0.5 V, are checked through the equations alone.
61. **make sim passed a failed run.** It accepted signoff sim's exit status 1 (a missed row) and
    exited 0 whatever the monitor did. Fix: it prints each row's figure, limit and signoff's
    verdict, and exits 1 on a missed row, a failed signoff sim or function_ok = 0.

## The mismatch record

62. **A mismatch sample lost its model parameters.** In `make mismatch` of 2026-12-25 (evening),
    ss_cold sample 1 stopped in its block runs: "atb's crossings in period 0 are out of order".
    The model_tri deck looked for every crossing of a period from that period's tclk edge. In
    that sample the block run's triangle bottomed out near 0.31 V, so the bus, 1.5 ns behind the
    triangle, was still falling through 0.35 V just after the edge, and the deck took that fall
    for the period's own. Fix: each crossing is looked for after the one before it, in
    model_tri and model_ramp alike. Rerun by hand on the nominal tt run's block decks, both give
    the same crossings as before (42 and 27), and the sample's model_tri gives the right ones.
63. **A whole-circuit run failed on a message of the co-simulation.** ff_hot sample 3 finished
    its simulation, but its log held two lines "Error: time reversal (...) in Icarus Shim VPI!"
    (Icarus 1.2 and 1.9 ps ahead of ngspice after ngspice backed off a step), and the top bench
    refuses any error line. The shim can't take Icarus back and only reports it. Fix: the
    bench accepts such a reversal up to 10 ps, a 5,000th of the clock, prints their number and
    the largest (cosim_reversals, cosim_reversal_max_ps), and still fails on a larger one, on
    one it can't read and on every other error.
64. **A mismatch sample gives no model parameters (open).** With its crossings found (62), ss_cold
    sample 1 stops in the model's corner-jump fit: no jump within 50 mV gives the step that its
    block run measured. In that block run the triangle sits about 50 mV higher than in the
    whole circuit at the count (its trough near 0.31 V, 8 to 10 us from the start), so the
    fault is likely in how the block run settles the servo before reading, but this was not
    traced. Not fixed: the sample stands on the pending list; its whole-circuit simulation
    runs to its end.

## The buffer at the crossings

65. **Phase margin under 55 deg at ss with the passives low (open).** buf_ac through the
    crossing configuration at ss_hot_lowrc (ss, 1.71 V, 125 C, res_high_po and cap_mim_m3_1
    low) gives 57.7 / 55.3 / 54.5 / 53.5 / 51.7 deg at 0.2 / 0.35 / 0.5 / 0.65 / 0.8 V in, and
    ss_cold_lowrc 54.8 deg at 0.8 V. The crossings had been run only with the earlier buf_ac,
    which judged 0.5 V in without the comparators on atb. Cause: the compensation (0.8 pF, the
    nulling resistor at l = 11) was sized at ff_hot, where the passives are low too; with slow
    transistors at 125 C, gm2 and with it the output pole on the 10 pF bus fall, while the low
    MIM capacitance keeps gm1/Cc, and so the crossing, high. Three attempts, each of which
    reached 55 deg at both crossings, broke another row:
    1. The resistor at l = 18: 57.8 deg, but the model's VA error over 4096 samples at tt rose
       from 0.523 to 0.606 %, more than a tenth (its corner jumps at tt shrank).
    2. Cc 0.88 pF (20 x 22 um) with l = 14: 58.8 and 61.7 deg, model_4096 0.551 %, but the
       whole circuit's VA error at tt rose from 1.90 to 2.30 % against 2 %, and ss_hot's
       mismatch sample 2 to 4.11 % against 3 %.
    3. l = 16 and l = 17, run side by side: 56.5 and 57.2 deg at ss_hot_lowrc; l = 16 gave a VA
       error at tt of 2.17 %, and l = 17 1.63 % with model_4096 at 0.582 %.
    The VA error at tt is the ramp's, bounded over a phase step, and the bus's extremes are its
    truth. After each 40 ns flyback the ramp's 1 kohm source and the buffer's 1 pF input round
    the bus's trough: it stays 2.9 to 3.3 mV above the source's 0.23 V with each better-damped
    buffer, and 0.7 mV above with the old compensation, whose undershoot there offsets part of
    the rounding. The ramp's true VA falls from 0.2289 to 0.2275-0.2278 V while its counts stay
    22 and 67, which costs about one count of the bound (0.6 %), the margin va_err_tt had.
    Not fixed: the circuit stays as it was, and the two crossings stand on the pending list.
