// ---------------------------------------------------------------------------------------------------
// retreg_seq.sv: wake-up and power-down sequencer
// ---------------------------------------------------------------------------------------------------

`timescale 1ns / 1ps

module retreg_seq (
    input  logic CLK,       // 1 MHz clock from the bench
    input  logic PD,        // power down: high = OFF; asynchronous reset of every register
    input  logic HANDOFF,   // from ss, asynchronous; latched high there until CLR (= HDR_B) rises
    output logic EN_BIAS,   // bias enable
    output logic EN_AMP,    // error amplifier enable
    output logic EN_SS,     // soft-start comparator and ramp current enable
    output logic RAMP_RST,  // high: ramp capacitor held at VSS
    output logic HDR_B,     // high: header open
    output logic EN_BLD,    // bleeder enable
    output logic READY      // wake sequence finished
);

  logic       clk_pd;  // CLK, held high while PD is high
  logic       clk_g;   // clk_pd gated off in ON
  logic       sync_q;  // first stage of the PD-release and HANDOFF synchronisers
  logic       ss_q;    // BIAS, RAMP or SETTLE (= EN_SS); second stage of the PD synchroniser
  logic       hdr_q;   // RAMP, SETTLE or ON (= EN_BLD)
  logic       ho_q;    // HANDOFF seen (SETTLE or ON); second stage of the HANDOFF synchroniser
  logic       rdy_q;   // ON (= READY)
  logic [4:0] cnt_q;   // N_REF = N_SET = 32: the counter's full cycle
  logic       tc;      // terminal count (31)
  logic       cnt_en;

  // Clock held high at the pin while PD is high. PD goes on A, whose PMOS sits at VPWR and is off,
  // so a running CLK moves almost no charge. An OR and not an AND, so that releasing PD while CLK is
  // high makes no rising edge.
  sky130_fd_sc_hd__or2_1 u_pdgate (
      .A(PD),
      .B(CLK),
      .X(clk_pd)
  );

  // clock stopped in ON
  sky130_fd_sc_hd__dlclkp_1 u_clkgate (
      .CLK (clk_pd),
      .GATE(~rdy_q),
      .GCLK(clk_g)
  );

  assign tc     = &cnt_q;
  // counts in BIAS and in SETTLE; holds in OFF, RAMP and ON
  assign cnt_en = ss_q & (~hdr_q | ho_q);

  // Both asynchronous events go through the one front flop sync_q, since they are never awaited
  // together. Its second stage is a state bit (ss_q for the PD release, ho_q for HANDOFF), which
  // samples it one clock period later.
  always_ff @(posedge clk_g or posedge PD) begin
    if (PD) begin
      sync_q <= 1'b0;
      ss_q   <= 1'b0;
      hdr_q  <= 1'b0;
      ho_q   <= 1'b0;
      rdy_q  <= 1'b0;
      cnt_q  <= 5'd0;
    end else begin
      // 1 in OFF and BIAS (samples the reset release); HANDOFF from the edge that enters RAMP on
      sync_q <= HANDOFF | ~(hdr_q | tc);
      // OFF -> BIAS on the synchronised release; cleared on the edge that enters ON
      ss_q   <= (ss_q | sync_q) & ~rdy_q & ~(ho_q & tc);
      // BIAS -> RAMP on the carry (the counter only reaches 31 in BIAS and SETTLE)
      hdr_q  <= hdr_q | tc;
      // RAMP -> SETTLE on the synchronised HANDOFF
      ho_q   <= ho_q | (hdr_q & sync_q);
      // SETTLE -> ON on the carry
      rdy_q  <= rdy_q | (ho_q & tc);
      cnt_q  <= cnt_q + {4'd0, cnt_en};
    end
  end

  // Outputs glitch-free: no edge changes both ss_q and hdr_q while an output depends on both
  assign EN_BIAS  = ss_q | hdr_q;
  assign EN_AMP   = ss_q | hdr_q;
  assign EN_SS    = ss_q;
  assign RAMP_RST = ~(ss_q & hdr_q);
  assign HDR_B    = ~hdr_q;
  assign EN_BLD   = hdr_q;
  assign READY    = rdy_q;

endmodule
