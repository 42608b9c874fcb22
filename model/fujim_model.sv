// The whole FUJIM monitor as a model: the analog macro's model beside the sequencer's own RTL.
`timescale 1ns/1ps
module fujim_model
    import fujim_model_pkg::*;
(
    input  logic       clk,
    input  logic       rst_n,
    input  logic       start,
    input  logic       mode,
    input  logic       tclk,
    input  wave_t      ramp,
    input  logic [8:0] n1_min,
    input  logic [8:0] n1_max,
    input  logic [8:0] n2_min,
    input  logic [8:0] n2_max,
    output wave_t      atb,
    output logic       hi,
    output logic       lo,
    output logic       sel,
    output logic       drv_en,
    output logic       fast,
    output logic       busy,
    output logic       done,
    output logic       go,
    output logic       err,
    output logic [8:0] n1,
    output logic [8:0] n2
);
    fujim_model_afe u_afe (
        .clk(clk), .tclk(tclk), .ramp(ramp), .sel(sel), .drv_en(drv_en), .fast(fast),
        .atb(atb), .hi(hi), .lo(lo)
    );

    fujim_seq u_seq (
        .clk(clk), .rst_n(rst_n), .start(start), .mode(mode), .tclk(tclk), .hi(hi), .lo(lo),
        .n1_min(n1_min), .n1_max(n1_max), .n2_min(n2_min), .n2_max(n2_max),
        .sel(sel), .drv_en(drv_en), .fast(fast), .busy(busy), .done(done), .go(go), .err(err),
        .n1(n1), .n2(n2)
    );
endmodule
