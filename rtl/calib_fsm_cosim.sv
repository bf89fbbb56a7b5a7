// ------------------------------------------------------------------------
// calib_fsm_cosim.sv   Single-vector wrapper of calib_fsm for d_cosim
// ------------------------------------------------------------------------
// The ports are packed into one input and one output vector, because the
// code generator of Verilator reorders separate ports. The bit order is:
//   in  = {clk, rst_n, start, cmp_i, cmp_q}
//   out = {code_i[4:0], code_q[4:0], search, done}
// In a d_cosim instance the first node of each bracketed list is the
// highest bit.

module calib_fsm_cosim (
    input  logic [4:0]  in,
    output logic [11:0] out
);

    calib_fsm core (
        .clk    (in[4]),
        .rst_n  (in[3]),
        .start  (in[2]),
        .cmp_i  (in[1]),
        .cmp_q  (in[0]),
        .code_i (out[11:7]),
        .code_q (out[6:2]),
        .search (out[1]),
        .done   (out[0])
    );

endmodule
