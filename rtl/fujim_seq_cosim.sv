// d_cosim wrapper of the FUJIM sequencer for Icarus (ivlng).  Each port is a vector of at most
// 32 bits, since the shim keeps a port's value in one 32-bit word; the ports map onto the
// instance's node lists in declaration order, each vector most significant bit first:
//   ctl  = clk rst_n start mode tclk hi lo
//   lim1 = n1_min[8:0] n1_max[8:0]
//   lim2 = n2_min[8:0] n2_max[8:0]
//   dout = sel drv_en fast busy done go err n1[8:0] n2[8:0]
`timescale 1ns/1ps
module fujim_seq_cosim (
    input  wire [6:0]  ctl,
    input  wire [17:0] lim1,
    input  wire [17:0] lim2,
    output wire [24:0] dout
);
    fujim_seq u_seq (
        .clk   (ctl[6]), .rst_n (ctl[5]), .start (ctl[4]), .mode (ctl[3]),
        .tclk  (ctl[2]), .hi    (ctl[1]), .lo    (ctl[0]),
        .n1_min(lim1[17:9]), .n1_max(lim1[8:0]), .n2_min(lim2[17:9]), .n2_max(lim2[8:0]),
        .sel   (dout[24]), .drv_en(dout[23]), .fast (dout[22]), .busy (dout[21]),
        .done  (dout[20]), .go    (dout[19]), .err  (dout[18]),
        .n1    (dout[17:9]), .n2  (dout[8:0])
    );

    // progress lines in the simulator's log, read by `make sim`
    always @(negedge dout[22])
        $display("fujim_seq: %0.2f us: fast acquisition ends", $realtime / 1000.0);
    always @(posedge dout[23])
        $display("fujim_seq: %0.2f us: bus switch closed, source %s", $realtime / 1000.0,
                 dout[24] ? "ramp" : "own triangle");
    always @(posedge dout[20])
        #1 $display("fujim_seq: %0.2f us: done, N1 = %0d, N2 = %0d, %s%s", $realtime / 1000.0,
                    dout[17:9], dout[8:0], dout[19] ? "Go" : "NoGo", dout[18] ? ", err" : "");
endmodule
