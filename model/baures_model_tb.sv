// -----------------------------------------------------------------------------
// baures_model_tb.sv    tone and pulse runs of the resonator model
// -----------------------------------------------------------------------------

`timescale 1ns / 1fs

module baures_model_tb;

    localparam real STEP_NS   = 0.02;
    localparam real PI        = 3.141592653589793;
    localparam real AMPLITUDE = 0.02;

    // tone: 10 MHz, recorded over 20 cycles once settled
    localparam real TONE_HZ       = 10e6;
    localparam real TONE_RECORD   = 2000.0;
    localparam real TONE_SAMPLE   = 0.5;

    // Pulse: a 20 ns raised cosine. The record ends once the ringing has
    // stayed under QUIET of its peak for QUIET_SPAN, and a ring that lasts
    // PULSE_RECORD fails the run.
    localparam real PULSE_START   = 1000.0;
    localparam real PULSE_WIDTH   = 20.0;
    localparam real PULSE_RECORD  = 16000.0;
    localparam real PULSE_SAMPLE  = 1.0;
    localparam real QUIET         = 1e-4;
    localparam real QUIET_SPAN    = 500.0;

    real        INP, INN;
    real        OUTP, OUTN, SUMP, SUMN;
    logic [4:0] CODE;
    logic       BAND;
    logic       PD      = 1'b0;
    logic       BIAS_EN = 1'b1;
    logic       CMFB_EN = 1'b1;
    logic       RELEASE = 1'b1;

    baures_model #(.STEP_NS(STEP_NS)) dut (
        .INP     (INP),
        .INN     (INN),
        .SUMP    (SUMP),
        .SUMN    (SUMN),
        .OUTP    (OUTP),
        .OUTN    (OUTN),
        .CODE    (CODE),
        .BAND    (BAND),
        .PD      (PD),
        .BIAS_EN (BIAS_EN),
        .CMFB_EN (CMFB_EN),
        .RELEASE (RELEASE)
    );

    string stimulus;
    string path;
    int    code;
    int    band;
    int    handle;
    real   settle;
    real   start;
    real   record;
    real   sample;
    real   signal;
    real   now;
    real   ringing;
    real   peak;
    real   quiet_since;
    bit    quiet;

    // Input of one side at time t (ns)
    function automatic real drive(real t);
        if (stimulus == "tone")
            return AMPLITUDE * $sin(2.0 * PI * TONE_HZ * t * 1e-9);
        if (t < PULSE_START || t > PULSE_START + PULSE_WIDTH)
            return 0.0;
        return AMPLITUDE * 0.5 * (1.0 - $cos(2.0 * PI * (t - PULSE_START) / PULSE_WIDTH));
    endfunction

    // Inputs move half a step off the model's steps, so neither races the other
    initial begin
        INP = 0.0;
        INN = 0.0;
        #(STEP_NS / 2);
        forever begin
            signal = drive($realtime);
            INP = dut.reference + signal;
            INN = dut.reference - signal;
            #(STEP_NS);
        end
    end

    initial begin
        if (!$value$plusargs("stimulus=%s", stimulus) || (stimulus != "tone" && stimulus != "pulse"))
            $fatal(1, "baures_model_tb: give +stimulus=tone or +stimulus=pulse");
        if (!$value$plusargs("samples=%s", path)) $fatal(1, "baures_model_tb: give +samples=FILE");
        if (!$value$plusargs("code=%d", code)) code = 16;
        if (code < 0 || code > 31) $fatal(1, "baures_model_tb: code %0d is out of range", code);
        if (!$value$plusargs("band=%d", band)) band = 0;
        if (band < 0 || band > 1) $fatal(1, "baures_model_tb: band %0d is out of range", band);
        if (!$value$plusargs("settle_ns=%f", settle)) settle = 6000.0;
        CODE = code[4:0];
        BAND = band[0];
        #0;
        $display("bank at band %0d, code %0d: series %.5e node %.5e common %.5e", band, code,
                 dut.bank_series[band * 32 + code], dut.bank_node[band * 32 + code],
                 dut.bank_common[band * 32 + code]);

        if (stimulus == "tone") begin
            start  = settle;
            record = TONE_RECORD;
            sample = TONE_SAMPLE;
        end else begin
            start  = PULSE_START;
            record = PULSE_RECORD;
            sample = PULSE_SAMPLE;
        end

        // samples a quarter step after the model's step
        #(start + STEP_NS / 4);
        handle = $fopen(path, "w");
        if (handle == 0) $fatal(1, "baures_model_tb: cannot write %s", path);
        $fdisplay(handle, "# baures_model_tb %s, band %0d, code %0d", stimulus, band, code);
        $fdisplay(handle, "# time_s in_v b_v out_v");
        peak = 0.0;
        quiet = 1'b0;
        quiet_since = start;
        for (int n = 0; n * sample < record && !quiet; n++) begin
            now = $realtime - STEP_NS / 4;
            ringing = OUTP - OUTN;
            $fdisplay(handle, "%.6e %.9e %.9e %.9e", now * 1e-9, INP - INN, dut.BP - dut.BN, ringing);
            if (ringing > peak) peak = ringing;
            if (-ringing > peak) peak = -ringing;
            if (ringing > QUIET * peak || -ringing > QUIET * peak) quiet_since = now;
            if (stimulus == "pulse" && now > PULSE_START + PULSE_WIDTH && now - quiet_since >= QUIET_SPAN) quiet = 1'b1;
            #(sample);
        end
        $fclose(handle);
        if (stimulus == "pulse" && !quiet) $fatal(1, "baures_model_tb: the ring lasts beyond %.0f ns", PULSE_RECORD);
        $display("BAURES_MODEL_DONE %s", stimulus);
        $finish;
    end

endmodule
