// Analog waveforms of the FUJIM model and the few operations on them.
//
// A node's waveform is kept in closed form from a reference time t0 (ns),
//     v(t) = a + s (t - t0) + sum_k c_k exp(-(t - t0) / tau_k),
// which is exact for every node here: the sources are straight lines with decaying corner terms,
// and every stage behind them is a first-order lag.  A block recomputes its output's form only
// when an input's form changes, and a comparator reads the bus at any instant from the form alone.
// The form travels between modules as one packed vector of doubles, so a change arrives whole.
`timescale 1ns/1ps
package fujim_model_pkg;

    localparam int NEXP = 4;
    localparam int NFIELD = 3 + 2 * NEXP;
    localparam int F_T0 = 0;
    localparam int F_A = 1;
    localparam int F_S = 2;
    localparam int F_C = 3;
    localparam int F_TAU = 3 + NEXP;

    typedef logic [64 * NFIELD - 1:0] wave_t;

    // terms below this (volts) are dropped when a form is rebuilt
    localparam real NEGLIGIBLE = 1e-12;

    function automatic real field(input wave_t w, input int i);
        /* verilator no_inline_task */
        return $bitstoreal(w[64 * i +: 64]);
    endfunction

    function automatic wave_t with_field(input wave_t w, input int i, input real v);
        /* verilator no_inline_task */
        wave_t r;
        r = w;
        r[64 * i +: 64] = $realtobits(v);
        return r;
    endfunction

    // a straight line through (t0, a) with slope s (V/ns), no decaying terms
    function automatic wave_t line(input real t0, input real a, input real s);
        /* verilator no_inline_task */
        wave_t w;
        w = '0;
        w = with_field(w, F_T0, t0);
        w = with_field(w, F_A, a);
        w = with_field(w, F_S, s);
        for (int k = 0; k < NEXP; k++) begin
            w = with_field(w, F_C + k, 0.0);
            w = with_field(w, F_TAU + k, 1.0);
        end
        return w;
    endfunction

    function automatic real value_at(input wave_t w, input real t);
        /* verilator no_inline_task */
        real u, v;
        u = t - field(w, F_T0);
        v = field(w, F_A) + field(w, F_S) * u;
        for (int k = 0; k < NEXP; k++)
            if (field(w, F_C + k) != 0.0)
                v += field(w, F_C + k) * $exp(-u / field(w, F_TAU + k));
        return v;
    endfunction

    function automatic real slope_at(input wave_t w, input real t);
        /* verilator no_inline_task */
        real u, d;
        u = t - field(w, F_T0);
        d = field(w, F_S);
        for (int k = 0; k < NEXP; k++)
            if (field(w, F_C + k) != 0.0)
                d -= field(w, F_C + k) / field(w, F_TAU + k) * $exp(-u / field(w, F_TAU + k));
        return d;
    endfunction

    // Adds c exp(-(t - t0)/tau) to a form, merging with a term of the same time constant.
    function automatic wave_t add_term(input wave_t w, input real c, input real tau);
        /* verilator no_inline_task */
        int slot;
        real smallest;
        if (c == 0.0 || (c < NEGLIGIBLE && c > -NEGLIGIBLE))
            return w;
        for (int k = 0; k < NEXP; k++)
            if (field(w, F_C + k) != 0.0 && field(w, F_TAU + k) == tau)
                return with_field(w, F_C + k, field(w, F_C + k) + c);
        slot = -1;
        for (int k = 0; k < NEXP; k++)
            if (slot < 0 && field(w, F_C + k) == 0.0)
                slot = k;
        if (slot < 0) begin
            // every slot in use: give up the smallest term, which must be spent
            smallest = 1e30;
            for (int k = 0; k < NEXP; k++)
                if ((field(w, F_C + k) < 0 ? -field(w, F_C + k) : field(w, F_C + k)) < smallest) begin
                    smallest = field(w, F_C + k) < 0 ? -field(w, F_C + k) : field(w, F_C + k);
                    slot = k;
                end
            if (smallest > 1e-6)
                $fatal(1, "fujim_model: a waveform needs more than %0d decaying terms", NEXP);
        end
        w = with_field(w, F_C + slot, c);
        return with_field(w, F_TAU + slot, tau);
    endfunction

    // The same waveform, referred to a later time t, its spent terms dropped.
    function automatic wave_t rebase(input wave_t w, input real t);
        /* verilator no_inline_task */
        wave_t r;
        real u, c;
        u = t - field(w, F_T0);
        r = line(t, field(w, F_A) + field(w, F_S) * u, field(w, F_S));
        for (int k = 0; k < NEXP; k++) begin
            c = field(w, F_C + k);
            if (c != 0.0) begin
                c = c * $exp(-u / field(w, F_TAU + k));
                if (c > NEGLIGIBLE || c < -NEGLIGIBLE)
                    r = add_term(r, c, field(w, F_TAU + k));
            end
        end
        return r;
    endfunction

    // Output of the lag dy/dt = (x + offset - y) / tau from time t, where it stands at y0, for
    // the input form x.  A term of x with the lag's own time constant is moved by 0.01 % of it,
    // which keeps the closed form.
    function automatic wave_t lag(input wave_t x, input real offset, input real tau, input real y0,
                                  input real t);
        /* verilator no_inline_task */
        wave_t xr, r;
        real s, c, tk, rest;
        xr = rebase(x, t);
        // an output not yet defined (x at time 0) starts on the input
        if (y0 != y0)
            y0 = field(xr, F_A) + offset;
        s = field(xr, F_S);
        r = line(t, field(xr, F_A) + offset - s * tau, s);
        rest = y0 - (field(xr, F_A) + offset - s * tau);
        for (int k = 0; k < NEXP; k++) begin
            c = field(xr, F_C + k);
            if (c != 0.0) begin
                tk = field(xr, F_TAU + k);
                if (tk == tau || (tk - tau < 1e-4 * tau && tau - tk < 1e-4 * tau))
                    tk = tau * 1.0001;
                r = add_term(r, c * tk / (tk - tau), tk);
                rest -= c * tk / (tk - tau);
            end
        end
        return add_term(r, rest, tau);
    endfunction

    // Largest and smallest value of a form over [ta, tb]: the ends and every turning point, which
    // can only lie where a decaying term is still alive, so the search runs only while one is.
    task automatic extremes(input wave_t w, input real ta, input real tb, inout real vmax,
                            inout real vmin);
        /* verilator no_inline_task */
        real t0, s, span, u0, u_prev, u, d_prev, d, dm, lo, hi, mid, v, tau_max;
        real c [NEXP];
        real tau [NEXP];
        int n, live;
        if (tb < ta)
            return;
        v = value_at(w, ta);
        if (v > vmax) vmax = v;
        if (v < vmin) vmin = v;
        v = value_at(w, tb);
        if (v > vmax) vmax = v;
        if (v < vmin) vmin = v;
        t0 = field(w, F_T0);
        s = field(w, F_S);
        u0 = ta - t0;
        tau_max = 0.0;
        live = 0;
        for (int k = 0; k < NEXP; k++) begin
            c[k] = field(w, F_C + k);
            tau[k] = field(w, F_TAU + k);
            if (c[k] != 0.0)
                c[k] = c[k] * $exp(-u0 / tau[k]);
            // a term under 1 uV moves no extreme that matters
            if (c[k] > 1e-6 || c[k] < -1e-6) begin
                live = live + 1;
                if (tau[k] > tau_max)
                    tau_max = tau[k];
            end else begin
                c[k] = 0.0;
            end
        end
        if (live == 0)
            return;
        span = tb - ta;
        if (span > 20.0 * tau_max)
            span = 20.0 * tau_max;
        n = 100;
        u_prev = 0.0;
        d_prev = s;
        for (int k = 0; k < NEXP; k++)
            d_prev -= c[k] / tau[k];
        for (int i = 1; i <= n; i++) begin
            u = span * i / n;
            d = s;
            for (int k = 0; k < NEXP; k++)
                if (c[k] != 0.0)
                    d -= c[k] / tau[k] * $exp(-u / tau[k]);
            if ((d_prev > 0.0 && d <= 0.0) || (d_prev < 0.0 && d >= 0.0)) begin
                lo = u_prev;
                hi = u;
                for (int j = 0; j < 30; j++) begin
                    mid = 0.5 * (lo + hi);
                    dm = s;
                    for (int k = 0; k < NEXP; k++)
                        if (c[k] != 0.0)
                            dm -= c[k] / tau[k] * $exp(-mid / tau[k]);
                    if ((dm > 0.0) == (d_prev > 0.0))
                        lo = mid;
                    else
                        hi = mid;
                end
                v = value_at(w, ta + 0.5 * (lo + hi));
                if (v > vmax) vmax = v;
                if (v < vmin) vmin = v;
            end
            u_prev = u;
            d_prev = d;
        end
    endtask

    // A model parameter from the run's plusargs (+name=value); a missing one stops the run.
    function automatic real parameter_value(input string name);
        /* verilator no_inline_task */
        real v;
        if (!$value$plusargs({name, "=%f"}, v))
            $fatal(1, "fujim_model: parameter +%s=... missing", name);
        return v;
    endfunction

endpackage
