// ---------------------------------------------------------------------------------------------------
// cells_equiv.v: clock gate model for the equivalence check
// ---------------------------------------------------------------------------------------------------
// The kit's Liberty gives dlclkp_1 as a state table, which read_liberty does not model.
module sky130_fd_sc_hd__dlclkp_1 (
    input  CLK,
    input  GATE,
    output GCLK
);
  reg enable;

  always @* if (!CLK) enable = GATE;

  assign GCLK = CLK & enable;
endmodule
