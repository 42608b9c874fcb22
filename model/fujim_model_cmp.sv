// Window comparator: preamplifier, StrongARM and latch.  At each rising edge of its clock it
// decides on the bus as it stood `lag` earlier (the preamplifier's delay), against its trip level,
// its ladder tap plus its own offset; the decision reaches the output after the decision delay
// and holds to the next one.  ABOVE = 1 gives hi (bus above the tap), 0 gives lo.
`timescale 1ns/1ps
// delays here come from run-time parameters, and a zero one is meant
/* verilator lint_off ZERODLY */
module fujim_model_cmp
    import fujim_model_pkg::*;
#(
    parameter bit ABOVE = 1'b1
) (
    input  logic  clk,
    input  wave_t bus,
    input  real   tap,
    output logic  out
);
    localparam int DEPTH = 8;
    real   offset, lag_time, decision_delay;
    string name;
    wave_t past [DEPTH];
    int    stored;

    initial begin
        name           = ABOVE ? "hi" : "lo";
        offset         = parameter_value({"cmp_", name, "_offset"});
        lag_time       = parameter_value({"cmp_", name, "_lag"});
        decision_delay = parameter_value({"cmp_", name, "_tdec"});
        if (decision_delay <= 0.0 || lag_time < -10.0 || lag_time > 10.0)
            $fatal(1, "fujim_model_cmp: %s parameters out of range", name);
        stored = 0;
        out = 1'b0;
    end

    // the last few forms of the bus, newest first
    always @(bus) begin
        for (int i = DEPTH - 1; i > 0; i--)
            past[i] = past[i - 1];
        past[0] = bus;
        if (stored < DEPTH)
            stored = stored + 1;
    end

    function automatic real bus_at(input real t);
        for (int i = 0; i < stored; i++)
            if (field(past[i], F_T0) <= t)
                return value_at(past[i], t);
        $fatal(1, "fujim_model_cmp: no bus form as old as %f ns", t);
        return 0.0;
    endfunction

    always @(posedge clk) begin : decide
        real v;
        logic decision;
        v = bus_at($realtime - lag_time);
        decision = ABOVE ? (v > tap + offset) : (v < tap + offset);
        out <= #(decision_delay) decision;
    end
endmodule
