// -------------------------------------------------------------------------------------------------
// seqcycles_top.sv  Sequencer alone, for d_cosim under a seeded PD
// -------------------------------------------------------------------------------------------------

`timescale 1ns / 1ps

// The ports of seqcheck_top, so that both share benches/seqcheck.sp. PD comes from a seeded PWL
// source in the deck, since a stimulus timed inside Icarus runs ahead of a SPICE step that is then
// cut back ("time reversal" from the Icarus shim).
module seqcycles_top (
    input  logic CLK,
    input  logic PD,
    input  logic HANDOFF,
    input  logic QUARTER,
    input  logic BOR,
    output logic EN_BIAS,
    output logic EN_AMP,
    output logic EN_SS,
    output logic RAMP_RST,
    output logic HDR_B,
    output logic EN_BLD,
    output logic READY,
    output logic PD_OUT,
    output logic DONE,
    output logic DIP
);

  retreg_seq dut (
      .CLK     (CLK),
      .PD      (PD),
      .HANDOFF (HANDOFF),
      .EN_BIAS (EN_BIAS),
      .EN_AMP  (EN_AMP),
      .EN_SS   (EN_SS),
      .RAMP_RST(RAMP_RST),
      .HDR_B   (HDR_B),
      .EN_BLD  (EN_BLD),
      .READY   (READY)
  );

  assign PD_OUT = 1'b0;
  assign DONE = 1'b0;
  assign DIP = 1'b0;

endmodule
