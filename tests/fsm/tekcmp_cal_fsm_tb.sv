// =============================================================================
// tekcmp_cal_fsm_tb.sv    Calibration FSM against a channel model
// =============================================================================

`timescale 1ns/1ps

module tekcmp_cal_fsm_tb;

  localparam real PERIOD    = 50.0;
  localparam int  SETTLE    = 2;
  localparam int  TAIL      = 6;

  logic       clk   = 1'b0;
  logic       rst_n = 1'b1;
  logic       dout;
  logic       cal;
  logic       round;
  logic [5:0] code;
  logic       col_en;
  logic       done;

  tekcmp_cal_fsm dut (
    .clk    (clk),
    .rst_n  (rst_n),
    .dout   (dout),
    .cal    (cal),
    .round  (round),
    .code   (code),
    .col_en (col_en),
    .done   (done)
  );

  always #(PERIOD / 2) clk = ~clk;

  // ---------------------------------------------------------------------------
  // Schedule
  // ---------------------------------------------------------------------------

  // first sample edge and samples of bit j, MSB first
  function automatic int first_edge(int j);
    return j < 2 ? 3 : 2;
  endfunction

  function automatic int votes(int j);
    return j == 1 ? 1 : 3;
  endfunction

  // Edges are counted from 1 after the release. Bit j starts at its edge 0,
  // where the previous decision applied its trial code, and the release
  // edge is the start of a seventh bit.
  function automatic int bit_start(int j);
    int edge_number;
    edge_number = SETTLE + 1;
    for (int i = 0; i < j; i++) edge_number += first_edge(i) + votes(i) + 1;
    return edge_number;
  endfunction

  // bits of 7, 5 and four of 6 cycles
  localparam int DONE_EDGE = SETTLE + 1 + 7 + 5 + 4 * 6;

  // bit of a sampling edge, or -1, and the sample's index within its bit
  function automatic int sample_bit(int edge_number);
    for (int j = 0; j < 6; j++)
      if (edge_number >= bit_start(j) + first_edge(j) && edge_number < bit_start(j) + first_edge(j) + votes(j))
        return j;
    return -1;
  endfunction

  function automatic int sample_index(int edge_number, int j);
    return edge_number - bit_start(j) - first_edge(j);
  endfunction

  // ---------------------------------------------------------------------------
  // Channel model
  // ---------------------------------------------------------------------------

  // The trip point lies half an LSB above target, so the search must settle
  // on target itself.
  typedef enum int {CLEAN, STRESS, ONE_WRONG, OUTVOTED} mode_t;

  int    target;
  mode_t mode;
  int    flipped_bit;
  logic  window       = 1'b0;
  logic  window_wrong = 1'b0;
  logic  settled;
  logic  comparator;
  logic  channel_q;

  assign settled    = (code > target);
  assign comparator = (mode == CLEAN) ? settled : (window ? settled ^ window_wrong : ~settled);
  assign dout       = channel_q;

  always @(posedge clk) channel_q <= #1 comparator;

  // Except in the clean mode, the comparator is right only for 5 ns either
  // side of each sampling edge, so the channel flip-flop shows a sample only
  // until the next edge. One sample of each voted bit reads wrong in the
  // ONE_WRONG mode (the first, middle and last in turn), and the first and
  // last samples of the flipped bit in the OUTVOTED mode.
  function automatic bit planted_wrong(int j, int v);
    case (mode)
      ONE_WRONG: return votes(j) > 1 && v == j % 3;
      OUTVOTED:  return j == flipped_bit && v != 1;
      default:   return 1'b0;
    endcase
  endfunction

  int edge_number = 0;

  always @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      edge_number = 0;
    end else begin
      int j;
      bit wrong;
      edge_number = edge_number + 1;
      j = sample_bit(edge_number + 1);
      if (mode != CLEAN && j >= 0) begin
        wrong = planted_wrong(j, sample_index(edge_number + 1, j));
        fork
          begin
            #(PERIOD - 5.0);
            window_wrong = wrong;
            window       = 1'b1;
            #10.0;
            window       = 1'b0;
            window_wrong = 1'b0;
          end
        join_none
      end
    end
  end

  // ---------------------------------------------------------------------------
  // Reference schedule
  // ---------------------------------------------------------------------------

  // Expected code after rising edge n. The flipped bit, if any, is decided
  // against the comparator.
  function automatic logic [5:0] expected_code(int n, int goal, int flipped);
    logic [5:0] value;
    value = 6'b100000;
    for (int j = 0; j < 6; j++) begin
      if (n >= bit_start(j + 1)) begin
        if ((value > goal) ^ (j == flipped)) value[5 - j] = 1'b0;
        if (j < 5)                           value[4 - j] = 1'b1;
      end
    end
    return value;
  endfunction

  // ---------------------------------------------------------------------------
  // Bookkeeping
  // ---------------------------------------------------------------------------

  int passed         = 0;
  int failed         = 0;
  int reset_unknowns = 0;

  task automatic check(input bit ok, input string what);
    if (ok) begin
      passed++;
    end else begin
      failed++;
      $display("FAIL %s", what);
    end
  endtask

  function automatic int unknown_bits();
    logic [9:0] outputs;
    int         total;
    outputs = {cal, round, code, col_en, done};
    total   = 0;
    foreach (outputs[i])
      if (outputs[i] !== 1'b0 && outputs[i] !== 1'b1) total++;
    return total;
  endfunction

  // Assert reset between clock edges and check the outputs before any edge,
  // so the reset is proved asynchronous.
  task automatic apply_reset(input string when);
    int unknowns;
    @(negedge clk);
    #5.0 rst_n = 1'b0;
    #2.0;
    unknowns        = unknown_bits();
    reset_unknowns += unknowns;
    check(unknowns == 0, $sformatf("%s: %0d unknown output bits in reset", when, unknowns));
    check({cal, round, code, col_en, done} === {1'b1, 1'b1, 6'b100000, 1'b0, 1'b0},
          $sformatf("%s: reset state cal=%b round=%b code=%b col_en=%b done=%b",
                    when, cal, round, code, col_en, done));
    repeat (2) @(posedge clk);
    @(negedge clk);
    rst_n = 1'b1;
  endtask

  // ---------------------------------------------------------------------------
  // One calibration
  // ---------------------------------------------------------------------------

  // Outputs are compared with the schedule at every falling edge, which
  // covers bit order, sign, sample and decision timing, the vote and the hold
  // after release.
  task automatic calibrate(input int goal, input mode_t run_mode, input int flipped);
    int         mismatches;
    int         done_edge;
    logic [5:0] final_code;

    target      = goal;
    mode        = run_mode;
    flipped_bit = flipped;
    mismatches  = 0;
    done_edge   = -1;
    final_code  = expected_code(DONE_EDGE, goal, flipped);

    for (int n = 0; n <= DONE_EDGE + TAIL; n++) begin
      logic [5:0] want;
      logic       finished;

      if (n > 0) @(negedge clk);
      want     = expected_code(n, goal, flipped);
      finished = (n >= DONE_EDGE);

      if (done === 1'b1 && done_edge < 0) done_edge = n;
      if ({cal, round, code, col_en, done} !== {~finished, ~finished, want, finished, finished}) begin
        if (mismatches == 0)
          $display("  %s target %0d edge %0d: code=%b want %b cal=%b done=%b",
                   run_mode.name(), goal, n, code, want, cal, done);
        mismatches++;
      end
    end

    check(mismatches == 0, $sformatf("%s target %0d bit %0d: %0d cycles off the schedule",
                                     run_mode.name(), goal, flipped, mismatches));
    check(code === final_code, $sformatf("%s target %0d bit %0d: settled on %0d, not %0d",
                                         run_mode.name(), goal, flipped, code, final_code));
    check(done_edge == DONE_EDGE, $sformatf("%s target %0d: done at edge %0d, not %0d",
                                            run_mode.name(), goal, done_edge, DONE_EDGE));
  endtask

  // ---------------------------------------------------------------------------
  // Sequence
  // ---------------------------------------------------------------------------

  int outvoted_goals [6] = '{0, 17, 31, 32, 46, 63};

  initial begin
    int failures;

    // power-up, no clock edge yet
    #5.0 rst_n = 1'b0;
    #2.0;
    reset_unknowns += unknown_bits();
    check(unknown_bits() == 0, "power-up: unknown outputs in reset before any clock edge");

    // every target in each mode with the comparator right by majority
    for (mode_t m = CLEAN; m <= ONE_WRONG; m = m.next())
      for (int goal = 0; goal < 64; goal++) begin
        apply_reset($sformatf("%s run %0d", m.name(), goal));
        calibrate(goal, m, -1);
      end

    // two wrong samples of one voted bit turn its decision
    for (int flipped = 0; flipped < 6; flipped++)
      if (votes(flipped) > 1) foreach (outvoted_goals[k]) begin
        apply_reset($sformatf("outvoted bit %0d run %0d", flipped, k));
        calibrate(outvoted_goals[k], OUTVOTED, flipped);
      end

    failures = failed;
    $display("failures = %0d", failures);
    $display("reset_unknowns = %0d", reset_unknowns);
    $display("%0d passed, %0d failed", passed, failed);
    if (failed != 0) $stop(0);
    $finish(0);
  end

  // watchdog
  initial begin
    #(PERIOD * 60 * 250);
    $display("FAIL watchdog");
    $display("failures = %0d", failed + 1);
    $display("reset_unknowns = %0d", reset_unknowns);
    $display("%0d passed, %0d failed", passed, failed + 1);
    $stop(0);
  end

endmodule
