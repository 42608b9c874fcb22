// Reset test of the sequencer in Icarus: every output bit must be 0 or 1 once reset is asserted,
// whatever the other inputs hold, and stay so after release.
`timescale 1ns/1ps
module logic_reset_tb;
    logic       clk = 1'b0, rst_n = 1'bx, start = 1'bx, mode = 1'bx, tclk = 1'bx, hi = 1'bx, lo = 1'bx;
    logic [8:0] n1_min = 'x, n1_max = 'x, n2_min = 'x, n2_max = 'x;
    wire        sel, drv_en, fast, busy, done, go, err;
    wire  [8:0] n1, n2;

    fujim_seq u_seq (.*);

    localparam int BITS = 25;
    wire [BITS-1:0] outputs = {sel, drv_en, fast, busy, done, go, err, n1, n2};
    logic [BITS-1:0] unknown = '0;
    int points = 0;
    bit tclk_on = 1'b0;

    always #25 clk = ~clk;
    always #237.037 if (tclk_on) tclk = ~tclk;

    task automatic look();
        points++;
        for (int i = 0; i < BITS; i++)
            if (outputs[i] !== 1'b0 && outputs[i] !== 1'b1)
                unknown[i] = 1'b1;
    endtask

    function automatic string bit_name(input int i);
        if (i < 9) return $sformatf("n2[%0d]", i);
        if (i < 18) return $sformatf("n1[%0d]", i - 9);
        case (i)
            18: return "err";
            19: return "go";
            20: return "done";
            21: return "busy";
            22: return "fast";
            23: return "drv_en";
            default: return "sel";
        endcase
    endfunction

    initial begin
        // asserted with every other input unknown, then over both clock edges
        #5 rst_n = 1'b0;
        #1 look();
        @(negedge clk) #1 look();
        @(posedge clk) #1 look();

        // inputs known, reset still asserted
        start = 1'b0;
        mode = 1'b0;
        hi = 1'b0;
        lo = 1'b0;
        tclk = 1'b0;
        tclk_on = 1'b1;
        {n1_min, n1_max, n2_min, n2_max} = {9'd1, 9'd511, 9'd1, 9'd511};
        #1 look();
        @(negedge clk) #1 look();

        // released 5 ns after a rising edge, then the first clock edges
        @(posedge clk) #5 rst_n = 1'b1;
        #1 look();
        repeat (4) begin
            @(negedge clk) #1 look();
            @(posedge clk) #1 look();
        end

        for (int i = BITS - 1; i >= 0; i--)
            if (unknown[i])
                $display("unknown: %s", bit_name(i));
        $display("checkpoints = %0d", points);
        $display("unknown_outputs = %0d", $countones(unknown));
        $finish;
    end
endmodule
