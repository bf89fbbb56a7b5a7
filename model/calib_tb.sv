// ------------------------------------------------------------------------
// calib_tb.sv   Self-checking bench of calib_fsm around the chain model
// ------------------------------------------------------------------------

`timescale 1ps/1fs

// ------------------------------------------------------------------------
// One case: calib_fsm, its chain and its stimulus
// ------------------------------------------------------------------------

module calib_case #(
    parameter string NAME          = "case",
    parameter int    INDEX         = -1,
    parameter real   OFFSET_I_MV   = 0.0,
    parameter real   OFFSET_Q_MV   = 0.0,
    parameter real   RETUNE_I_MV   = 0.0,
    parameter real   RETUNE_Q_MV   = 0.0,
    parameter real   CMP_OFFSET_MV = 0.0,
    parameter int    EVENT         = 0,
    parameter bit    LO_RUNNING    = 1'b0
) (
    input  logic clk,
    output logic finished,
    output int   runs,
    output int   failures
);

    // Events after the first search
    localparam int NONE             = 0;
    localparam int START_AFTER_DONE = 1;
    localparam int START_IN_SEARCH  = 2;
    localparam int RESET_IN_SEARCH  = 3;

    // Chain and trim
    localparam real STEP_MV     = 4.0;
    localparam real POLE_HZ     = 49.0e6;
    localparam real LO_HALF_PS  = 229.25;
    localparam real MODEL_STEP  = LO_RUNNING ? 7.0 : 100.0;
    localparam int  CYCLE_LIMIT = 8;
    localparam int  WATCH_LIMIT = 12;

    logic       rst_n, start, retuned;
    logic       lo_ip, lo_in, lo_qp, lo_qn;
    logic [4:0] code_i, code_q;
    logic       search, done;
    logic       cmp_i, cmp_q, cmp_i_first, cmp_q_first, cmp_i_retune, cmp_q_retune;
    real        bb_i, bb_q, bb_i_first, bb_q_first, bb_i_retune, bb_q_retune;
    string      label;

    // ------------------------------------------------------------------------
    // Logic and chain
    // ------------------------------------------------------------------------

    calib_fsm dut (
        .clk    (clk),
        .rst_n  (rst_n),
        .start  (start),
        .cmp_i  (cmp_i),
        .cmp_q  (cmp_q),
        .code_i (code_i),
        .code_q (code_q),
        .search (search),
        .done   (done)
    );

    fatrix_model #(
        .MIX_POLE_HZ  (POLE_HZ),
        .OFFSET_I_V   (OFFSET_I_MV * 1.0e-3),
        .OFFSET_Q_V   (OFFSET_Q_MV * 1.0e-3),
        .DAC_STEP_V   (STEP_MV * 1.0e-3),
        .CMP_OFFSET_V (CMP_OFFSET_MV * 1.0e-3),
        .STEP_PS      (MODEL_STEP)
    ) first_chain (
        .rf_in  (0.0),
        .lo_ip  (lo_ip),
        .lo_in  (lo_in),
        .lo_qp  (lo_qp),
        .lo_qn  (lo_qn),
        .clk    (clk),
        .code_i (code_i),
        .code_q (code_q),
        .search (search),
        .bb_i   (bb_i_first),
        .bb_q   (bb_q_first),
        .cmp_i  (cmp_i_first),
        .cmp_q  (cmp_q_first)
    );

    // A retune is modelled by handing the comparator inputs to a second
    // chain with other offsets, because model parameters are fixed.
    if (EVENT != NONE) begin : retune
        fatrix_model #(
            .MIX_POLE_HZ  (POLE_HZ),
            .OFFSET_I_V   (RETUNE_I_MV * 1.0e-3),
            .OFFSET_Q_V   (RETUNE_Q_MV * 1.0e-3),
            .DAC_STEP_V   (STEP_MV * 1.0e-3),
            .CMP_OFFSET_V (CMP_OFFSET_MV * 1.0e-3),
            .STEP_PS      (MODEL_STEP)
        ) chain (
            .rf_in  (0.0),
            .lo_ip  (lo_ip),
            .lo_in  (lo_in),
            .lo_qp  (lo_qp),
            .lo_qn  (lo_qn),
            .clk    (clk),
            .code_i (code_i),
            .code_q (code_q),
            .search (search),
            .bb_i   (bb_i_retune),
            .bb_q   (bb_q_retune),
            .cmp_i  (cmp_i_retune),
            .cmp_q  (cmp_q_retune)
        );
    end else begin : single
        assign cmp_i_retune = cmp_i_first;
        assign cmp_q_retune = cmp_q_first;
        always @* bb_i_retune = bb_i_first;
        always @* bb_q_retune = bb_q_first;
    end

    assign cmp_i = retuned ? cmp_i_retune : cmp_i_first;
    assign cmp_q = retuned ? cmp_q_retune : cmp_q_first;
    always @* bb_i = retuned ? bb_i_retune : bb_i_first;
    always @* bb_q = retuned ? bb_q_retune : bb_q_first;

    // ------------------------------------------------------------------------
    // Quadrature LO
    // ------------------------------------------------------------------------

    initial begin
        lo_ip = 1'b1;
        lo_in = 1'b0;
        lo_qp = 1'b1;
        lo_qn = 1'b0;
    end

    if (LO_RUNNING) begin : lo
        always #(LO_HALF_PS) begin
            lo_ip = ~lo_ip;
            lo_in = ~lo_in;
        end

        initial begin
            #(LO_HALF_PS / 2.0);
            forever #(LO_HALF_PS) begin
                lo_qp = ~lo_qp;
                lo_qn = ~lo_qn;
            end
        end
    end

    // ------------------------------------------------------------------------
    // Checks
    // ------------------------------------------------------------------------

    function automatic bit known();
        return (^{code_i, code_q, search, done}) !== 1'bx;
    endfunction

    function automatic real magnitude(input real value);
        return (value < 0.0) ? -value : value;
    endfunction

    // Beyond the span the end code is the right answer. Inside it the
    // residual may reach half a step plus the comparator offset.
    function automatic string judge_channel(input string channel, input real offset_mv,
                                            input logic [4:0] code, input real residual_mv);
        string reason;

        reason = "";
        if (offset_mv > 16.5 * STEP_MV) begin
            if (code !== 5'd0)
                reason = {" code_", channel, "_not_00000"};
        end else if (offset_mv < -15.5 * STEP_MV) begin
            if (code !== 5'd31)
                reason = {" code_", channel, "_not_11111"};
        end else if (!(magnitude(residual_mv) <= STEP_MV / 2.0 + magnitude(CMP_OFFSET_MV))) begin
            // Negated so that a NaN fails as well
            reason = {" residual_", channel};
        end
        return reason;
    endfunction

    // Counted from the first rising edge after rst_n rises or start is
    // raised. That edge must set both codes to mid-scale with search high
    // and done low.
    task automatic judge_search(input real offset_i_mv, input real offset_q_mv);
        int    cycles;
        string reasons, ending;
        real   residual_i_mv, residual_q_mv;

        reasons = "";
        cycles  = 0;
        do begin
            @(posedge clk);
            #1ns;
            cycles++;
            if (cycles == 1 && !(code_i === 5'b10000 && code_q === 5'b10000
                                 && search === 1'b1 && done === 1'b0))
                reasons = {reasons, " no_restart"};
        end while (done !== 1'b1 && cycles < WATCH_LIMIT);

        ending = "done";
        if (done !== 1'b1) begin
            ending  = "no done";
            reasons = {reasons, " no_done"};
        end else if (cycles > CYCLE_LIMIT) begin
            reasons = {reasons, " late_done"};
        end

        #200ns;
        residual_i_mv = bb_i * 1.0e3;
        residual_q_mv = bb_q * 1.0e3;
        if (!known() || search !== 1'b0 || done !== 1'b1)
            reasons = {reasons, " outputs"};
        reasons = {reasons, judge_channel("i", offset_i_mv, code_i, residual_i_mv)};
        reasons = {reasons, judge_channel("q", offset_q_mv, code_q, residual_q_mv)};

        runs++;
        if (reasons != "")
            failures++;
        $display("run  %-20s %s  offsets %+7.2f %+7.2f mV  cmp %+5.2f mV  codes %b %b  residual %+6.2f %+6.2f mV  %s in %0d cycles%s",
                 label, reasons == "" ? "pass" : "fail", offset_i_mv, offset_q_mv, CMP_OFFSET_MV,
                 code_i, code_q, residual_i_mv, residual_q_mv, ending, cycles, reasons);
    endtask

    // ------------------------------------------------------------------------
    // Stimulus
    // ------------------------------------------------------------------------

    // rst_n and start move 20 ns after a rising edge, clear of both edges
    task automatic pulse_start();
        start = 1'b1;
        fork
            begin
                @(posedge clk);
                #20ns;
                start = 1'b0;
            end
        join_none
    endtask

    task automatic note(input string reason);
        failures++;
        $display("check  %-20s fail  %s", label, reason);
    endtask

    initial begin
        label    = NAME;
        finished = 1'b0;
        runs     = 0;
        failures = 0;
        retuned  = 1'b0;
        start    = 1'b0;
        rst_n    = 1'b0;

        if (INDEX >= 0)
            label = $sformatf("%s_%02d", NAME, INDEX);

        #120ns;
        rst_n = 1'b1;

        case (EVENT)
            NONE: judge_search(OFFSET_I_MV, OFFSET_Q_MV);

            START_AFTER_DONE: begin
                judge_search(OFFSET_I_MV, OFFSET_Q_MV);
                @(posedge clk);
                #20ns;
                retuned = 1'b1;
                pulse_start();
                label = {label, "_again"};
                judge_search(RETUNE_I_MV, RETUNE_Q_MV);
            end

            START_IN_SEARCH: begin
                repeat (3) @(posedge clk);
                #20ns;
                if (search !== 1'b1 || done !== 1'b0)
                    note("search not running before the start pulse");
                retuned = 1'b1;
                pulse_start();
                judge_search(RETUNE_I_MV, RETUNE_Q_MV);
            end

            RESET_IN_SEARCH: begin
                repeat (4) @(posedge clk);
                #20ns;
                if (search !== 1'b1 || done !== 1'b0)
                    note("search not running before the reset");
                rst_n   = 1'b0;
                retuned = 1'b1;
                #10ns;
                if (!(code_i === 5'b10000 && code_q === 5'b10000 && search === 1'b0 && done === 1'b0))
                    note("outputs not at their reset values during reset");
                @(posedge clk);
                #20ns;
                rst_n = 1'b1;
                judge_search(RETUNE_I_MV, RETUNE_Q_MV);
            end

            default: note("unknown event");
        endcase

        finished = 1'b1;
    end

endmodule

// ------------------------------------------------------------------------
// Bench
// ------------------------------------------------------------------------

module calib_tb;

    localparam int SWEEP_CASES = 39;
    localparam int FIXED_CASES = 19;
    localparam int CASES       = SWEEP_CASES + FIXED_CASES;
    localparam int WATCH_LIMIT = 200;

    // start_after_done judges two searches, every other case one
    localparam int RUNS = CASES + 1;

    // Cases by event
    localparam int NONE             = 0;
    localparam int START_AFTER_DONE = 1;
    localparam int START_IN_SEARCH  = 2;
    localparam int RESET_IN_SEARCH  = 3;

    logic clk = 1'b0;
    logic finished [CASES];
    int   runs     [CASES];
    int   failures [CASES];

    always #50ns clk = ~clk;

    // ------------------------------------------------------------------------
    // Span sweep
    // ------------------------------------------------------------------------
    // Offsets from -61.95 to +63.45 mV in 3.3 mV steps on I and from
    // +63.05 to -54.75 mV in 3.1 mV steps on Q land at many places between
    // codes. None of them lies exactly on a decision threshold, where
    // rounding alone would pick the side.

    for (genvar k = 0; k < SWEEP_CASES; k++) begin : sweep
        calib_case #(
            .NAME        ("sweep"),
            .INDEX       (k),
            .OFFSET_I_MV (-61.95 + 3.3 * k),
            .OFFSET_Q_MV (63.05 - 3.1 * k)
        ) run (
            .clk      (clk),
            .finished (finished[k]),
            .runs     (runs[k]),
            .failures (failures[k])
        );
    end

    // ------------------------------------------------------------------------
    // Fixed cases
    // ------------------------------------------------------------------------

    `define CASE(slot, name, off_i, off_q, ret_i, ret_q, cmp, event, lo)   \
        calib_case #(                                                        \
            .NAME          (name),                                           \
            .OFFSET_I_MV   (off_i),                                          \
            .OFFSET_Q_MV   (off_q),                                          \
            .RETUNE_I_MV   (ret_i),                                          \
            .RETUNE_Q_MV   (ret_q),                                          \
            .CMP_OFFSET_MV (cmp),                                            \
            .EVENT         (event),                                          \
            .LO_RUNNING    (lo)                                              \
        ) case_``slot (                                                      \
            .clk      (clk),                                                 \
            .finished (finished[SWEEP_CASES + slot]),                        \
            .runs     (runs[SWEEP_CASES + slot]),                            \
            .failures (failures[SWEEP_CASES + slot])                         \
        );

    //     slot  name               off_i   off_q  ret_i  ret_q    cmp  event             lo
    `CASE( 0, "zero",               0.0,    0.0,   0.0,   0.0,   0.0, NONE,             1'b0)
    `CASE( 1, "between_codes",      9.0,  -22.8,   0.0,   0.0,   0.0, NONE,             1'b0)
    `CASE( 2, "i_only",            29.0,    0.0,   0.0,   0.0,   0.0, NONE,             1'b0)
    `CASE( 3, "q_only",             0.0,  -29.0,   0.0,   0.0,   0.0, NONE,             1'b0)
    `CASE( 4, "span_top",          65.6,   65.6,   0.0,   0.0,   0.0, NONE,             1'b0)
    `CASE( 5, "span_bottom",      -61.6,  -61.6,   0.0,   0.0,   0.0, NONE,             1'b0)
    `CASE( 6, "span_top_bottom",   65.6,  -61.6,   0.0,   0.0,   0.0, NONE,             1'b0)
    `CASE( 7, "span_bottom_top",  -61.6,   65.6,   0.0,   0.0,   0.0, NONE,             1'b0)
    `CASE( 8, "beyond_top",        80.0,    3.1,   0.0,   0.0,   0.0, NONE,             1'b0)
    `CASE( 9, "beyond_bottom",     -2.2,  -80.0,   0.0,   0.0,   0.0, NONE,             1'b0)
    `CASE(10, "beyond_both",     -120.0,  120.0,   0.0,   0.0,   0.0, NONE,             1'b0)
    `CASE(11, "cmp_positive",       5.3,  -17.9,   0.0,   0.0,   1.5, NONE,             1'b0)
    `CASE(12, "cmp_negative",      -5.3,   17.9,   0.0,   0.0,  -1.5, NONE,             1'b0)
    `CASE(13, "cmp_large_pos",     -0.9,   41.3,   0.0,   0.0,   3.0, NONE,             1'b0)
    `CASE(14, "cmp_large_neg",     -0.9,   41.3,   0.0,   0.0,  -3.0, NONE,             1'b0)
    `CASE(15, "lo_running",         2.6,   -6.7,   0.0,   0.0,   0.0, NONE,             1'b1)
    `CASE(16, "start_after_done",   9.0,   -9.0, -41.0,  27.4,   0.0, START_AFTER_DONE, 1'b0)
    `CASE(17, "start_in_search",   50.6,  -49.4,  -7.3,   3.1,   0.0, START_IN_SEARCH,  1'b0)
    `CASE(18, "reset_in_search",  -33.0,   21.0,  14.6, -57.3,   0.0, RESET_IN_SEARCH,  1'b0)

    `undef CASE

    // ------------------------------------------------------------------------
    // Summary
    // ------------------------------------------------------------------------
    // A case that never finishes leaves the log without its summary, so
    // the run cannot be read as a pass.

    initial begin
        int total_runs, total_failures, periods;
        bit all_finished;

        periods = 0;
        do begin
            @(posedge clk);
            periods++;
            all_finished = 1'b1;
            foreach (finished[k])
                if (finished[k] !== 1'b1)
                    all_finished = 1'b0;
        end while (!all_finished && periods < WATCH_LIMIT);

        if (!all_finished) begin
            $display("time-out: not every case finished");
            $finish(0);
        end

        total_runs     = 0;
        total_failures = 0;
        foreach (runs[k]) begin
            total_runs     += runs[k];
            total_failures += failures[k];
        end
        $display("runs = %0d of %0d", total_runs, RUNS);
        $display("failures = %0d", total_failures);
        $finish(0);
    end

endmodule
