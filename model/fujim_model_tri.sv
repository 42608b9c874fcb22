// Triangle generator: the switched-current integrator with its midpoint servo, in steady state.
//
// The pull current 2 Io against the push Io gives the two slopes a fixed sum, 2 Io / C, and the
// servo shares that sum between them so that both segments cover the same swing about vcm plus
// the servo's residue.  The output reverses a fixed delay after each tclk edge, and at each
// reversal it steps outward by the corner jump, which then dies away.  The triangle starts at
// tclk's second rising edge, once both half periods are known; the servo's acquisition is not
// modelled.
`timescale 1ns/1ps
// delays here come from run-time parameters, and a zero one is meant
/* verilator lint_off ZERODLY */
module fujim_model_tri
    import fujim_model_pkg::*;
(
    input  logic  tclk,
    output wave_t out
);
    real slope_sum, delay_rise, delay_fall, mid, jump_peak, jump_trough, jump_tau;
    real rise_edge, fall_edge, high_time, low_time;
    int  edges;

    initial begin
        slope_sum   = parameter_value("tri_slope_sum");
        delay_rise  = parameter_value("tri_delay_rise");
        delay_fall  = parameter_value("tri_delay_fall");
        mid         = parameter_value("tri_mid");
        jump_peak   = parameter_value("tri_jump_peak");
        jump_trough = parameter_value("tri_jump_trough");
        jump_tau    = parameter_value("tri_jump_tau");
        if (slope_sum <= 0.0 || jump_tau <= 0.0 || delay_rise < 0.0 || delay_fall < 0.0
            || delay_rise > 100.0 || delay_fall > 100.0)
            $fatal(1, "fujim_model_tri: parameters out of range");
        edges = 0;
        high_time = 0.0;
        low_time = 0.0;
        out = line(0.0, mid, 0.0);
    end

    // segment times from the last whole half periods, and the balanced slopes
    function automatic real swing();
        real up, down;
        up = high_time + delay_fall - delay_rise;
        down = low_time + delay_rise - delay_fall;
        return slope_sum * up * down / (up + down);
    endfunction

    task automatic reverse(input bit rising);
        real up, down, now;
        wave_t w;
        now = $realtime;
        up = high_time + delay_fall - delay_rise;
        down = low_time + delay_rise - delay_fall;
        if (rising)
            w = line(now, mid - 0.5 * swing(), slope_sum * down / (up + down));
        else
            w = line(now, mid + 0.5 * swing(), -slope_sum * up / (up + down));
        w = rebase_terms(w, now);
        if (rising)
            w = add_term(w, -jump_trough, jump_tau);
        else
            w = add_term(w, jump_peak, jump_tau);
        out = w;
    endtask

    // the corner terms still alive from the previous reversal
    function automatic wave_t rebase_terms(input wave_t w, input real now);
        wave_t old;
        old = rebase(out, now);
        for (int k = 0; k < NEXP; k++)
            if (field(old, F_C + k) != 0.0)
                w = add_term(w, field(old, F_C + k), field(old, F_TAU + k));
        return w;
    endfunction

    always @(posedge tclk) begin
        if (edges > 0)
            low_time = $realtime - fall_edge;
        rise_edge = $realtime;
        edges = edges + 1;
        if (edges >= 3) begin
            #(delay_rise);
            reverse(1'b1);
        end
    end

    always @(negedge tclk) begin
        if (edges > 0) begin
            high_time = $realtime - rise_edge;
            fall_edge = $realtime;
            edges = edges + 1;
            if (edges >= 4) begin
                #(delay_fall);
                reverse(1'b0);
            end
        end
    end
endmodule
