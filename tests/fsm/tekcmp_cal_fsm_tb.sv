// =============================================================================
// tekcmp_cal_fsm_tb.sv    Calibration FSM against a channel model
// =============================================================================

`timescale 1ns/1ps

module tekcmp_cal_fsm_tb;

  localparam real PERIOD    = 50.0;
  localparam int  SETTLE    = 2;
  localparam int  CYCLES    = 5;
  localparam int  DONE_EDGE = SETTLE + 6 * CYCLES + 1;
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
  // Channel model
  // ---------------------------------------------------------------------------

  // The trip point lies half an LSB above target, so the search must settle
  // on target itself.
  int   target;
  bit   stress;
  logic window = 1'b0;
  logic settled;
  logic comparator;
  logic channel_q;

  assign settled    = (code > target);
  assign comparator = (stress && !window) ? ~settled : settled;
  assign dout       = channel_q;

  always @(posedge clk) channel_q <= #1 comparator;

  // Under stress the comparator is right only for 5 ns either side of edge 3
  // of each bit. The channel flip-flop then shows the right dout from edge 3
  // to edge 4 alone, and the wrong one from edge 4 until the next edge 3.
  int edge_number = 0;

  always @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      edge_number = 0;
    end else begin
      edge_number = edge_number + 1;
      if (stress && edge_number >= SETTLE + 3 && edge_number < DONE_EDGE
          && (edge_number - SETTLE - 3) % CYCLES == 0)
        fork
          begin
            #(PERIOD - 5.0) window = 1'b1;
            #10.0           window = 1'b0;
          end
        join_none
    end
  end

  // ---------------------------------------------------------------------------
  // Reference schedule
  // ---------------------------------------------------------------------------

  // Expected code after rising edge n, counted from 1 after release.
  function automatic logic [5:0] expected_code(int n, int goal);
    logic [5:0] value;
    value = 6'b100000;
    for (int j = 0; j < 6; j++) begin
      if (n >= SETTLE + 1 + CYCLES * (j + 1)) begin
        if (value > goal) value[5 - j] = 1'b0;
        if (j < 5)        value[4 - j] = 1'b1;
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
  // covers bit order, sign, decision timing and the hold after release.
  task automatic calibrate(input int goal, input bit stressed);
    int    mismatches;
    int    done_edge;
    string mode;

    mode       = stressed ? "stress" : "clean";
    target     = goal;
    stress     = stressed;
    mismatches = 0;
    done_edge  = -1;

    for (int n = 0; n <= DONE_EDGE + TAIL; n++) begin
      logic [5:0] want;
      logic       finished;

      if (n > 0) @(negedge clk);
      want     = expected_code(n, goal);
      finished = (n >= DONE_EDGE);

      if (done === 1'b1 && done_edge < 0) done_edge = n;
      if ({cal, round, code, col_en, done} !== {~finished, ~finished, want, finished, finished}) begin
        if (mismatches == 0)
          $display("  %s target %0d edge %0d: code=%b want %b cal=%b done=%b",
                   mode, goal, n, code, want, cal, done);
        mismatches++;
      end
    end

    check(mismatches == 0, $sformatf("%s target %0d: %0d cycles off the schedule", mode, goal, mismatches));
    check(code === 6'(goal), $sformatf("%s target %0d: settled on %0d", mode, goal, code));
    check(done_edge == DONE_EDGE, $sformatf("%s target %0d: done at edge %0d, not %0d",
                                            mode, goal, done_edge, DONE_EDGE));
  endtask

  // ---------------------------------------------------------------------------
  // Sequence
  // ---------------------------------------------------------------------------

  initial begin
    int failures;

    // power-up, no clock edge yet
    #5.0 rst_n = 1'b0;
    #2.0;
    reset_unknowns += unknown_bits();
    check(unknown_bits() == 0, "power-up: unknown outputs in reset before any clock edge");

    for (int stressed = 0; stressed < 2; stressed++)
      for (int goal = 0; goal < 64; goal++) begin
        apply_reset($sformatf("run %0d", stressed * 64 + goal));
        calibrate(goal, stressed[0]);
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
    #(PERIOD * 200 * 64);
    $display("FAIL watchdog");
    $display("failures = %0d", failed + 1);
    $display("reset_unknowns = %0d", reset_unknowns);
    $display("%0d passed, %0d failed", passed, failed + 1);
    $stop(0);
  end

endmodule
