// FUJIM sequencer: settles the triangle servo, checks tclk, and counts window samples.
//
// After reset it holds `fast` high for SETTLE cycles (the servo's fast acquisition) with busy
// high; a start that arrives then is latched with its mode and run when SETTLE ends.  A run
// selects its source (mode 0: own triangle, 1: the controller's ramp), closes the bus switch,
// waits WAIT cycles for the bus to settle, then on NSAMP falling clk edges registers hi and lo
// (the comparators sample on the rising edge and decide within 10 ns) into N1 and N2, holds them
// and raises done.  go = done, N1 and N2 inside their limits, N1 > 0, N2 > 0 and no err.  err
// is set when the synchronised tclk shows no edge for TCLK_TIMEOUT cycles, and holds to reset.
//
// The whole sequencer runs on the falling edge of clk, half a period after the comparators'
// sampling edge, so hi and lo are stable when registered.
`timescale 1ns/1ps
module fujim_seq #(
    parameter int SETTLE       = 200,   // cycles of fast acquisition after reset
    parameter int WAIT         = 64,    // cycles from closing the bus switch to the first sample
    parameter int NSAMP        = 256,   // samples counted
    parameter int TCLK_TIMEOUT = 32     // cycles without a tclk edge that set err
) (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       start,
    input  logic       mode,
    input  logic       tclk,
    input  logic       hi,
    input  logic       lo,
    input  logic [8:0] n1_min,
    input  logic [8:0] n1_max,
    input  logic [8:0] n2_min,
    input  logic [8:0] n2_max,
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
    typedef enum logic [2:0] {S_SETTLE, S_IDLE, S_WAIT, S_COUNT, S_DONE} state_t;
    state_t state;

    localparam int CW = $clog2(SETTLE + 1) > 9 ? $clog2(SETTLE + 1) : 9;
    logic [CW-1:0] cnt;             // cycles in SETTLE, WAIT and COUNT
    logic          pend, pend_mode; // a start received during SETTLE, and its mode

    // tclk activity: two-flop synchroniser, edge detector, cycles since the last edge
    logic [2:0] tsync;
    logic [5:0] tidle;
    wire        tedge = tsync[2] ^ tsync[1];

    always_ff @(negedge clk or negedge rst_n) begin
        if (!rst_n) begin
            tsync <= '0;
            tidle <= '0;
            err   <= 1'b0;
        end else begin
            tsync <= {tsync[1:0], tclk};
            if (tedge)
                tidle <= '0;
            else if (tidle != 6'(TCLK_TIMEOUT))
                tidle <= tidle + 6'd1;
            if (!tedge && tidle == 6'(TCLK_TIMEOUT - 1))
                err <= 1'b1;
        end
    end

    always_ff @(negedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state     <= S_SETTLE;
            cnt       <= '0;
            pend      <= 1'b0;
            pend_mode <= 1'b0;
            sel       <= 1'b0;
            n1        <= '0;
            n2        <= '0;
        end else begin
            case (state)
                S_SETTLE: begin
                    if (start) begin
                        pend      <= 1'b1;
                        pend_mode <= mode;
                    end
                    if (cnt == CW'(SETTLE - 1)) begin
                        cnt <= '0;
                        if (pend || start) begin
                            sel   <= start ? mode : pend_mode;
                            pend  <= 1'b0;
                            state <= S_WAIT;
                        end else begin
                            state <= S_IDLE;
                        end
                    end else begin
                        cnt <= cnt + 1'b1;
                    end
                end
                S_IDLE, S_DONE: begin
                    if (start) begin
                        sel   <= mode;
                        cnt   <= '0;
                        state <= S_WAIT;
                    end
                end
                S_WAIT: begin
                    if (cnt == CW'(WAIT - 1)) begin
                        cnt   <= '0;
                        n1    <= '0;
                        n2    <= '0;
                        state <= S_COUNT;
                    end else begin
                        cnt <= cnt + 1'b1;
                    end
                end
                S_COUNT: begin
                    n1 <= n1 + {8'd0, hi};
                    n2 <= n2 + {8'd0, lo};
                    if (cnt == CW'(NSAMP - 1)) begin
                        cnt   <= '0;
                        state <= S_DONE;
                    end else begin
                        cnt <= cnt + 1'b1;
                    end
                end
                default: state <= S_SETTLE;
            endcase
        end
    end

    assign fast   = (state == S_SETTLE);
    assign busy   = (state == S_SETTLE) || (state == S_WAIT) || (state == S_COUNT);
    assign drv_en = (state == S_WAIT) || (state == S_COUNT);
    assign done   = (state == S_DONE);
    assign go     = done && !err && (n1 != 9'd0) && (n2 != 9'd0)
                    && (n1 >= n1_min) && (n1 <= n1_max) && (n2 >= n2_min) && (n2 <= n2_max);
endmodule
