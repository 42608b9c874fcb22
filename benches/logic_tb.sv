// Self-checking bench of the sequencer: the model from reset, and the RTL alone for exact hi and lo.
`timescale 1ns/1ps
// delays here come from run-time parameters, and a zero one is meant
/* verilator lint_off ZERODLY */
module logic_tb;
    import fujim_model_pkg::*;

    localparam int SETTLE = 200;
    localparam int WAIT = 64;
    localparam int NSAMP = 256;
    localparam int TIMEOUT = 32;
    // falling edges from the one that registers start to the one that raises done
    localparam int RUN_EDGES = WAIT + NSAMP;
    // tclk's last edge reaches the edge detector at the third falling edge (two synchroniser
    // flops and the flop behind them); err follows TIMEOUT edges later
    localparam int ERR_EDGES = 3 + TIMEOUT;
    localparam real TCLK_HALF = 237.037;
    localparam real DURATION = 400000.0;

    // ---- checks: each failure prints "FAIL: case: detail", the last line the totals
    int checks = 0;
    int failures = 0;

    task automatic check(input string name, input bit ok, input string detail);
        checks++;
        if (!ok) begin
            failures++;
            $display("FAIL: %s: %s (at %0.1f ns)", name, detail, $realtime);
        end
    endtask

    function automatic string counts(input logic [8:0] n1, input logic [8:0] n2);
        return $sformatf("N1 = %0d, N2 = %0d", n1, n2);
    endfunction

    // ---- clock: rising edges at 25 + 50 k ns, falling edges at 50 k ns
    logic clk = 1'b0;
    int   falls = 0;

    always #25 clk = ~clk;
    always @(negedge clk) falls <= falls + 1;

    // just after falling edge n; a bench whose cases overran their edges fails
    task automatic to_fall(input int n);
        if (falls > n) begin
            failures++;
            $display("FAIL: bench: falling edge %0d wanted after edge %0d (at %0.1f ns)", n, falls, $realtime);
        end
        while (falls < n) begin
            @(negedge clk);
            #1;
        end
    endtask

    // ======== the model

    logic       m_rst_n = 1'b1, m_start = 1'b0, m_mode = 1'b0, m_tclk = 1'b0;
    logic [8:0] m_n1_min = 9'd1, m_n1_max = 9'd511, m_n2_min = 9'd1, m_n2_max = 9'd511;
    wave_t      ramp, atb;
    logic       m_hi, m_lo, m_sel, m_drv_en, m_fast, m_busy, m_done, m_go, m_err;
    logic [8:0] m_n1, m_n2;

    fujim_model u_model (
        .clk(clk), .rst_n(m_rst_n), .start(m_start), .mode(m_mode), .tclk(m_tclk), .ramp(ramp),
        .n1_min(m_n1_min), .n1_max(m_n1_max), .n2_min(m_n2_min), .n2_max(m_n2_max),
        .atb(atb), .hi(m_hi), .lo(m_lo), .sel(m_sel), .drv_en(m_drv_en), .fast(m_fast),
        .busy(m_busy), .done(m_done), .go(m_go), .err(m_err), .n1(m_n1), .n2(m_n2)
    );

    // tclk, which can be stopped or can skip edges
    bit  m_tclk_run = 1'b1;
    int  m_tclk_skip = 0;

    initial begin
        #13.5;
        forever begin
            #(TCLK_HALF);
            if (m_tclk_skip > 0)
                m_tclk_skip--;
            else if (m_tclk_run)
                m_tclk = ~m_tclk;
        end
    end

    // The ramp input steps 10 ns after each rising clock edge through 0.8 V for 3 cycles, 0.2 V
    // for 1 and 0.5 V for 4, so the samples of a ramp run are 3/8 above the window and 1/8 below,
    // and the counts tell the ramp from the model's own triangle.
    localparam int RAMP_N1 = 96;
    localparam int RAMP_N2 = 32;
    // The model's own triangle at tt gives about 53 and 45.
    localparam int SELF_MIN = 40;
    localparam int SELF_MAX = 64;

    initial begin : ramp_pattern
        real level, next;
        int  k;
        level = 0.5;
        ramp = line(0.0, level, 0.0);
        k = 0;
        forever begin
            @(posedge clk);
            #10;
            next = (k % 8) < 3 ? 0.8 : (k % 8) == 3 ? 0.2 : 0.5;
            if (next != level) begin
                level = next;
                ramp = line($realtime, level, 0.0);
            end
            k++;
        end
    end

    task automatic m_pulse_start(input bit mode, input int at_fall);
        to_fall(at_fall - 1);
        @(posedge clk);
        #1;
        m_start = 1'b1;
        m_mode = mode;
        @(posedge clk);
        #1;
        m_start = 1'b0;
        m_mode = ~mode;
    endtask

    task automatic m_outputs_reset(input string name);
        check(name, m_sel === 1'b0 && m_drv_en === 1'b0 && m_fast === 1'b1 && m_busy === 1'b1
              && m_done === 1'b0 && m_go === 1'b0 && m_err === 1'b0 && m_n1 === 9'd0 && m_n2 === 9'd0,
              $sformatf("sel %b drv_en %b fast %b busy %b done %b go %b err %b, %s", m_sel, m_drv_en,
                        m_fast, m_busy, m_done, m_go, m_err, counts(m_n1, m_n2)));
    endtask

    // reset from now for two cycles, released 5 ns after a rising edge; returns the falling edge
    // before SETTLE's first
    task automatic m_reset(output int base);
        m_rst_n = 1'b0;
        #1;
        m_outputs_reset("reset values at once");
        repeat (2) @(posedge clk);
        #5;
        m_outputs_reset("reset values held over clock edges");
        m_rst_n = 1'b1;
        base = falls;
    endtask

    // A run from the falling edge e0 that registers start: switch closed throughout, done exactly
    // RUN_EDGES falling edges later, source as sel says, counts checked by the caller.
    task automatic m_run(input string name, input int e0, input bit mode);
        to_fall(e0);
        check({name, ": run begins at the start's edge"}, m_busy === 1'b1 && m_drv_en === 1'b1
              && m_fast === 1'b0 && m_done === 1'b0, $sformatf("busy %b drv_en %b fast %b done %b",
              m_busy, m_drv_en, m_fast, m_done));
        check({name, ": source"}, m_sel === mode, $sformatf("sel %b for mode %b", m_sel, mode));
        to_fall(e0 + RUN_EDGES - 1);
        check({name, ": busy to the last sample"}, m_busy === 1'b1 && m_drv_en === 1'b1 && m_done === 1'b0
              && m_sel === mode, $sformatf("busy %b drv_en %b done %b sel %b", m_busy, m_drv_en, m_done, m_sel));
        to_fall(e0 + RUN_EDGES);
        check({name, ": done after WAIT + NSAMP cycles, switch open"}, m_done === 1'b1 && m_busy === 1'b0
              && m_drv_en === 1'b0, $sformatf("done %b busy %b drv_en %b", m_done, m_busy, m_drv_en));
    endtask

    task automatic m_ramp_counts(input string name);
        check({name, ": ramp counts"}, m_n1 === 9'(RAMP_N1) && m_n2 === 9'(RAMP_N2), counts(m_n1, m_n2));
    endtask

    task automatic m_self_counts(input string name);
        check({name, ": own triangle's counts"}, m_n1 >= 9'(SELF_MIN) && m_n1 <= 9'(SELF_MAX)
              && m_n2 >= 9'(SELF_MIN) && m_n2 <= 9'(SELF_MAX), counts(m_n1, m_n2));
    endtask

    task automatic m_go_is(input string name, input bit expected);
        #1;
        check(name, m_go === expected, $sformatf("go %b with %s, limits %0d..%0d and %0d..%0d", m_go,
              counts(m_n1, m_n2), m_n1_min, m_n1_max, m_n2_min, m_n2_max));
    endtask

    // at a tclk edge at least 5 ns from every falling clock edge
    task automatic m_tclk_clear_edge();
        real phase;
        forever begin
            @(m_tclk);
            phase = $realtime - 50.0 * $floor($realtime / 50.0);
            if (phase > 5.0 && phase < 45.0)
                return;
        end
    endtask

    bit m_err_allowed = 1'b0;
    bit model_finished = 1'b0;

    initial begin : model_cases
        int base, e0, stop_edge;

        // power-up: reset values before and over clock edges, then SETTLE
        #5;
        m_rst_n = 1'b0;
        #15;
        m_outputs_reset("power-up reset values");
        #130;
        m_reset(base);

        // a one-cycle start in mode 1 during SETTLE: latched, run from SETTLE's end with the ramp
        m_pulse_start(1'b1, base + 4);
        to_fall(base + SETTLE - 1);
        check("SETTLE: fast and busy held, switch open", m_fast === 1'b1 && m_busy === 1'b1
              && m_drv_en === 1'b0, $sformatf("fast %b busy %b drv_en %b", m_fast, m_busy, m_drv_en));
        m_run("start in SETTLE, mode 1", base + SETTLE, 1'b1);
        m_ramp_counts("start in SETTLE, mode 1");
        m_go_is("Go, wide limits", 1'b1);

        // each limit at its edge: equal, one inside, one outside
        m_n1_min = 9'(RAMP_N1);     m_go_is("Go, n1_min = N1", 1'b1);
        m_n1_min = 9'(RAMP_N1 - 1); m_go_is("Go, n1_min = N1 - 1", 1'b1);
        m_n1_min = 9'(RAMP_N1 + 1); m_go_is("NoGo, n1_min = N1 + 1", 1'b0);
        m_n1_min = 9'd1;
        m_n1_max = 9'(RAMP_N1);     m_go_is("Go, n1_max = N1", 1'b1);
        m_n1_max = 9'(RAMP_N1 + 1); m_go_is("Go, n1_max = N1 + 1", 1'b1);
        m_n1_max = 9'(RAMP_N1 - 1); m_go_is("NoGo, n1_max = N1 - 1", 1'b0);
        m_n1_max = 9'd511;
        m_n2_min = 9'(RAMP_N2);     m_go_is("Go, n2_min = N2", 1'b1);
        m_n2_min = 9'(RAMP_N2 - 1); m_go_is("Go, n2_min = N2 - 1", 1'b1);
        m_n2_min = 9'(RAMP_N2 + 1); m_go_is("NoGo, n2_min = N2 + 1", 1'b0);
        m_n2_min = 9'd1;
        m_n2_max = 9'(RAMP_N2);     m_go_is("Go, n2_max = N2", 1'b1);
        m_n2_max = 9'(RAMP_N2 + 1); m_go_is("Go, n2_max = N2 + 1", 1'b1);
        m_n2_max = 9'(RAMP_N2 - 1); m_go_is("NoGo, n2_max = N2 - 1", 1'b0);
        m_n2_max = 9'd511;

        // a start from done, mode 0, and starts in mode 1 while busy (in WAIT and in COUNT),
        // which are ignored; the limits take the old counts but not the new ones, so an old Go
        // shown during the run or at its end is seen
        m_n1_min = 9'd80;
        e0 = falls + 3;
        m_pulse_start(1'b0, e0);
        #1;
        check("start from done: done and go drop at once", m_done === 1'b0 && m_go === 1'b0
              && m_busy === 1'b1, $sformatf("done %b go %b busy %b", m_done, m_go, m_busy));
        fork
            m_run("start while busy", e0, 1'b0);
            begin
                m_pulse_start(1'b1, e0 + 10);
                m_pulse_start(1'b1, e0 + WAIT + 100);
            end
        join
        m_self_counts("start while busy");
        m_go_is("NoGo, old counts in the limits, new ones not", 1'b0);
        m_n1_min = 9'd1;
        m_go_is("Go, new counts in the limits", 1'b1);
        to_fall(e0 + RUN_EDGES + 3);
        check("start while busy: not kept for later", m_done === 1'b1 && m_busy === 1'b0,
              $sformatf("done %b busy %b", m_done, m_busy));

        // reset 100 samples into a count: reset values at once, and no run after SETTLE
        e0 = falls + 3;
        m_pulse_start(1'b1, e0);
        to_fall(e0 + WAIT + 100);
        #10;
        m_reset(base);
        to_fall(base + SETTLE);
        check("reset during a count: idle after SETTLE", m_fast === 1'b0 && m_busy === 1'b0
              && m_drv_en === 1'b0 && m_done === 1'b0 && m_go === 1'b0 && m_n1 === 9'd0 && m_n2 === 9'd0,
              $sformatf("fast %b busy %b drv_en %b done %b go %b, %s", m_fast, m_busy, m_drv_en, m_done,
              m_go, counts(m_n1, m_n2)));
        to_fall(base + SETTLE + 20);
        check("reset during a count: still idle", m_busy === 1'b0 && m_drv_en === 1'b0 && m_done === 1'b0,
              $sformatf("busy %b drv_en %b done %b", m_busy, m_drv_en, m_done));

        // a one-cycle start in SETTLE's last cycle, mode 1
        m_reset(base);
        to_fall(base + SETTLE - 1);
        check("last cycle, mode 1: start within SETTLE", m_fast === 1'b1, $sformatf("fast %b", m_fast));
        m_pulse_start(1'b1, base + SETTLE);
        m_run("start in SETTLE's last cycle, mode 1", base + SETTLE, 1'b1);
        m_ramp_counts("start in SETTLE's last cycle, mode 1");

        // the same in mode 0
        m_reset(base);
        m_pulse_start(1'b0, base + SETTLE);
        m_run("start in SETTLE's last cycle, mode 0", base + SETTLE, 1'b0);
        m_self_counts("start in SETTLE's last cycle, mode 0");

        // a start in SETTLE's first cycle, mode 0
        m_reset(base);
        m_pulse_start(1'b0, base + 1);
        m_run("start in SETTLE's first cycle, mode 0", base + SETTLE, 1'b0);
        m_self_counts("start in SETTLE's first cycle, mode 0");
        m_go_is("Go after the self-test", 1'b1);

        // tclk without an edge for six half periods (28 cycles): no err
        m_tclk_clear_edge();
        m_tclk_skip = 5;
        #(7 * TCLK_HALF);
        repeat (ERR_EDGES) @(negedge clk);
        #1;
        check("tclk held 28 cycles: no err", m_err === 1'b0 && m_go === 1'b1,
              $sformatf("err %b go %b", m_err, m_go));

        // tclk stopped: err exactly ERR_EDGES falling edges after its last edge, which blocks
        // the Go shown, and holds with tclk running again
        m_tclk_clear_edge();
        m_tclk_run = 1'b0;
        stop_edge = falls;
        m_err_allowed = 1'b1;
        to_fall(stop_edge + ERR_EDGES - 1);
        check("tclk stopped: no err a cycle early", m_err === 1'b0, $sformatf("err %b", m_err));
        to_fall(stop_edge + ERR_EDGES);
        check("tclk stopped: err after 32 cycles without an edge", m_err === 1'b1 && m_go === 1'b0,
              $sformatf("err %b go %b", m_err, m_go));
        #(3 * TCLK_HALF);
        m_tclk_run = 1'b1;
        e0 = falls + 100;
        m_pulse_start(1'b1, e0);
        m_run("err held", e0, 1'b1);
        m_ramp_counts("err held");
        check("err held to reset, blocking go", m_err === 1'b1 && m_go === 1'b0,
              $sformatf("err %b go %b", m_err, m_go));

        // reset clears err, and with tclk running it stays clear
        m_reset(base);
        m_err_allowed = 1'b0;
        to_fall(base + SETTLE + 10);
        check("err cleared by reset", m_err === 1'b0, $sformatf("err %b", m_err));
        model_finished = 1'b1;
    end

    // ======== the sequencer alone, hi and lo from the bench

    // The model's comparators always decide about 2 ns after the clock, so the cases at the ends
    // of the decision window, and the counts of single samples, drive a second sequencer directly.

    logic       d_rst_n = 1'b1, d_start = 1'b0, d_mode = 1'b0, d_tclk = 1'b0, d_hi = 1'b0, d_lo = 1'b0;
    logic [8:0] d_n1_min = 9'd1, d_n1_max = 9'd511, d_n2_min = 9'd1, d_n2_max = 9'd511;
    logic       d_sel, d_drv_en, d_fast, d_busy, d_done, d_go, d_err;
    logic [8:0] d_n1, d_n2;

    fujim_seq u_seq (
        .clk(clk), .rst_n(d_rst_n), .start(d_start), .mode(d_mode), .tclk(d_tclk), .hi(d_hi), .lo(d_lo),
        .n1_min(d_n1_min), .n1_max(d_n1_max), .n2_min(d_n2_min), .n2_max(d_n2_max),
        .sel(d_sel), .drv_en(d_drv_en), .fast(d_fast), .busy(d_busy), .done(d_done), .go(d_go),
        .err(d_err), .n1(d_n1), .n2(d_n2)
    );

    initial begin
        #13.5;
        forever #(TCLK_HALF) d_tclk = ~d_tclk;
    end

    // The comparators: the decision for falling edge e0 + k is taken at the rising edge before
    // it and reaches hi and lo d_delay later.  Patterns by k: hi through the wait, on the first
    // sample, on 40 in the middle and after done; lo on 23 in the middle, on the last sample and
    // after done.
    typedef enum int {P_WINDOW, P_HI_NEVER, P_LO_NEVER, P_HI_ALWAYS} pattern_t;
    pattern_t d_pattern = P_WINDOW;
    real      d_delay = 0.5;
    int       d_e0 = 1 << 30;

    function automatic bit hi_at(input int k, input pattern_t p);
        case (p)
            P_HI_NEVER:  return 1'b0;
            P_HI_ALWAYS: return 1'b1;
            default:     return (k >= 1 && k <= WAIT + 1) || (k >= 100 && k < 140)
                                || (k > RUN_EDGES && k <= RUN_EDGES + 10);
        endcase
    endfunction

    function automatic bit lo_at(input int k, input pattern_t p);
        case (p)
            P_LO_NEVER:  return 1'b0;
            P_HI_ALWAYS: return k == RUN_EDGES;
            default:     return (k >= 200 && k < 223) || (k >= RUN_EDGES && k <= RUN_EDGES + 10);
        endcase
    endfunction

    always @(posedge clk) begin : comparators
        int k;
        k = falls + 1 - d_e0;
        d_hi <= #(d_delay) hi_at(k, d_pattern);
        d_lo <= #(d_delay) lo_at(k, d_pattern);
    end

    task automatic d_pulse_start(input int at_fall);
        to_fall(at_fall - 1);
        @(posedge clk);
        #1;
        d_start = 1'b1;
        @(posedge clk);
        #1;
        d_start = 1'b0;
    endtask

    task automatic d_run(input string name, input pattern_t p, input real delay, input int n1,
                         input int n2);
        int e0;
        d_pattern = p;
        d_delay = delay;
        e0 = falls + 4;
        d_e0 = e0;
        d_pulse_start(e0);
        to_fall(e0 + RUN_EDGES - 1);
        check({name, ": busy to the last sample"}, d_busy === 1'b1 && d_done === 1'b0,
              $sformatf("busy %b done %b", d_busy, d_done));
        to_fall(e0 + RUN_EDGES);
        check({name, ": done after WAIT + NSAMP cycles"}, d_done === 1'b1 && d_busy === 1'b0,
              $sformatf("done %b busy %b", d_done, d_busy));
        check({name, ": counts"}, d_n1 === 9'(n1) && d_n2 === 9'(n2),
              $sformatf("%s, expected %0d and %0d", counts(d_n1, d_n2), n1, n2));
        to_fall(e0 + RUN_EDGES + 12);
    endtask

    bit direct_finished = 1'b0;

    initial begin : direct_cases
        int base;
        #5;
        d_rst_n = 1'b0;
        #155;
        d_rst_n = 1'b1;
        base = falls;
        to_fall(base + SETTLE + 5);
        check("no run without a start", d_busy === 1'b0 && d_drv_en === 1'b0 && d_done === 1'b0
              && d_fast === 1'b0, $sformatf("busy %b drv_en %b done %b fast %b", d_busy, d_drv_en,
              d_done, d_fast));

        // decisions early and late in the window count in their own sample; one after the
        // falling edge counts in the next
        d_run("decisions 0.5 ns after the clock", P_WINDOW, 0.5, 41, 24);
        d_run("decisions 24.9 ns after the clock", P_WINDOW, 24.9, 41, 24);
        d_run("decisions 25.1 ns after the clock", P_WINDOW, 25.1, 42, 23);

        // an edge never crossed blocks go where the limits allow a zero count
        d_n1_min = 9'd0;
        d_n2_min = 9'd0;
        d_run("hi never", P_HI_NEVER, 2.0, 0, 24);
        #1;
        check("NoGo with N1 = 0", d_go === 1'b0, $sformatf("go %b", d_go));
        d_run("lo never", P_LO_NEVER, 2.0, 41, 0);
        #1;
        check("NoGo with N2 = 0", d_go === 1'b0, $sformatf("go %b", d_go));
        d_run("both edges crossed", P_WINDOW, 2.0, 41, 24);
        #1;
        check("Go with both edges crossed", d_go === 1'b1, $sformatf("go %b", d_go));

        // every sample above: N1 = 256 needs all nine bits
        d_n1_min = 9'd1;
        d_n2_min = 9'd1;
        d_run("hi always", P_HI_ALWAYS, 2.0, 256, 1);
        #1;
        check("Go with N1 = 256", d_go === 1'b1, $sformatf("go %b", d_go));
        d_n1_max = 9'd255;
        #1;
        check("NoGo with N1 = 256 over n1_max = 255", d_go === 1'b0, $sformatf("go %b", d_go));
        direct_finished = 1'b1;
    end

    // ======== watches over both sequencers, at every clock edge

    int  watch_busy = 0, watch_go = 0, watch_fast = 0, watch_err = 0;
    real watch_busy_at = 0.0, watch_go_at = 0.0, watch_fast_at = 0.0, watch_err_at = 0.0;

    function automatic bit go_expected(input logic done, input logic err, input logic [8:0] n1,
                                       input logic [8:0] n2, input logic [8:0] n1_min,
                                       input logic [8:0] n1_max, input logic [8:0] n2_min,
                                       input logic [8:0] n2_max);
        return done === 1'b1 && err === 1'b0 && n1 != 0 && n2 != 0 && n1 >= n1_min && n1 <= n1_max
               && n2 >= n2_min && n2 <= n2_max;
    endfunction

    always @(clk) begin
        #0.3;
        if (m_rst_n === 1'b1 && ((m_busy === 1'b1 && (m_go !== 1'b0 || m_done !== 1'b0))
                                 || (d_busy === 1'b1 && (d_go !== 1'b0 || d_done !== 1'b0)))) begin
            if (watch_busy == 0) watch_busy_at = $realtime;
            watch_busy++;
        end
        if (m_go !== go_expected(m_done, m_err, m_n1, m_n2, m_n1_min, m_n1_max, m_n2_min, m_n2_max)
            || d_go !== go_expected(d_done, d_err, d_n1, d_n2, d_n1_min, d_n1_max, d_n2_min, d_n2_max)) begin
            if (watch_go == 0) watch_go_at = $realtime;
            watch_go++;
        end
        if ((m_fast === 1'b1 && m_drv_en !== 1'b0) || (d_fast === 1'b1 && d_drv_en !== 1'b0)) begin
            if (watch_fast == 0) watch_fast_at = $realtime;
            watch_fast++;
        end
        if ((m_err !== 1'b0 && !m_err_allowed) || d_err !== 1'b0) begin
            if (watch_err == 0) watch_err_at = $realtime;
            watch_err++;
        end
    end

    task automatic watch_report(input string name, input int count, input real first);
        check(name, count == 0, $sformatf("%0d clock edges, the first at %0.1f ns", count, first));
    endtask

    initial begin
        fork
            wait (model_finished && direct_finished);
            #(DURATION);
        join_any
        if (!(model_finished && direct_finished)) begin
            $display("logic_tb: cases unfinished at %0.1f ns", $realtime);
            $finish;
        end
        watch_report("go and done low while busy", watch_busy, watch_busy_at);
        watch_report("go from done, err, the counts and the limits", watch_go, watch_go_at);
        watch_report("bus switch open while fast", watch_fast, watch_fast_at);
        watch_report("err only with tclk stopped", watch_err, watch_err_at);
        $display("logic_tb: %0d checks, %0d failed", checks, failures);
        $finish;
    end
endmodule
