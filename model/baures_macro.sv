// -----------------------------------------------------------------------------
// baures_macro.sv    macro of the model and the wake-up sequencer
// -----------------------------------------------------------------------------

`timescale 1ns / 1fs

module baures_macro (
    input  real        INP,
    input  real        INN,
    output real        SUMP,
    output real        SUMN,
    output real        OUTP,
    output real        OUTN,
    input  logic [4:0] CODE,
    input  logic       BAND,
    input  logic       PD,
    input  logic       CLK,
    output logic       READY
);

    logic BIAS_EN;
    logic CMFB_EN;
    logic RELEASE;
    logic CLKG;

    // The gated clock runs the boost rail in the macro, which the model
    // leaves out: its switches are taken as on.
    baures_seq seq (
        .CLK     (CLK),
        .PD      (PD),
        .BIAS_EN (BIAS_EN),
        .CMFB_EN (CMFB_EN),
        .RELEASE (RELEASE),
        .READY   (READY),
        .CLKG    (CLKG)
    );

    baures_model analog (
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

endmodule
