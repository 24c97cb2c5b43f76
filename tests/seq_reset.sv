// -------------------------------------------------------------------------------------------------
// seq_reset.sv  Sequencer outputs after PD, from every state
// -------------------------------------------------------------------------------------------------

`timescale 1ns / 1ps

module seq_reset;

  // ---------------------------------------------------------------------------------------------
  // Cases
  // ---------------------------------------------------------------------------------------------

  localparam int STATES = 11;
  localparam int MODES = 7;
  localparam int PERIOD = 1000;
  localparam int HOLD = 5000;

  // state before PD rises
  localparam int OFF = 0, OFF_SYNC = 1, BIAS = 2, BIAS_MID = 3, BIAS_END = 4, RAMP = 5,
                 RAMP_SYNC = 6, SETTLE = 7, SETTLE_MID = 8, SETTLE_END = 9, ON = 10;

  // Clock while PD rises: stopped low, stopped high, or running with PD 2, 250, 500 or 750 ns after
  // the rising edge that made the state, or at the next rising edge (which may first move the
  // count on by one).
  localparam int STOPPED_LOW = 0, STOPPED_HIGH = 1;

  // output order: EN_BIAS EN_AMP EN_SS RAMP_RST HDR_B EN_BLD READY
  localparam logic [6:0] OUT_OFF = 7'b000_1100;
  localparam logic [6:0] OUT_BIAS = 7'b111_1100;
  localparam logic [6:0] OUT_RAMP = 7'b111_0010;
  localparam logic [6:0] OUT_ON = 7'b110_1011;

  function automatic string state_name(int state);
    case (state)
      OFF:        return "OFF";
      OFF_SYNC:   return "OFF, release sampled";
      BIAS:       return "BIAS, count 0";
      BIAS_MID:   return "BIAS, count 16";
      BIAS_END:   return "BIAS, count 31";
      RAMP:       return "RAMP";
      RAMP_SYNC:  return "RAMP, HANDOFF sampled";
      SETTLE:     return "SETTLE, count 0";
      SETTLE_MID: return "SETTLE, count 16";
      SETTLE_END: return "SETTLE, count 31";
      ON:         return "ON";
      default:    return "?";
    endcase
  endfunction

  function automatic int phase(int mode);
    case (mode)
      2:       return 2;
      3:       return 250;
      4:       return 500;
      5:       return 750;
      default: return 1000;
    endcase
  endfunction

  function automatic string mode_name(int mode);
    case (mode)
      STOPPED_LOW:  return "CLK stopped low";
      STOPPED_HIGH: return "CLK stopped high";
      default:      return $sformatf("CLK running, PD %0d ns after the last edge", phase(mode));
    endcase
  endfunction

  // outputs decoded by the state table; RAMP and SETTLE share one row
  function automatic string decode(logic [6:0] outputs);
    if ($isunknown(outputs)) return $sformatf("unknown (%b)", outputs);
    case (outputs)
      OUT_OFF:  return "OFF";
      OUT_BIAS: return "BIAS";
      OUT_RAMP: return "RAMP or SETTLE";
      OUT_ON:   return "ON";
      default:  return $sformatf("none (%b)", outputs);
    endcase
  endfunction

  function automatic int count_unknown(logic [6:0] outputs);
    int n = 0;
    for (int i = 0; i < 7; i++) if ($isunknown(outputs[i])) n++;
    return n;
  endfunction

  // outputs known and not at their OFF value
  function automatic int count_wrong(logic [6:0] outputs);
    int n = 0;
    for (int i = 0; i < 7; i++) if (!$isunknown(outputs[i]) && outputs[i] !== OUT_OFF[i]) n++;
    return n;
  endfunction

  // ---------------------------------------------------------------------------------------------
  // Totals
  // ---------------------------------------------------------------------------------------------

  int unknown_total = 0;
  int wrong_total = 0;
  int drive_misses = 0;
  int resets = 0;
  int reached_off = 0;
  int restarts = 0;
  int cases_done = 0;
  int visited[STATES];

  initial begin
    #(PERIOD * 1000);
    $display("no figure: the cases did not finish in 1 ms");
    $fatal(1);
  end

  initial for (int s = 0; s < STATES; s++) visited[s] = 0;

  // free-running 1 MHz reference clock
  logic clock_free = 1'b0;
  always #(PERIOD / 2) clock_free = ~clock_free;

  // ---------------------------------------------------------------------------------------------
  // One sequencer a case, each starting with its registers unknown
  // ---------------------------------------------------------------------------------------------

  for (genvar c = 0; c < STATES * MODES; c++) begin : cases
    localparam int STATE = c / MODES;
    localparam int MODE = c % MODES;

    logic       clock_run = 1'b0;
    logic       clock_level = MODE == STOPPED_HIGH;
    logic       CLK;
    logic       PD = 1'b0;
    logic       HANDOFF = 1'b0;
    logic [6:0] outputs;
    logic       holding = 1'b0;
    int         changes = 0;
    int         misses = 0;

    assign CLK = clock_run ? clock_free : clock_level;

    retreg_seq dut (
        .CLK     (CLK),
        .PD      (PD),
        .HANDOFF (HANDOFF),
        .EN_BIAS (outputs[6]),
        .EN_AMP  (outputs[5]),
        .EN_SS   (outputs[4]),
        .RAMP_RST(outputs[3]),
        .HDR_B   (outputs[2]),
        .EN_BLD  (outputs[1]),
        .READY   (outputs[0])
    );

    // any output move while PD is held high
    always @(outputs) if (holding) changes++;

    // HANDOFF is a latch in ss that CLR (HDR_B) clears
    always @(outputs[2]) if (outputs[2] === 1'b1) HANDOFF = 1'b0;

    task automatic edges(int n);
      repeat (n) @(posedge clock_free);
      #1;
    endtask

    task automatic expect_outputs(logic [6:0] value, string where);
      if (outputs !== value) begin
        misses++;
        drive_misses++;
        $display("case %0d (%s, %s): %s: outputs %b, expected %b", c, state_name(STATE),
                 mode_name(MODE), where, outputs, value);
      end
    endtask

    // Raise PD in this case's clock mode, from 1 ns after a rising edge, hold it for HOLD, and
    // sample the outputs 1 ns after PD rises and at the end of the hold.
    task automatic assert_pd(string state_before);
      logic [6:0] first, last;
      int n_unknown, n_wrong;

      case (MODE)
        STOPPED_LOW: begin
          @(negedge clock_free);
          clock_level = 1'b0;
          clock_run = 1'b0;
          #(PERIOD * 2 + PERIOD / 4);
        end
        STOPPED_HIGH: begin
          #(PERIOD / 4);
          clock_level = 1'b1;
          clock_run = 1'b0;
          #(PERIOD * 2);
        end
        default: begin
          clock_run = 1'b1;
          if (phase(MODE) < PERIOD) #(phase(MODE) - 1);
          else @(posedge clock_free);
        end
      endcase

      PD = 1'b1;
      #1 first = outputs;
      changes = 0;
      holding = 1'b1;
      #(HOLD) last = outputs;
      holding = 1'b0;

      n_unknown = count_unknown(first) + count_unknown(last);
      n_wrong = count_wrong(first) + count_wrong(last) + changes;
      unknown_total += n_unknown;
      wrong_total += n_wrong;
      resets++;
      if (n_unknown == 0 && n_wrong == 0) reached_off++;
      $display("case %0d  %-22s %-44s before %-16s after %-16s unknown %0d, wrong %0d", c,
               state_name(STATE), mode_name(MODE), state_before, decode(last), n_unknown, n_wrong);
    endtask

    // Release PD 1 ns after a rising edge, or in the low half of the clock. The second rising
    // edge after the release enters BIAS.
    task automatic release_pd(bit high_half);
      if (high_half) begin
        @(posedge clock_free);
        clock_run = 1'b1;
        #1 PD = 1'b0;
      end else begin
        @(negedge clock_free);
        clock_run = 1'b1;
        #(PERIOD / 4) PD = 1'b0;
      end
    endtask

    initial begin
      #(PERIOD / 3);

      // power-up: registers and the clock gate's latch unknown
      assert_pd("power-up");

      // drive to the state
      release_pd(1'b1);
      if (STATE != OFF) begin
        edges(1);
        expect_outputs(OUT_OFF, "first edge after release");
      end
      if (STATE >= BIAS) begin
        edges(1);
        expect_outputs(OUT_BIAS, "second edge after release");
      end
      if (STATE >= BIAS_MID) edges(16);
      if (STATE >= BIAS_END) edges(15);
      if (STATE >= BIAS_MID) expect_outputs(OUT_BIAS, "in BIAS");
      if (STATE >= RAMP) begin
        edges(1);
        expect_outputs(OUT_RAMP, "32nd edge of BIAS");
        edges(3);
        #(PERIOD / 2) HANDOFF = 1'b1;
      end
      if (STATE >= RAMP_SYNC) edges(1);
      if (STATE >= SETTLE) edges(1);
      if (STATE >= SETTLE_MID) edges(16);
      if (STATE >= SETTLE_END) edges(15);
      if (STATE >= RAMP) expect_outputs(OUT_RAMP, "in RAMP or SETTLE");
      if (STATE >= ON) begin
        edges(1);
        expect_outputs(OUT_ON, "32nd edge of SETTLE");
        edges(3);
        expect_outputs(OUT_ON, "in ON");
      end

      // the reset under test
      if (misses == 0) visited[STATE]++;
      assert_pd(decode(outputs));

      // wakes again
      release_pd(1'b0);
      edges(1);
      expect_outputs(OUT_OFF, "first edge after the second release");
      edges(1);
      expect_outputs(OUT_BIAS, "second edge after the second release");
      if (outputs === OUT_BIAS) restarts++;
      cases_done++;
    end
  end

  // ---------------------------------------------------------------------------------------------
  // Summary
  // ---------------------------------------------------------------------------------------------

  initial begin
    string visits;

    wait (cases_done == STATES * MODES);
    #(PERIOD);
    visits = "";
    for (int s = 0; s < STATES; s++) visits = {visits, $sformatf(" %0d", visited[s])};
    $display("state: cases = %0d resets = %0d reached_off = %0d wrong_outputs = %0d", cases_done,
             resets, reached_off, wrong_total);
    $display("state: drive_misses = %0d restarts = %0d reached by state =%s", drive_misses, restarts,
             visits);

    // A zero is printed only when every case reached its state before PD and every known output
    // was at OFF after it; a count above zero fails in any case, so it is always printed.
    if (unknown_total > 0 || (drive_misses == 0 && wrong_total == 0 && restarts == cases_done))
      $display("unknown_outputs = %0d", unknown_total);
    else $display("no figure: the cases did not reach their states, or a known output was wrong");
    $finish;
  end

endmodule
