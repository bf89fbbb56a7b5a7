// ------------------------------------------------------------------------
// calib_fsm.sv   Offset trim search for the I and Q channels
// ------------------------------------------------------------------------

module calib_fsm (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       start,
    input  logic       cmp_i,
    input  logic       cmp_q,
    output logic [4:0] code_i,
    output logic [4:0] code_q,
    output logic       search,
    output logic       done
);

    localparam logic [4:0] MIDSCALE = 5'b10000;

    logic       armed, armed_next;
    logic [4:0] trial, trial_next;
    logic [4:0] code_i_next, code_q_next;
    logic       search_next, done_next;

    // ------------------------------------------------------------------------
    // Next state
    // ------------------------------------------------------------------------
    // The decision uses the comparator result strobed on the falling edge
    // before this rising edge. The cycle after bit 0 keeps search high while
    // the last code settles, then done is raised.

    always_comb begin
        armed_next  = armed;
        trial_next  = trial;
        code_i_next = code_i;
        code_q_next = code_q;
        search_next = search;
        done_next   = done;

        if (armed || start) begin
            armed_next  = 1'b0;
            trial_next  = MIDSCALE;
            code_i_next = MIDSCALE;
            code_q_next = MIDSCALE;
            search_next = 1'b1;
            done_next   = 1'b0;
        end else if (search && trial != 5'b00000) begin
            code_i_next = (code_i & ~(trial & {5{cmp_i}})) | (trial >> 1);
            code_q_next = (code_q & ~(trial & {5{cmp_q}})) | (trial >> 1);
            trial_next  = trial >> 1;
        end else if (search) begin
            search_next = 1'b0;
            done_next   = 1'b1;
        end
    end

    // ------------------------------------------------------------------------
    // Registers
    // ------------------------------------------------------------------------

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            armed  <= 1'b1;
            trial  <= MIDSCALE;
            code_i <= MIDSCALE;
            code_q <= MIDSCALE;
            search <= 1'b0;
            done   <= 1'b0;
        end else begin
            armed  <= armed_next;
            trial  <= trial_next;
            code_i <= code_i_next;
            code_q <= code_q_next;
            search <= search_next;
            done   <= done_next;
        end
    end

endmodule
