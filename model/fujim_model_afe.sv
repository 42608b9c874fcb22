// The FUJIM analog macro as a real-number model: ports as fujim_afe's, with the ramp and the bus
// carried as waveform forms.  The comparators sample on clk delayed by the macro's clock buffer.
`timescale 1ns/1ps
// delays here come from run-time parameters, and a zero one is meant
/* verilator lint_off ZERODLY */
module fujim_model_afe
    import fujim_model_pkg::*;
(
    input  logic  clk,
    input  logic  tclk,
    input  wave_t ramp,
    input  logic  sel,
    input  logic  drv_en,
    input  logic  fast,
    output wave_t atb,
    output logic  hi,
    output logic  lo
);
    real   clock_delay, vrp, vrn;
    logic  clk_cmp;
    wave_t triangle, ramp_in, buf_in;

    initial begin
        clock_delay = parameter_value("clk_delay");
        if (clock_delay < 0.0 || clock_delay > 5.0)
            $fatal(1, "fujim_model_afe: clk_delay out of range");
        clk_cmp = 1'b0;
    end

    always @(clk)
        clk_cmp <= #(clock_delay) clk;

    fujim_model_ladder u_ladder (.vrp(vrp), .vrn(vrn));
    fujim_model_tri u_tri (.tclk(tclk), .out(triangle));
    fujim_model_ramp u_ramp (.source(ramp), .out(ramp_in));
    fujim_model_mux u_mux (.triangle(triangle), .ramp(ramp_in), .sel(sel), .out(buf_in));
    fujim_model_buf u_buf (.in(buf_in), .drv_en(drv_en), .bus(atb));
    fujim_model_cmp #(.ABOVE(1'b1)) u_cmp_hi (.clk(clk_cmp), .bus(atb), .tap(vrp), .out(hi));
    fujim_model_cmp #(.ABOVE(1'b0)) u_cmp_lo (.clk(clk_cmp), .bus(atb), .tap(vrn), .out(lo));
endmodule
