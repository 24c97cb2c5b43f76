// retreg_seq: the retention regulator's wake-up and power-down sequencer.
//
// Synchronous Moore machine on CLK (1 MHz from the bench). States and outputs are those of the
// architecture (section "Blocks", seq):
//
//   state   EN_BIAS EN_AMP EN_SS RAMP_RST HDR_B EN_BLD READY  leaves when
//   OFF        0      0      0      1       1     0     0     PD low, through a two-flop synchroniser
//   BIAS       1      1      1      1       1     0     0     after N_REF = 32 clocks
//   RAMP       1      1      1      0       0     1     0     HANDOFF high, through a two-flop synchroniser
//   SETTLE     1      1      1      0       0     1     0     after N_SET = 32 clocks
//   ON         1      1      0      1       0     1     1     PD high (from any state, at once, to OFF)
//
// Ten flip-flops (the architecture's ceiling; the power-down leakage budget wants the fewest):
//   ss_q     EN_SS itself, and the state bit "BIAS, RAMP or SETTLE"
//   hdr_q    EN_BLD itself (HDR_B is its inverse): "RAMP, SETTLE or ON"
//   rdy_q    READY itself: "ON"
//   ho_q     "HANDOFF seen": tells SETTLE from RAMP (RAMP and SETTLE have the same outputs)
//   sync_q   the first stage of both synchronisers (see below)
//   cnt_q    five-bit counter, shared by BIAS (N_REF) and SETTLE (N_SET)
//
//   state   ss_q hdr_q rdy_q ho_q  cnt_q
//   OFF      0    0     0     0    0 (held)
//   BIAS     1    0     0     0    counts 0..31, wraps into RAMP
//   RAMP     1    1     0     0    0 (held)
//   SETTLE   1    1     0     1    counts 0..31, wraps into ON
//   ON       0    1     1     1    0 (held; clock gated off)
//
// Synchronisers. Both asynchronous events are sampled by the one front flop sync_q, since they are
// never awaited at the same time: in OFF and BIAS its D is 1 (it is released by PD, so it samples
// the asynchronous end of the reset), from RAMP on its D is HANDOFF. The second stage of the PD
// release synchroniser is the state register ss_q (OFF -> BIAS), the second stage of the HANDOFF
// synchroniser is the state register ho_q (RAMP -> SETTLE). In OFF and RAMP, where sync_q carries an
// asynchronous event, it decides the next value of no flip-flop but that second stage, which samples
// it a whole clock period (1 us) later. A HANDOFF high before RAMP is ignored. A dedicated pair of
// flip-flops for each event would make eleven.
//
// Counts. OFF -> BIAS is the second clock edge after PD falls. BIAS lasts 32 clocks: the counter
// holds on the edge that enters BIAS, counts 0..31 and its carry enters RAMP. HANDOFF is sampled by
// sync_q on the next edge, ho_q on the one after (entering SETTLE; the counter holds on that edge);
// SETTLE then lasts 32 clocks and the carry enters ON. READY rises on the 33rd clock edge after
// the first edge that samples HANDOFF high.
//
// Glitch-free outputs. Each output is a flip-flop output or one gate of two of ss_q, hdr_q, whose
// transitions never change both bits on the same edge while the output depends on both:
//   OFF->BIAS changes ss_q only, BIAS->RAMP hdr_q only, RAMP->SETTLE ho_q only (no output), and
//   SETTLE->ON changes ss_q and rdy_q, but no output depends on both.
// The asynchronous reset takes every bit to 0 at once in any order; each output is a unate function of
// bits that all fall (EN_BIAS = ss_q | hdr_q only falls, RAMP_RST = ~(ss_q & hdr_q) only rises), so
// it changes at most once. Counter bits and sync_q reach no output.
//
// Clock. CLK is gated at the pin by raw PD: the kit's sky130_fd_sc_hd__or2_1 holds the clock high
// while PD is high, so with PD high no node behind it toggles. An OR rather than an AND with the
// inverse of PD: releasing PD while CLK is high then makes no rising edge (the first edge after
// release is a real one), and the rising edge an OR makes when PD rises while CLK is low meets
// registers that PD is clearing at the same moment. Behind it the kit's latch-based clock gate
// sky130_fd_sc_hd__dlclkp_1 stops the clock in ON, where nothing counts; its latch holds the
// enable while the clock is high, so the gated clock has no runt pulses.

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

  // the pin gate: PD on A (its PMOS sits at VPWR and is off with PD high), CLK on B (its PMOS sits
  // on the NOR node that PD holds low), so a running CLK moves almost no charge with PD high
  sky130_fd_sc_hd__or2_1 u_pdgate (
      .A(PD),
      .B(CLK),
      .X(clk_pd)
  );

  sky130_fd_sc_hd__dlclkp_1 u_clkgate (
      .CLK (clk_pd),
      .GATE(~rdy_q),
      .GCLK(clk_g)
  );

  assign tc     = &cnt_q;
  // counts in BIAS and in SETTLE; holds in OFF, RAMP and ON
  assign cnt_en = ss_q & (~hdr_q | ho_q);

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

  assign EN_BIAS  = ss_q | hdr_q;
  assign EN_AMP   = ss_q | hdr_q;
  assign EN_SS    = ss_q;
  assign RAMP_RST = ~(ss_q & hdr_q);
  assign HDR_B    = ~hdr_q;
  assign EN_BLD   = hdr_q;
  assign READY    = rdy_q;

endmodule
