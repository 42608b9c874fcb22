// Source multiplexer: passes the triangle (sel = 0) or the ramp (sel = 1) to the buffer's input
// through the lag of its switch and that input.
`timescale 1ns/1ps
module fujim_model_mux
    import fujim_model_pkg::*;
(
    input  wave_t triangle,
    input  wave_t ramp,
    input  logic  sel,
    output wave_t out
);
    real tau;

    initial begin
        tau = parameter_value("mux_tau");
        if (tau <= 0.0)
            $fatal(1, "fujim_model_mux: mux_tau must be positive");
        out = line(0.0, 0.0, 0.0);
    end

    always @(triangle or ramp or sel)
        out = lag(sel === 1'b1 ? ramp : triangle, 0.0, tau, value_at(out, $realtime), $realtime);
endmodule
