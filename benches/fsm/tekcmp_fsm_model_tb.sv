// =============================================================================
// tekcmp_fsm_model_tb.sv    Calibration FSM around the channel model
// =============================================================================

`timescale 1ns/1ps

module tekcmp_fsm_model_tb;

  localparam real PERIOD    = 50.0;
  localparam int  DONE_EDGE = 39;
  localparam real I_TH      = 10.0e-6;
  localparam real I_BIAS    = 10.0e-6;

  // model figures that the ideal code rests on
  localparam real LSB       = 125.0e-9;
  localparam real V_IN0     = 0.21;
  localparam real R_COLUMN  = 200.0e3;
  localparam real SHUNT     = V_IN0 / R_COLUMN;

  // Offsets run in half-LSB steps across the trim range and 4 LSB beyond
  // both ends. The points sit at a quarter and three quarters of each code's
  // bin, so a lost half-LSB round sink moves half of them by one code.
  localparam int  LANES     = 2 * (64 + 8);

  logic clk   = 1'b0;
  logic rst_n = 1'b1;

  always #(PERIOD / 2) clk = ~clk;

  // ---------------------------------------------------------------------------
  // Lanes
  // ---------------------------------------------------------------------------

  real        i_cells [LANES];
  logic [5:0] code    [LANES];
  logic       cal     [LANES];
  logic       round   [LANES];
  logic       col_en  [LANES];
  logic       done    [LANES];
  logic       dout    [LANES];

  function automatic real lane_offset(int lane);
    real position;
    position = (lane / 2 - 4) + (lane % 2 == 0 ? 0.25 : 0.75);
    return (position - 32.0) * LSB - SHUNT;
  endfunction

  for (genvar lane = 0; lane < LANES; lane++) begin : g_lane
    logic       cmp;
    real        i_col;

    // cells are held off until the FSM releases the column
    assign i_col = col_en[lane] ? i_cells[lane] : 0.0;

    tekcmp_cal_fsm fsm (
      .clk    (clk),
      .rst_n  (rst_n),
      .dout   (dout[lane]),
      .cal    (cal[lane]),
      .round  (round[lane]),
      .code   (code[lane]),
      .col_en (col_en[lane]),
      .done   (done[lane])
    );

    tekcmp_channel #(
      .OFFSET   (lane_offset(lane)),
      .LSB      (LSB),
      .V_IN0    (V_IN0),
      .R_COLUMN (R_COLUMN)
    ) channel (
      .i_col  (i_col),
      .i_th   (I_TH),
      .i_cal  (I_TH),
      .i_bias (I_BIAS),
      .clk    (clk),
      .rst_n  (rst_n),
      .cal    (cal[lane]),
      .round  (round[lane]),
      .code   (code[lane]),
      .cmp    (cmp),
      .dout   (dout[lane])
    );
  end

  // ---------------------------------------------------------------------------
  // Ideal code and trip
  // ---------------------------------------------------------------------------

  // During calibration the net current is LSB (code - 32) - offset - shunt,
  // and the search keeps the largest code that leaves it at or below zero.
  function automatic int ideal_code(int lane);
    real position;
    int  value;
    position = 32.0 + (lane_offset(lane) + SHUNT) / LSB;
    value    = $rtoi($floor(position));
    return value < 0 ? 0 : (value > 63 ? 63 : value);
  endfunction

  // column current at which the released channel trips
  function automatic real trip_current(int lane);
    return I_TH + lane_offset(lane) + SHUNT - LSB * ($itor(ideal_code(lane)) - 31.5);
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
      if (failed <= 20) $display("FAIL %s", what);
    end
  endtask

  function automatic int unknown_outputs();
    int total;
    total = 0;
    for (int lane = 0; lane < LANES; lane++)
      if ($isunknown(code[lane]) || $isunknown(cal[lane]) || $isunknown(round[lane]) || $isunknown(col_en[lane])
          || $isunknown(done[lane]) || $isunknown(dout[lane])) total++;
    return total;
  endfunction

  task automatic set_cells(input real delta);
    for (int lane = 0; lane < LANES; lane++) i_cells[lane] = trip_current(lane) + delta;
  endtask

  // reset between clock edges, checked before any edge
  task automatic apply_reset(input string when);
    int unknowns;
    @(negedge clk);
    #5.0 rst_n = 1'b0;
    #2.0;
    unknowns        = unknown_outputs();
    reset_unknowns += unknowns;
    check(unknowns == 0, $sformatf("%s: %0d lanes with unknown outputs in reset", when, unknowns));
    for (int lane = 0; lane < LANES; lane++)
      check(cal[lane] === 1'b1 && round[lane] === 1'b1 && col_en[lane] === 1'b0
            && done[lane] === 1'b0 && code[lane] === 6'd32,
            $sformatf("%s: lane %0d reset state cal=%b round=%b col_en=%b done=%b code=%0d",
                      when, lane, cal[lane], round[lane], col_en[lane], done[lane], code[lane]));
    repeat (2) @(posedge clk);
    @(negedge clk);
    rst_n = 1'b1;
  endtask

  // ---------------------------------------------------------------------------
  // Calibration and decisions
  // ---------------------------------------------------------------------------

  // The cells already carry the decision pattern's first level, which must
  // not reach in before col_en rises.
  task automatic calibrate(input string when);
    int done_edge [LANES];

    for (int lane = 0; lane < LANES; lane++) done_edge[lane] = -1;
    for (int n = 1; n <= DONE_EDGE + 4; n++) begin
      @(negedge clk);
      for (int lane = 0; lane < LANES; lane++) begin
        if (done[lane] === 1'b1 && done_edge[lane] < 0) done_edge[lane] = n;
        if (n < DONE_EDGE)
          check(col_en[lane] === 1'b0 && cal[lane] === 1'b1 && round[lane] === 1'b1,
                $sformatf("%s: lane %0d edge %0d col_en=%b cal=%b round=%b during calibration",
                          when, lane, n, col_en[lane], cal[lane], round[lane]));
      end
    end

    for (int lane = 0; lane < LANES; lane++) begin
      check(code[lane] === 6'(ideal_code(lane)),
            $sformatf("%s: lane %0d offset %0.1f nA settled on %0d, ideal %0d",
                      when, lane, 1.0e9 * lane_offset(lane), code[lane], ideal_code(lane)));
      check(done_edge[lane] == DONE_EDGE,
            $sformatf("%s: lane %0d done at edge %0d, not %0d", when, lane, done_edge[lane], DONE_EDGE));
      check(col_en[lane] === 1'b1 && cal[lane] === 1'b0 && round[lane] === 1'b0,
            $sformatf("%s: lane %0d not released, col_en=%b cal=%b round=%b",
                      when, lane, col_en[lane], cal[lane], round[lane]));
    end
  endtask

  // Levels about each lane's own trip, from large steps down to a quarter
  // LSB, where the model's delay is longest.
  task automatic decide(input string when);
    real step [6] = '{1.0e-6, -1.0e-6, 0.25 * LSB, -0.25 * LSB, 10.0e-6, -10.0e-6};
    foreach (step[k]) begin
      set_cells(step[k]);
      repeat (4) @(negedge clk);
      for (int lane = 0; lane < LANES; lane++)
        check(dout[lane] === (step[k] > 0.0),
              $sformatf("%s: lane %0d step %0.0f nA dout=%b", when, lane, 1.0e9 * step[k], dout[lane]));
    end
  endtask

  // ---------------------------------------------------------------------------
  // Sequence
  // ---------------------------------------------------------------------------

  initial begin
    set_cells(-10.0e-6);

    // power-up
    #5.0 rst_n = 1'b0;
    #2.0;
    reset_unknowns += unknown_outputs();
    check(unknown_outputs() == 0, "power-up: unknown outputs in reset before any clock edge");
    repeat (2) @(posedge clk);
    @(negedge clk);
    rst_n = 1'b1;

    calibrate("first");
    decide("first");

    // reset in the middle of the search, at bit 3
    set_cells(10.0e-6);
    apply_reset("idle");
    repeat (20) @(negedge clk);
    apply_reset("mid-search");
    calibrate("after mid-search reset");
    decide("after mid-search reset");

    $display("failures = %0d", failed);
    $display("reset_unknowns = %0d", reset_unknowns);
    $display("%0d passed, %0d failed", passed, failed);
    $finish(0);
  end

  // watchdog, by clock count
  initial begin
    repeat (400) @(posedge clk);
    $display("FAIL watchdog");
    $display("failures = %0d", failed + 1);
    $display("%0d passed, %0d failed", passed, failed + 1);
    $finish(0);
  end

endmodule
