// Testbench of the model's analog macro for the long record: the own triangle on the bus at a
// triangle clock of M/N of the sample clock, and the window counts over N consecutive samples,
// registered on clk's falling edges as the sequencer does (whose 9-bit counts stop at 256).  It
// prints the counts and the bus extremes over the samples counted.
`timescale 1ns/1ps
// delays here come from run-time parameters, and a zero one is meant
/* verilator lint_off ZERODLY */
module fujim_model_sweep_tb;
    import fujim_model_pkg::*;

    localparam int N = 4096;
    localparam int M = 433;
    localparam real CLK_PERIOD = 50.0;
    localparam real CLK_FIRST_RISE = 1010.5;
    localparam real TCLK_PERIOD = N * CLK_PERIOD / M;
    localparam real TCLK_FIRST_RISE = 1013.5;
    // the triangle starts at tclk's second rising edge; the count starts after the bus settles
    localparam int FIRST_SAMPLE = 80;

    logic clk, tclk, hi, lo;
    wave_t ramp, atb;

    fujim_model_afe u_afe (
        .clk(clk), .tclk(tclk), .ramp(ramp), .sel(1'b0), .drv_en(1'b1), .fast(1'b0),
        .atb(atb), .hi(hi), .lo(lo)
    );

    initial ramp = line(0.0, 0.0, 0.0);

    initial begin
        clk = 1'b0;
        #(CLK_FIRST_RISE);
        for (int k = 1; ; k++) begin
            clk = 1'b1;
            #(CLK_FIRST_RISE + (k - 1) * CLK_PERIOD + 0.5 * CLK_PERIOD - $realtime);
            clk = 1'b0;
            #(CLK_FIRST_RISE + k * CLK_PERIOD - $realtime);
        end
    end

    initial begin
        tclk = 1'b0;
        #(TCLK_FIRST_RISE);
        for (int k = 1; ; k++) begin
            tclk = 1'b1;
            #(TCLK_FIRST_RISE + (k - 1) * TCLK_PERIOD + 0.5 * TCLK_PERIOD - $realtime);
            tclk = 1'b0;
            #(TCLK_FIRST_RISE + k * TCLK_PERIOD - $realtime);
        end
    end

    // ---- bus extremes from the first sample counted to the last
    wave_t seen;
    real   seen_from, vmax, vmin;
    int    sampled, registered, n1, n2;
    logic  window;

    initial begin
        seen = atb;
        seen_from = 0.0;
        vmax = -1e30;
        vmin = 1e30;
        sampled = 0;
        registered = 0;
        n1 = 0;
        n2 = 0;
        window = 1'b0;
    end

    always @(atb) begin
        if (window)
            extremes(seen, seen_from, $realtime, vmax, vmin);
        seen = atb;
        seen_from = $realtime;
    end

    always @(posedge u_afe.clk_cmp) begin
        sampled = sampled + 1;
        if (sampled == FIRST_SAMPLE) begin
            window = 1'b1;
            seen_from = $realtime;
        end else if (window) begin
            extremes(seen, seen_from, $realtime, vmax, vmin);
            seen_from = $realtime;
            if (sampled == FIRST_SAMPLE + N - 1)
                window = 1'b0;
        end
    end

    // the decision of sampling instant k is registered on the falling edge after it
    always @(negedge clk) begin
        if (sampled >= FIRST_SAMPLE && registered < N) begin
            n1 = n1 + (hi === 1'b1 ? 1 : 0);
            n2 = n2 + (lo === 1'b1 ? 1 : 0);
            registered = registered + 1;
            if (registered == N) begin
                $display("n = %0d", N);
                $display("n1 = %0d", n1);
                $display("n2 = %0d", n2);
                $display("bus_max_v = %.9f", vmax);
                $display("bus_min_v = %.9f", vmin);
                $finish;
            end
        end
    end
endmodule
