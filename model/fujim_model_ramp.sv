// Ramp input: the controller's ramp reaches the multiplexer through its 1 kohm source, which with
// the multiplexer's switch and the buffer's input capacitance acts as one lag.  Its offset is what
// the ramp path adds to the buffer's own.
`timescale 1ns/1ps
module fujim_model_ramp
    import fujim_model_pkg::*;
(
    input  wave_t source,
    output wave_t out
);
    real tau, offset;

    initial begin
        tau = parameter_value("ramp_tau");
        offset = parameter_value("ramp_offset");
        if (tau <= 0.0)
            $fatal(1, "fujim_model_ramp: ramp_tau must be positive");
        out = line(0.0, 0.0, 0.0);
    end

    always @(source)
        out = lag(source, offset, tau, value_at(out, $realtime), $realtime);
endmodule
