// Self-checking Icarus bench of the sequencer RTL.  Prints "N passed, M failed".
`timescale 1ns/1ps
module seq_tb;
    localparam int SETTLE = 20;
    logic clk = 0, rst_n = 0, start = 0, mode = 0, tclk = 0, hi = 0, lo = 0;
    logic [8:0] n1_min = 9'd1, n1_max = 9'd511, n2_min = 9'd1, n2_max = 9'd511;
    wire sel, drv_en, fast, busy, done, go, err;
    wire [8:0] n1, n2;
    int passed = 0, failed = 0, k = 0, cycles = 0;
    bit tclk_on = 1, hi_on = 1, lo_on = 1;

    fujim_seq #(.SETTLE(SETTLE)) dut (.*);

    always #25 clk = ~clk;
    always #237 if (tclk_on) tclk = ~tclk;
    always @(negedge clk) if (rst_n) cycles++;

    // comparators decide shortly after the rising edge: hi on 3 of every 8 samples, lo on 1
    always @(posedge clk) begin
        k <= k + 1;
        #3 hi = hi_on && (k % 8) < 3;
        lo = lo_on && (k % 8) == 7;
    end

    task automatic check(input string what, input bit cond);
        if (cond) passed++; else begin failed++; $display("FAIL: %s at %0t", what, $time); end
    endtask

    task automatic wait_done(input int max_cycles);
        int c = 0;
        while (!done && c < max_cycles) begin @(negedge clk); c++; end
    endtask

    task automatic run(input bit m);
        @(posedge clk); start = 1; mode = m;
        @(posedge clk); start = 0; mode = 0;
        wait_done(64 + 256 + 4); #1;
    endtask

    initial begin
        #110 rst_n = 1;
        @(negedge clk); #1;
        check("fast after reset", fast);
        check("busy during SETTLE", busy);
        check("bus switch open during SETTLE", !drv_en);

        // one-cycle start in mode 1 during SETTLE: latched, run when SETTLE ends
        repeat (3) @(posedge clk);
        start = 1; mode = 1;
        @(posedge clk); start = 0; mode = 0;
        wait (cycles == SETTLE - 1); #1;
        check("fast held for SETTLE cycles", fast);
        wait (cycles == SETTLE); #1;
        check("fast falls after exactly SETTLE cycles", !fast);
        check("latched start runs", busy && drv_en);
        check("latched mode kept", sel == 1'b1);
        wait_done(64 + 256 + 4);
        #1;
        check("done after the latched run", done);
        check("N1 = 3/8 of 256", n1 == 9'd96);
        check("N2 = 1/8 of 256", n2 == 9'd32);
        check("go with wide limits", go);
        check("switch open when done", !drv_en);

        // each limit at its edge: equal passes, one beyond fails
        n1_max = 9'd95;  #1 check("go falls when N1 exceeds n1_max", !go);
        n1_max = 9'd96;  #1 check("go at n1_max = N1", go);
        n1_min = 9'd97;  #1 check("go falls when N1 is under n1_min", !go);
        n1_min = 9'd96;  #1 check("go at n1_min = N1", go);
        n2_min = 9'd33;  #1 check("go falls when N2 is under n2_min", !go);
        n2_min = 9'd32;  #1 check("go at n2_min = N2", go);
        n2_max = 9'd31;  #1 check("go falls when N2 exceeds n2_max", !go);
        n2_max = 9'd32;  #1 check("go at n2_max = N2", go);
        n1_min = 9'd1; n1_max = 9'd511; n2_min = 9'd1; n2_max = 9'd511;

        // a second run in mode 0 from done
        @(posedge clk); start = 1; mode = 0;
        @(posedge clk); start = 0;
        @(negedge clk); #1;
        check("new run clears done", !done && busy && sel == 1'b0);
        wait_done(64 + 256 + 4); #1;
        check("second run counts again", done && n1 == 9'd96 && n2 == 9'd32);

        // an edge never crossed blocks go even where the limits allow zero
        n1_min = 9'd0; n2_min = 9'd0;
        hi_on = 0;
        run(0);
        check("N1 = 0 counted", done && n1 == 9'd0 && n2 == 9'd32);
        check("go blocked by N1 = 0", !go);
        hi_on = 1; lo_on = 0;
        run(0);
        check("N2 = 0 counted", done && n1 == 9'd96 && n2 == 9'd0);
        check("go blocked by N2 = 0", !go);
        lo_on = 1;
        run(0);
        check("go back with both edges crossed", done && go);

        // tclk stops: err within 32 cycles plus the synchroniser, and go is blocked
        tclk_on = 0;
        repeat (40) @(negedge clk); #1;
        check("err when tclk stops", err);
        check("go blocked by err", !go);
        $display("%0d passed, %0d failed", passed, failed);
        $finish;
    end
endmodule
