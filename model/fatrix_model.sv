// ------------------------------------------------------------------------
// fatrix_model.sv   Real-number model of the Fatrix receive chain
// ------------------------------------------------------------------------

`timescale 1ps/1fs

module fatrix_model #(
    // LNA: matched-input voltage (half the source EMF) to tank, at 2.185 GHz
    parameter real LNA_GAIN      = 4.5,      // V/V
    parameter real LNA_A3        = -2.0,     // 1/V^2, y = G (x + A3 x^3), negative = compressive
    parameter real LNA_POLE_HZ   = 20e9,     // first-order output pole
    parameter real LNA_MUTE_DB   = 40.0,     // LNA gain drop while search is high
    // Mixer: tank voltage to differential baseband (low-frequency conversion gain)
    parameter real MIX_GAIN      = 2.5,      // V/V
    parameter real MIX_A3        = -1.0,     // 1/V^2, referred to the tank voltage
    parameter real MIX_POLE_HZ   = 15e6,     // output pole (load R || channel filter with IF caps)
    // Offsets, trim DAC, comparator
    parameter real OFFSET_I_V    = 0.0,      // differential output offset at code 10000, search low
    parameter real OFFSET_Q_V    = 0.0,
    parameter real DAC_STEP_V    = 4.0e-3,   // a higher code raises bb_p - bb_n by one step
    parameter real CMP_OFFSET_V  = 0.0,      // comparator input offset
    parameter real STEP_PS       = 7.0       // model time step (near T_LO/64)
) (
    input  real        rf_in,                // source EMF, V (50 ohm source)
    input  logic       lo_ip, lo_in, lo_qp, lo_qn,
    input  logic       clk,
    input  logic [4:0] code_i, code_q,
    input  logic       search,               // high: lowers bb by half a step, mutes the LNA
    output real        bb_i, bb_q,           // bb_ip - bb_in, bb_qp - bb_qn
    output logic       cmp_i, cmp_q          // strobed on the falling clk edge, high when bb > 0 (after CMP_OFFSET_V)
);

    localparam real PI        = 3.14159265358979324;
    localparam real STEP_S    = STEP_PS * 1.0e-12;
    localparam real ALPHA_LNA = 1.0 - $exp(-2.0 * PI * LNA_POLE_HZ * STEP_S);
    localparam real ALPHA_MIX = 1.0 - $exp(-2.0 * PI * MIX_POLE_HZ * STEP_S);
    localparam real G_MUTE    = 10.0 ** (-LNA_MUTE_DB / 20.0);

    real x, g_mute, v_tank;
    real u, bb_pre_i, bb_pre_q;
    real dac_i, dac_q;

    // ------------------------------------------------------------------------
    // Block functions
    // ------------------------------------------------------------------------

    // Exact first-order step
    function automatic real pole(input real y, input real target, input real alpha);
        return y + alpha * (target - y);
    endfunction

    // An LO pair with both sides equal (or unknown) leaves the switches
    // balanced, so the commutator passes nothing.
    function automatic real commutation(input logic p, input logic n);
        if (p === 1'b1 && n === 1'b0)
            return 1.0;
        if (p === 1'b0 && n === 1'b1)
            return -1.0;
        return 0.0;
    endfunction

    function automatic real dac(input logic [4:0] code, input logic search_on);
        return DAC_STEP_V * ($itor(code) - 16.0) - (search_on === 1'b1 ? DAC_STEP_V / 2.0 : 0.0);
    endfunction

    // ------------------------------------------------------------------------
    // Model loop
    // ------------------------------------------------------------------------

    initial begin
        v_tank = 0.0;
        bb_i   = 0.0;
        bb_q   = 0.0;

        forever begin
            // LNA
            x      = rf_in / 2.0;
            g_mute = (search === 1'b1) ? G_MUTE : 1.0;
            v_tank = pole(v_tank, g_mute * LNA_GAIN * (x + LNA_A3 * x * x * x), ALPHA_LNA);

            // Mixer
            u        = v_tank + MIX_A3 * v_tank * v_tank * v_tank;
            bb_pre_i = MIX_GAIN * (PI / 2.0) * u * commutation(lo_ip, lo_in);
            bb_pre_q = MIX_GAIN * (PI / 2.0) * u * commutation(lo_qp, lo_qn);

            // Offset, trim DAC and output pole
            dac_i = dac(code_i, search);
            dac_q = dac(code_q, search);
            bb_i  = pole(bb_i, bb_pre_i + OFFSET_I_V + dac_i, ALPHA_MIX);
            bb_q  = pole(bb_q, bb_pre_q + OFFSET_Q_V + dac_q, ALPHA_MIX);

            #(STEP_PS);
        end
    end

    // ------------------------------------------------------------------------
    // Comparators
    // ------------------------------------------------------------------------

    always @(negedge clk) begin
        cmp_i <= (bb_i > CMP_OFFSET_V);
        cmp_q <= (bb_q > CMP_OFFSET_V);
    end

endmodule
