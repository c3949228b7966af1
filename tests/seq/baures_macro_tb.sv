// -----------------------------------------------------------------------------
// baures_macro_tb.sv    wake-up of the sequencer around the model
// -----------------------------------------------------------------------------

`timescale 1ns / 1ps

module baures_macro_tb;

    // Clock and event edges
    localparam realtime PERIOD       = 25.0;
    localparam realtime SETTLE       = 5.0;
    localparam realtime AT_ONCE      = 3.0;
    localparam realtime HIGH_PHASE   = PERIOD / 4;
    localparam realtime LOW_PHASE    = 3 * PERIOD / 4;
    localparam realtime WATCH_STEP   = 1.0;
    localparam int      BIAS_EDGE    = 2;
    localparam int      CMFB_EDGE    = 6;
    localparam int      RELEASE_EDGE = 12;
    localparam int      READY_EDGE   = 18;
    localparam int      FULL_RUN     = READY_EDGE + 4;
    localparam int      REPORTED     = 20;

    // Output common mode against 0.6 VDD: bound from BIAS_EN to READY, and
    // at READY
    localparam real     WAKE_BOUND   = 0.100;
    localparam real     READY_BOUND  = 0.010;

    logic       CLK = 1'b0;
    logic       PD  = 1'bx;
    logic [4:0] CODE = 5'd16;
    logic       BAND = 1'b0;
    real        INP, INN;
    real        OUTP, OUTN, SUMP, SUMN;
    wire        READY;

    int      failures        = 0;
    int      unknown_outputs = 0;
    int      edges           = 0;
    int      wakeups         = 0;
    bit      watching        = 1'b0;
    bit      wake_failed     = 1'b0;
    logic    pd_at_edge      = 1'bx;
    realtime last_edge       = -PERIOD / 2;
    real     reference;
    real     common;
    real     worst_wake;

    baures_macro dut (
        .INP   (INP),
        .INN   (INN),
        .SUMP  (SUMP),
        .SUMN  (SUMN),
        .OUTP  (OUTP),
        .OUTN  (OUTN),
        .CODE  (CODE),
        .BAND  (BAND),
        .PD    (PD),
        .CLK   (CLK),
        .READY (READY)
    );

    always #(PERIOD / 2) CLK = ~CLK;

    // input quiet at the reference
    always #(WATCH_STEP) begin
        reference = 0.6 * dut.analog.vdd;
        INP = reference;
        INN = reference;
    end

    // -------------------------------------------------------------------------
    // Checks
    // -------------------------------------------------------------------------

    task automatic fail(string name, string what);
        failures++;
        if (failures <= REPORTED)
            $display("FAIL %0t ps band %0d code %0d %s %s (edge %0d)", $time, BAND, CODE, name, what, edges);
    endtask

    function automatic bit known(logic value);
        return value === 1'b0 || value === 1'b1;
    endfunction

    task automatic expect_level(string name, logic value, logic wanted);
        if (value !== wanted) fail(name, $sformatf("is %b, expected %b", value, wanted));
    endtask

    // Edge count since PD fell
    always @(posedge CLK) begin
        last_edge  = $realtime;
        pd_at_edge = PD;
        if (PD === 1'b0) edges++;
    end

    always @(negedge PD) edges = 0;

    // Sampled levels after every CLK edge
    always @(posedge CLK) begin
        #(SETTLE);
        if (watching) begin
            if (!known(dut.BIAS_EN) || !known(dut.CMFB_EN) || !known(dut.RELEASE) || !known(READY)) begin
                unknown_outputs++;
                fail("outputs", "unknown");
            end
            if (pd_at_edge === 1'b0 && PD === 1'b0) begin
                expect_level("BIAS_EN", dut.BIAS_EN, edges >= BIAS_EDGE);
                expect_level("CMFB_EN", dut.CMFB_EN, edges >= CMFB_EDGE);
                expect_level("RELEASE", dut.RELEASE, edges >= RELEASE_EDGE);
                expect_level("READY",   READY,       edges >= READY_EDGE);
            end else begin
                expect_level("BIAS_EN", dut.BIAS_EN, 1'b0);
                expect_level("CMFB_EN", dut.CMFB_EN, 1'b0);
                expect_level("RELEASE", dut.RELEASE, 1'b0);
                expect_level("READY",   READY,       1'b0);
            end
        end
    end

    // Every rise at its own edge with PD low, a fall only on PD
    task automatic check_change(string name, logic value, int event_edge);
        if (!watching) return;
        if (PD !== 1'b0) begin
            if (value !== 1'b0) fail(name, "rose while PD is high");
        end else if (value !== 1'b1) begin
            fail(name, "fell or went unknown while PD is low");
        end else if (edges != event_edge || $realtime - last_edge > AT_ONCE) begin
            fail(name, "rose at the wrong edge");
        end
    endtask

    always @(dut.BIAS_EN) check_change("BIAS_EN", dut.BIAS_EN, BIAS_EDGE);
    always @(dut.CMFB_EN) check_change("CMFB_EN", dut.CMFB_EN, CMFB_EDGE);
    always @(dut.RELEASE) check_change("RELEASE", dut.RELEASE, RELEASE_EDGE);
    always @(READY)       check_change("READY",   READY,       READY_EDGE);

    // Output common mode from BIAS_EN to READY, one failure a wake-up
    always #(WATCH_STEP) begin
        common = (OUTP + OUTN) / 2.0;
        if (watching && common != common) begin
            fail("outputs", "not a number");
        end else if (watching && PD === 1'b0 && dut.BIAS_EN === 1'b1 && READY !== 1'b1) begin
            if ($abs(common - reference) > worst_wake) worst_wake = $abs(common - reference);
            if ($abs(common - reference) > WAKE_BOUND && !wake_failed) begin
                wake_failed = 1'b1;
                fail("common mode", $sformatf("%.1f mV from the reference before READY", 1e3 * (common - reference)));
            end
        end
    end

    always @(negedge PD) begin
        wake_failed = 1'b0;
        worst_wake  = 0.0;
    end

    always @(posedge READY) begin
        #0;
        common = (OUTP + OUTN) / 2.0;
        if (watching && PD === 1'b0) begin
            wakeups++;
            $display("wake-up %0d, band %0d, code %0d: common mode %.2f mV at READY, worst %.2f mV before",
                     wakeups, BAND, CODE, 1e3 * (common - reference), 1e3 * worst_wake);
            if ($abs(common - reference) > READY_BOUND)
                fail("common mode", $sformatf("%.2f mV from the reference at READY", 1e3 * (common - reference)));
        end
    end

    // -------------------------------------------------------------------------
    // Stimulus
    // -------------------------------------------------------------------------

    task automatic after_edges(int k, realtime delay);
        repeat (k) @(posedge CLK);
        #(delay);
    endtask

    // A full wake-up at the setting, then PD high again for two periods
    task automatic wake(logic band, logic [4:0] code);
        BAND = band;
        CODE = code;
        PD = 1'b0;
        after_edges(FULL_RUN, LOW_PHASE);
        PD = 1'b1;
        after_edges(2, LOW_PHASE);
    endtask

    // PD pulsed for two periods at edge k of a wake-up, then a full wake-up
    task automatic interrupted(logic band, logic [4:0] code, int k);
        BAND = band;
        CODE = code;
        PD = 1'b0;
        after_edges(k, HIGH_PHASE);
        PD = 1'b1;
        after_edges(2, LOW_PHASE);
        wake(band, code);
    endtask

    int expected;

    initial begin
        // reset from an unknown state, clock running
        #1.0 PD = 1'b1;
        after_edges(4, LOW_PHASE);
        watching = 1'b1;

        wake(1'b0, 5'd0);
        wake(1'b0, 5'd16);
        wake(1'b1, 5'd31);
        interrupted(1'b0, 5'd16, 8);
        interrupted(1'b1, 5'd31, 14);

        expected = 5;
        if (wakeups != expected) fail("bench", $sformatf("%0d wake-ups reached READY, expected %0d", wakeups, expected));

        $display("SEQ_RESULT failures=%0d unknown_outputs=%0d", failures, unknown_outputs);
        $display("SEQ_DONE");
        $finish;
    end

endmodule
