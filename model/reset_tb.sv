// ------------------------------------------------------------------------
// reset_tb.sv   Reset test of calib_fsm for unknown outputs
// ------------------------------------------------------------------------

`timescale 1ps/1fs

module reset_tb;

    localparam int EDGES = 8;

    logic       clk = 1'b0;
    logic       rst_n, start;
    logic       cmp_i, cmp_q;
    logic [4:0] code_i, code_q;
    logic       search, done;
    real        bb_i, bb_q;
    int         checks, unknown_outputs;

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
        .MIX_POLE_HZ  (49.0e6),
        .OFFSET_I_V   (7.3e-3),
        .OFFSET_Q_V   (-11.1e-3),
        .STEP_PS      (100.0)
    ) chain (
        .rf_in  (0.0),
        .lo_ip  (1'b1),
        .lo_in  (1'b0),
        .lo_qp  (1'b1),
        .lo_qn  (1'b0),
        .clk    (clk),
        .code_i (code_i),
        .code_q (code_q),
        .search (search),
        .bb_i   (bb_i),
        .bb_q   (bb_q),
        .cmp_i  (cmp_i),
        .cmp_q  (cmp_q)
    );

    // ------------------------------------------------------------------------
    // Checks
    // ------------------------------------------------------------------------

    // An x or z on any bit makes the reduction x
    task automatic check_output(input string moment, input string name, input logic parity,
                                input string value);
        checks++;
        if (parity === 1'bx)
            unknown_outputs++;
        $display("check  %-14s %-7s %-8s %s", moment, name,
                 (parity === 1'bx) ? "unknown" : "known", value);
    endtask

    task automatic check_all(input string moment);
        check_output(moment, "code_i", ^code_i, $sformatf("%b", code_i));
        check_output(moment, "code_q", ^code_q, $sformatf("%b", code_q));
        check_output(moment, "search", ^search, $sformatf("%b", search));
        check_output(moment, "done",   ^done,   $sformatf("%b", done));
    endtask

    // ------------------------------------------------------------------------
    // Sequence
    // ------------------------------------------------------------------------
    // The clock stands low until 50 ns, so both reset checks come before
    // its first rising edge. The comparator outputs stay unknown until
    // their first strobe, as after power-up.

    initial begin
        checks          = 0;
        unknown_outputs = 0;
        rst_n           = 1'bx;
        start           = 1'b0;

        #10ns;
        rst_n = 1'b0;
        #10ns;
        check_all("reset_asserted");

        #10ns;
        rst_n = 1'b1;
        #10ns;
        check_all("reset_released");

        fork
            forever #50ns clk = ~clk;
        join_none

        for (int edge_count = 1; edge_count <= EDGES; edge_count++) begin
            @(posedge clk);
            #1ns;
            check_all($sformatf("edge_%0d", edge_count));
        end

        $display("checks = %0d", checks);
        $display("unknown_outputs = %0d", unknown_outputs);
        $finish(0);
    end

endmodule
