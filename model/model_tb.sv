// ------------------------------------------------------------------------
// model_tb.sv   Tone runs of the receiver model
// ------------------------------------------------------------------------

`timescale 1ps/1fs

module model_tb #(
    parameter real    LNA_GAIN     = 4.5,
    parameter real    LNA_A3       = -2.0,
    parameter real    LNA_POLE_HZ  = 20e9,
    parameter real    LNA_MUTE_DB  = 40.0,
    parameter real    MIX_GAIN     = 2.5,
    parameter real    MIX_A3       = -1.0,
    parameter real    MIX_POLE_HZ  = 15e6,
    parameter real    OFFSET_I_V   = 0.0,
    parameter real    OFFSET_Q_V   = 0.0,
    parameter real    DAC_STEP_V   = 4.0e-3,
    parameter real    CMP_OFFSET_V = 0.0,
    parameter real    STEP_PS      = 7.164
);

    // --------------------------------------------------------------------
    // Time base
    // --------------------------------------------------------------------
    // The LO takes exactly 64 model steps, and every tone is a whole
    // number of 1 MHz bins of the LO (2181 bins), both scaled by the
    // step. Each run therefore repeats exactly every 2181 x 64 steps,
    // about 1 us, and the DFT windows need no taper. Inputs change half a
    // step before the model samples them, so the order of events within a
    // time step never matters.

    localparam integer PERIOD_STEPS = 64;
    localparam integer LO_BINS      = 2181;
    localparam integer CYCLE_STEPS  = LO_BINS * PERIOD_STEPS;
    localparam real    TWO_PI       = 6.283185307179586;

    real        rf_in;
    logic       lo_ip, lo_in, lo_qp, lo_qn;
    logic       clk = 1'b0;
    logic [4:0] code_i = 5'b10000;
    logic [4:0] code_q = 5'b10000;
    logic       search = 1'b0;
    real        bb_i, bb_q;
    logic       cmp_i, cmp_q;

    fatrix_model #(
        .LNA_GAIN     (LNA_GAIN),
        .LNA_A3       (LNA_A3),
        .LNA_POLE_HZ  (LNA_POLE_HZ),
        .LNA_MUTE_DB  (LNA_MUTE_DB),
        .MIX_GAIN     (MIX_GAIN),
        .MIX_A3       (MIX_A3),
        .MIX_POLE_HZ  (MIX_POLE_HZ),
        .OFFSET_I_V   (OFFSET_I_V),
        .OFFSET_Q_V   (OFFSET_Q_V),
        .DAC_STEP_V   (DAC_STEP_V),
        .CMP_OFFSET_V (CMP_OFFSET_V),
        .STEP_PS      (STEP_PS)
    ) dut (.*);

    // --------------------------------------------------------------------
    // Stimulus and record
    // --------------------------------------------------------------------
    // +emf=V is the EMF peak of each tone. +bins=B places one tone B bins
    // above the LO, +bins2=B a second one (0 for none). The output is
    // written from +from=N steps to +to=N steps into +out=FILE.

    real    emf;
    integer first_bins, second_bins, from_step, to_step, handle;
    integer step_index;
    string  out_path;

    function automatic real tone(input integer offset, input integer index);
        longint phase;
        phase = (longint'(offset) * index) % CYCLE_STEPS;
        return $sin(TWO_PI * phase / CYCLE_STEPS);
    endfunction

    initial begin
        if (!$value$plusargs("emf=%f", emf) || !$value$plusargs("bins=%d", first_bins)
                || !$value$plusargs("from=%d", from_step) || !$value$plusargs("to=%d", to_step)
                || !$value$plusargs("out=%s", out_path)) begin
            $display("model_tb: +emf, +bins, +from, +to and +out are required");
            $fatal(1);
        end
        if (!$value$plusargs("bins2=%d", second_bins))
            second_bins = 0;
        handle = $fopen(out_path, "w");
        if (handle == 0) begin
            $display("model_tb: cannot write %s", out_path);
            $fatal(1);
        end
        $fwrite(handle, "time bb_i bb_q\n");

        rf_in = 0.0;
        {lo_ip, lo_in, lo_qp, lo_qn} = 4'b1001;
        #(STEP_PS / 2.0);
        for (step_index = 0; step_index <= to_step; step_index++) begin
            if (step_index >= from_step)
                $fwrite(handle, "%.12e %.12e %.12e\n", step_index * STEP_PS * 1e-12, bb_i, bb_q);

            // LO phases for the next sample, Q a quarter period behind I
            lo_ip = ((step_index + 1) % PERIOD_STEPS) < PERIOD_STEPS / 2;
            lo_in = !lo_ip;
            lo_qp = ((step_index + 1 + 3 * PERIOD_STEPS / 4) % PERIOD_STEPS) < PERIOD_STEPS / 2;
            lo_qn = !lo_qp;

            rf_in = emf * tone(LO_BINS + first_bins, step_index + 1);
            if (second_bins != 0)
                rf_in += emf * tone(LO_BINS + second_bins, step_index + 1);
            #(STEP_PS);
        end
        $fclose(handle);
        $finish;
    end

endmodule
