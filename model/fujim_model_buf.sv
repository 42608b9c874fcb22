// Bus buffer, bus switch and bus: the Miller follower senses the bus behind the switch, so with
// the switch closed the bus follows the buffer's input through one closed-loop lag, plus the
// buffer's offset, and no faster than its slew rates; with the switch open the 10 pF bus holds.
// While the bus slews, the end of the slew (where the lag asks no more than the slew rate) is
// found from the input's form, and the bus goes on from there as a lag.
`timescale 1ns/1ps
// delays here come from run-time parameters, and a zero one is meant
/* verilator lint_off ZERODLY */
module fujim_model_buf
    import fujim_model_pkg::*;
(
    input  wave_t in,
    input  logic  drv_en,
    output wave_t bus
);
    real  offset, tau, slew_rise, slew_fall, slew_until;
    logic slewing;
    event slew_started;

    initial begin
        offset    = parameter_value("buf_offset");
        tau       = parameter_value("buf_tau");
        slew_rise = parameter_value("buf_slew_rise");
        slew_fall = parameter_value("buf_slew_fall");
        if (tau <= 0.0 || slew_rise <= 0.0 || slew_fall <= 0.0)
            $fatal(1, "fujim_model_buf: buf_tau and the slew rates must be positive");
        slewing = 1'b0;
        slew_until = 0.0;
        bus = line(0.0, 0.0, 0.0);
    end

    // how far the lag's demand exceeds the slew rate at t, for a bus slewing as `ramp`
    function automatic real excess(input wave_t ramp, input real t, input real rate);
        real demand;
        demand = (value_at(in, t) + offset - value_at(ramp, t)) / tau;
        return rate > 0.0 ? demand - rate : rate - demand;
    endfunction

    function automatic real slew_end(input wave_t ramp, input real now, input real rate);
        real step, lo, hi, mid;
        step = 0.25 * tau;
        lo = now;
        hi = now + step;
        while (excess(ramp, hi, rate) > 0.0) begin
            lo = hi;
            hi = hi + step;
            if (hi - now > 1e4)
                $fatal(1, "fujim_model_buf: the bus slews for more than 10 us");
        end
        for (int i = 0; i < 40; i++) begin
            mid = 0.5 * (lo + hi);
            if (excess(ramp, mid, rate) > 0.0)
                lo = mid;
            else
                hi = mid;
        end
        return hi;
    endfunction

    task automatic update();
        real now, y0, demand, rate;
        wave_t ramp;
        now = $realtime;
        y0 = value_at(bus, now);
        slewing = 1'b0;
        if (drv_en !== 1'b1) begin
            bus = line(now, y0, 0.0);
            return;
        end
        demand = (value_at(in, now) + offset - y0) / tau;
        if (demand > 1.001 * slew_rise || demand < -1.001 * slew_fall) begin
            rate = demand > 0.0 ? slew_rise : -slew_fall;
            ramp = line(now, y0, rate);
            bus = ramp;
            slew_until = slew_end(ramp, now, rate);
            slewing = 1'b1;
            -> slew_started;
        end else begin
            bus = lag(in, offset, tau, y0, now);
        end
    endtask

    always @(in or drv_en)
        update();

    // End of a slew: waits in steps of at most 1 ns, since an input change can move the end, and
    // of at least the 1 ps time step, since a slew can end sooner than that.
    initial begin : slew_watch
        real step;
        forever begin
            if (!slewing)
                @(slew_started);
            step = slew_until - $realtime;
            if (step > 1.0)
                step = 1.0;
            if (step < 0.001)
                step = 0.001;
            #(step);
            if (slewing && $realtime >= slew_until - 0.0005)
                update();
        end
    end
endmodule
