// Testbench of the FUJIM model on the top bench's stimulus: reset, a self-test started during
// SETTLE, the ramp, then the N1 limit narrowed.  It prints, for each run that reached done, the
// counts, go, the time done rose and the bus extremes over the samples counted, as
// "name = value" lines (run named by its source: self or ramp).
`timescale 1ns/1ps
// delays here come from run-time parameters, and a zero one is meant
/* verilator lint_off ZERODLY */
module fujim_model_tb;
    import fujim_model_pkg::*;
    `include "fujim_model_stim.svh"

    logic clk, tclk, rst_n, start, mode;
    logic [8:0] n1_min, n1_max, n2_min, n2_max;
    wave_t ramp, atb;
    logic hi, lo, sel, drv_en, fast, busy, done, go, err;
    logic [8:0] n1, n2;

    fujim_model u_model (
        .clk(clk), .rst_n(rst_n), .start(start), .mode(mode), .tclk(tclk), .ramp(ramp),
        .n1_min(n1_min), .n1_max(n1_max), .n2_min(n2_min), .n2_max(n2_max),
        .atb(atb), .hi(hi), .lo(lo), .sel(sel), .drv_en(drv_en), .fast(fast), .busy(busy),
        .done(done), .go(go), .err(err), .n1(n1), .n2(n2)
    );

    // ---- sources
    initial begin
        clk = 1'b0;
        #(CLK_FIRST_RISE);
        for (int k = 1; ; k++) begin
            clk = 1'b1;
            #(CLK_FIRST_RISE + (k - 1) * CLK_PERIOD + CLK_HIGH - $realtime);
            clk = 1'b0;
            #(CLK_FIRST_RISE + k * CLK_PERIOD - $realtime);
        end
    end

    initial begin
        tclk = 1'b0;
        #(TCLK_FIRST_RISE);
        for (int k = 1; ; k++) begin
            tclk = 1'b1;
            #(TCLK_FIRST_RISE + (k - 1) * TCLK_PERIOD + TCLK_HIGH - $realtime);
            tclk = 1'b0;
            #(TCLK_FIRST_RISE + k * TCLK_PERIOD - $realtime);
        end
    end

    initial begin
        real base;
        ramp = line(0.0, RAMP_LOW, 0.0);
        #(RAMP_START);
        for (int k = 0; ; k++) begin
            base = RAMP_START + k * RAMP_PERIOD;
            ramp = line($realtime, RAMP_LOW, (RAMP_HIGH - RAMP_LOW) / RAMP_RISE);
            #(base + RAMP_RISE - $realtime);
            ramp = line($realtime, RAMP_HIGH, 0.0);
            #(base + RAMP_RISE + RAMP_TOP - $realtime);
            ramp = line($realtime, RAMP_HIGH, -(RAMP_HIGH - RAMP_LOW) / RAMP_FALL);
            #(base + RAMP_RISE + RAMP_TOP + RAMP_FALL - $realtime);
            ramp = line($realtime, RAMP_LOW, 0.0);
            #(base + RAMP_PERIOD - $realtime);
        end
    end

    initial begin
        rst_n = 1'b0;
        start = 1'b0;
        mode = 1'b0;
        #(RESET_RELEASE) rst_n = 1'b1;
        #(START1 - $realtime) start = 1'b1;
        #(START_WIDTH) start = 1'b0;
        #(MODE_RAMP - $realtime) mode = 1'b1;
        #(START2 - $realtime) start = 1'b1;
        #(START_WIDTH) start = 1'b0;
    end

    initial begin
        for (int i = 0; i < LIMIT_STEPS; i++) begin
            #(limit_time(i) - $realtime);
            {n1_min, n1_max, n2_min, n2_max} = limit_values(i);
        end
    end

    // ---- bus extremes between sampling instants, for the last 256 of them
    localparam int RING = 256;
    wave_t seen;
    real   seen_from, open_max, open_min;
    real   ring_max [RING];
    real   ring_min [RING];
    real   ring_time [RING];
    real   ring_value [RING];
    int    samples;

    initial begin
        seen = atb;
        seen_from = 0.0;
        open_max = -1e30;
        open_min = 1e30;
        samples = 0;
    end

    task automatic scan_to(input real t);
        extremes(seen, seen_from, t, open_max, open_min);
        seen_from = t;
    endtask

    always @(atb) begin
        scan_to($realtime);
        seen = atb;
    end

    always @(posedge u_model.u_afe.clk_cmp) begin : sample
        int slot;
        slot = samples % RING;
        scan_to($realtime);
        ring_max[slot] = open_max;
        ring_min[slot] = open_min;
        ring_time[slot] = $realtime;
        ring_value[slot] = value_at(seen, $realtime);
        samples = samples + 1;
        open_max = ring_value[slot];
        open_min = ring_value[slot];
    end

    // ---- results of each run
    int  runs;
    string tags [2];
    int  run_n1 [2], run_n2 [2], run_go [2];
    real run_done [2], run_max [2], run_min [2], run_first [2], run_last [2];

    initial runs = 0;

    always @(posedge done) begin : result
        real t_done, vmax, vmin;
        int first;
        t_done = $realtime;
        #1;
        if (samples < RING)
            $fatal(1, "fujim_model_tb: done rose after only %0d samples", samples);
        if (runs >= 2)
            $fatal(1, "fujim_model_tb: more than two runs reached done");
        first = samples - RING;
        vmax = ring_value[first % RING];
        vmin = vmax;
        for (int i = first + 1; i < samples; i++) begin
            if (ring_max[i % RING] > vmax) vmax = ring_max[i % RING];
            if (ring_min[i % RING] < vmin) vmin = ring_min[i % RING];
        end
        tags[runs] = sel ? "ramp" : "self";
        run_n1[runs] = int'(n1);
        run_n2[runs] = int'(n2);
        run_go[runs] = go === 1'b1 ? 1 : 0;
        run_done[runs] = t_done;
        run_max[runs] = vmax;
        run_min[runs] = vmin;
        run_first[runs] = ring_time[first % RING];
        run_last[runs] = ring_time[(samples - 1) % RING];
        runs = runs + 1;
    end

    initial begin
        #(STOP);
        for (int r = 0; r < runs; r++) begin
            $display("%s_n1 = %0d", tags[r], run_n1[r]);
            $display("%s_n2 = %0d", tags[r], run_n2[r]);
            $display("%s_go = %0d", tags[r], run_go[r]);
            $display("%s_done_s = %.9e", tags[r], run_done[r] * 1e-9);
            $display("%s_first_sample_s = %.9e", tags[r], run_first[r] * 1e-9);
            $display("%s_last_sample_s = %.9e", tags[r], run_last[r] * 1e-9);
            $display("%s_bus_max_v = %.9f", tags[r], run_max[r]);
            $display("%s_bus_min_v = %.9f", tags[r], run_min[r]);
        end
        $display("runs = %0d", runs);
        $display("final_go = %0d", go === 1'b1 ? 1 : 0);
        $display("final_err = %0d", err === 1'b1 ? 1 : 0);
        $finish;
    end
endmodule
