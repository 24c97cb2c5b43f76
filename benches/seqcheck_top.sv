// -------------------------------------------------------------------------------------------------
// seqcheck_top.sv  Sequencer and its PD stimulus, for d_cosim
// -------------------------------------------------------------------------------------------------

`timescale 1ns / 1ps

// d_cosim (Icarus) takes the ports of this top in order: inputs to its input vector, outputs to its
// output vector. CLK and PD come back from the SoC driver in the deck, so the sequencer sees the
// pins' real edges; PD_OUT is the stimulus's request that the driver repeats. QUARTER rises a
// quarter period after each CLK edge, falls 200 ns later, and times the stimulus: a delay timed
// inside Icarus runs ahead of a SPICE step that is then cut back ("time reversal" from the Icarus
// shim). BOR is read back only for the record; DIP closes the deck's switch that pulls VOUT below
// V_BO.
module seqcheck_top (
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

  // ---------------------------------------------------------------------------------------------
  // Stimulus
  // ---------------------------------------------------------------------------------------------

  // Each wake is cut by PD in one state, once with PD rising while CLK is high (250 ns after a
  // rising edge) and once while it is low (750 ns). The clock counts are the state table's and
  // are kept by the stimulus alone, so a sequencer that counts wrong is cut in another state and
  // the checker sees it. SETTLE and ON are reached from HANDOFF, sampled on a rising edge as the
  // sequencer samples it.
  localparam int OFF = 0, BIAS = 1, RAMP = 2, SETTLE = 3, ON = 4;
  localparam int HANDOFF_LIMIT = 400;
  localparam int ON_FINAL = 150;

  int edges_seen = 0;
  always @(posedge CLK) edges_seen++;

  task automatic wait_edges(int n);
    repeat (n) @(posedge CLK);
  endtask

  // edges until HANDOFF is sampled high, counting that edge; 0 if it never comes
  task automatic wait_handoff(output int found);
    found = 0;
    for (int i = 0; i < HANDOFF_LIMIT && !found; i++) begin
      @(posedge CLK);
      if (HANDOFF === 1'b1) found = 1;
    end
  endtask

  // the next rising edge of QUARTER in the high (or low) half of the clock
  task automatic wait_quarter(bit high_half);
    do @(posedge QUARTER); while (CLK !== high_half);
  endtask

  // PD released in the other half of the clock from the one that the cut falls in
  task automatic release_pd(bit cut_high);
    @(posedge CLK);
    wait_quarter(!cut_high);
    PD_OUT = 1'b0;
  endtask

  task automatic cut_pd(bit cut_high);
    wait_quarter(cut_high);
    PD_OUT = 1'b1;
    wait_edges(6);
  endtask

  // PD high for 200 ns between two clock edges, from a QUARTER rise to its fall
  task automatic pulse_pd(bit cut_high);
    wait_quarter(cut_high);
    PD_OUT = 1'b1;
    @(negedge QUARTER);
    PD_OUT = 1'b0;
  endtask

  // VOUT pulled below V_BO from a QUARTER rise for n more of them, half a microsecond each
  task automatic dip_vout(int n);
    @(posedge QUARTER);
    DIP = 1'b1;
    repeat (n) @(posedge QUARTER);
    DIP = 1'b0;
  endtask

  initial begin
    int found;

    PD_OUT = 1'b1;
    DONE = 1'b0;
    DIP = 1'b0;
    wait_edges(4);

    for (int state = OFF; state <= ON; state++) begin
      for (int half = 1; half >= 0; half--) begin
        release_pd(half);
        case (state)
          OFF:  wait_edges(1);
          BIAS: wait_edges(2 + 10);
          RAMP: wait_edges(2 + 32 + 10);
          SETTLE: begin
            wait_edges(2 + 32);
            wait_handoff(found);
            wait_edges(1 + 10);
          end
          default: begin
            wait_edges(2 + 32);
            wait_handoff(found);
            wait_edges(1 + 32 + 5);
          end
        endcase
        cut_pd(half);
      end
    end

    // Edge cases, in each clock half: a cut one edge after HANDOFF is first sampled (the
    // synchroniser's first stage set), cuts on the counter's 31st edge of BIAS and of SETTLE, and
    // 200 ns PD pulses in BIAS and in SETTLE, after which the wake starts again and is cut in BIAS.
    for (int half = 1; half >= 0; half--) begin
      release_pd(half);
      wait_edges(2 + 32);
      wait_handoff(found);
      cut_pd(half);

      release_pd(half);
      wait_edges(2 + 31);
      cut_pd(half);

      release_pd(half);
      wait_edges(2 + 32);
      wait_handoff(found);
      wait_edges(1 + 31);
      cut_pd(half);

      release_pd(half);
      wait_edges(2 + 10);
      pulse_pd(half);
      wait_edges(2 + 5);
      cut_pd(half);

      release_pd(half);
      wait_edges(2 + 32);
      wait_handoff(found);
      wait_edges(1 + 10);
      pulse_pd(half);
      wait_edges(2 + 5);
      cut_pd(half);
    end

    // Brown-out in ON: a 1 us dip (about t_dg/2) must leave BOR low, a 4 us dip (about 2 t_dg)
    // must set it, and PD, through READY, clears it. The last wake then shows BOR low again.
    release_pd(1'b0);
    wait_edges(2 + 32);
    wait_handoff(found);
    wait_edges(1 + 32 + 10);
    dip_vout(2);
    wait_edges(50);
    dip_vout(8);
    wait_edges(50);
    cut_pd(1'b1);

    // the last wake stays in ON long enough to know VOUT's final value
    release_pd(1'b0);
    wait_edges(2 + 32);
    wait_handoff(found);
    wait_edges(1 + 32 + ON_FINAL);
    DONE = 1'b1;
  end

endmodule
