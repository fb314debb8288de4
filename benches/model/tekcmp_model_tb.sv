// =============================================================================
// tekcmp_model_tb.sv    Channel model under the delay bench's steps
// =============================================================================

`timescale 1ns/1ps

module tekcmp_model_tb #(
  parameter real OFFSET     = -1.489e-6,
  parameter real LSB        = 125.7e-9,
  parameter real V_IN0      = 0.3063,
  parameter real R_IN       = 1.271e3,
  parameter real RISE_T0    = 2.7e-9,
  parameter real RISE_TAU   = 5.0e-9,
  parameter real FALL_T0    = 2.7e-9,
  parameter real FALL_TAU   = 5.0e-9,
  parameter real I_TH       = 10.0e-6,
  parameter real I_START    = 1.2e-6,     // start of each step, other side of the trip (A)
  parameter real I_STEP     = 2.0e-6,     // step size (A)
  parameter real HOLD_NS    = 300.0
);

  real        i_col  = 0.0;
  real        i_th   = I_TH;
  real        i_cal  = 10.0e-6;
  real        i_bias = 10.0e-6;
  logic       clk    = 1'b0;
  logic       rst_n  = 1'b1;
  logic       cal    = 1'b0;
  logic       round  = 1'b1;
  logic [5:0] code   = 6'd32;
  logic       cmp;
  logic       dout;

  tekcmp_channel #(
    .OFFSET  (OFFSET),
    .LSB     (LSB),
    .V_IN0   (V_IN0),
    .R_IN    (R_IN),
    .RISE_T0 (RISE_T0),
    .RISE_TAU (RISE_TAU),
    .FALL_T0 (FALL_T0),
    .FALL_TAU (FALL_TAU)
  ) dut (
    .i_col, .i_th, .i_cal, .i_bias, .clk, .rst_n, .cal, .round, .code, .cmp, .dout
  );

  always #25 clk = ~clk;

  // ---------------------------------------------------------------------------
  // Waveform table
  // ---------------------------------------------------------------------------

  // Each change is written as the old and the new row at one time, so the
  // table reads as the held waveform it is. An unknown cmp is written as x,
  // which the reader refuses.
  integer trace;
  real    col_shown;
  logic   cmp_shown;
  bit     logging = 1'b0;

  function automatic string as_level(input logic level);
    if (level === 1'b1) return "1";
    if (level === 1'b0) return "0";
    return "x";
  endfunction

  task automatic show;
    $fdisplay(trace, "%.12e %.12e %s", $realtime * 1.0e-9, i_col, as_level(cmp));
  endtask

  always @(i_col or cmp) begin
    if (logging) begin
      $fdisplay(trace, "%.12e %.12e %s", $realtime * 1.0e-9, col_shown, as_level(cmp_shown));
      $fdisplay(trace, "%.12e %.12e %s", $realtime * 1.0e-9, i_col, as_level(cmp));
    end
    col_shown = i_col;
    cmp_shown = cmp;
  end

  // ---------------------------------------------------------------------------
  // Trip and steps
  // ---------------------------------------------------------------------------

  string  table_path;
  string  figures_path;
  integer figures;
  real    low;
  real    high;
  real    trip;
  real    rise_at;
  real    fall_at;

  initial begin
    if (!$value$plusargs("table=%s", table_path) || !$value$plusargs("figures=%s", figures_path)) begin
      $display("tekcmp_model_tb: +table= and +figures= are needed");
      $fatal(1);
    end

    // model's own trip, by bisection on the sign of its net input current
    low  = 0.0;
    high = 40.0e-6;
    repeat (60) begin
      i_col = 0.5 * (low + high);
      #0.001;
      if (dut.i_net > 0.0) high = i_col;
      else                 low  = i_col;
    end
    trip = 0.5 * (low + high);

    trace   = $fopen(table_path, "w");
    $fdisplay(trace, "time i_col cmp");
    i_col   = trip - I_START;
    #(0.5 * HOLD_NS);
    logging = 1'b1;
    show;
    #(0.5 * HOLD_NS);

    // rising edge, then falling edge from the far side
    rise_at = $realtime * 1.0e-9;
    i_col   = trip - I_START + I_STEP;
    #(HOLD_NS);
    i_col   = trip + I_START;
    #(HOLD_NS);
    fall_at = $realtime * 1.0e-9;
    i_col   = trip + I_START - I_STEP;
    #(HOLD_NS);
    show;
    logging = 1'b0;
    $fclose(trace);

    figures = $fopen(figures_path, "w");
    $fdisplay(figures, "trip_a = %.12e", trip);
    $fdisplay(figures, "rise_step_s = %.12e", rise_at);
    $fdisplay(figures, "fall_step_s = %.12e", fall_at);
    $fdisplay(figures, "hold_s = %.12e", HOLD_NS * 1.0e-9);
    $fclose(figures);
    $finish;
  end

endmodule
