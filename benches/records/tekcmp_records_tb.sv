// =============================================================================
// tekcmp_records_tb.sv    Long records on the channel model
// =============================================================================

`timescale 1ns/1ps

module tekcmp_records_tb #(
  parameter int  MODE     = 0,          // 0 residual over draws, 1 trim transfer
  parameter int  DRAWS    = 1000,
  parameter int  SEED     = 1,
  parameter real MEAN     = 0.0,        // untrimmed offset, mean (A)
  parameter real SIGMA    = 0.7e-6,     // untrimmed offset, sigma (A)
  parameter real LSB      = 125.0e-9,
  parameter real V_IN0    = 0.21,
  parameter real R_IN     = 1.5e3,
  parameter real R_COLUMN = 200.0e3,
  parameter real RISE_T0  = 2.7e-9,
  parameter real RISE_TAU = 5.0e-9,
  parameter real FALL_T0  = 2.7e-9,
  parameter real FALL_TAU = 5.0e-9
);

  localparam real PERIOD = 50.0;
  localparam real I_TH   = 10.0e-6;
  localparam real LIMIT  = 200.0e-9;

  logic       clk   = 1'b0;
  logic       rst_n = 1'b1;
  real        i_th  = I_TH;
  real        i_cells;
  real        i_col;
  logic       use_fsm = 1'b1;
  logic [5:0] bench_code = 6'd32;

  logic       cal, round, col_en, done, cmp, dout;
  logic       fsm_cal, fsm_round;
  logic [5:0] fsm_code, code;

  always #(PERIOD / 2) clk = ~clk;

  // ---------------------------------------------------------------------------
  // FSM and channel
  // ---------------------------------------------------------------------------

  assign code  = use_fsm ? fsm_code  : bench_code;
  assign cal   = use_fsm ? fsm_cal   : 1'b0;
  assign round = use_fsm ? fsm_round : 1'b0;
  assign i_col = (col_en || !use_fsm) ? i_cells : 0.0;

  tekcmp_cal_fsm fsm (
    .clk    (clk),
    .rst_n  (rst_n),
    .dout   (dout),
    .cal    (fsm_cal),
    .round  (fsm_round),
    .code   (fsm_code),
    .col_en (col_en),
    .done   (done)
  );

  // The model's own offset is set to cancel the shunt at V_IN0, so a draw
  // enters as a shift of the threshold current alone. Calibration cannot
  // tell the two apart.
  tekcmp_channel #(
    .OFFSET   (-V_IN0 / R_COLUMN),
    .LSB      (LSB),
    .V_IN0    (V_IN0),
    .R_IN     (R_IN),
    .R_COLUMN (R_COLUMN),
    .RISE_T0  (RISE_T0),
    .RISE_TAU (RISE_TAU),
    .FALL_T0  (FALL_T0),
    .FALL_TAU (FALL_TAU)
  ) channel (
    .i_col  (i_col),
    .i_th   (i_th),
    .i_cal  (I_TH),
    .i_bias (10.0e-6),
    .clk    (clk),
    .rst_n  (rst_n),
    .cal    (cal),
    .round  (round),
    .code   (code),
    .cmp    (cmp),
    .dout   (dout)
  );

  // ---------------------------------------------------------------------------
  // Trip by bisection
  // ---------------------------------------------------------------------------

  // Each step waits 5 us, many time constants of b.
  task automatic find_trip(output real trip);
    real low, high;
    low  = I_TH - 6.0e-6;
    high = I_TH + 6.0e-6;
    repeat (16) begin
      i_cells = 0.5 * (low + high);
      repeat (100) @(negedge clk);
      if (dout === 1'b1)      high = i_cells;
      else if (dout === 1'b0) low  = i_cells;
      else begin
        $display("error: dout unknown at %0.1f nA", 1.0e9 * i_cells);
        $finish(1);
      end
    end
    trip = 0.5 * (low + high);
  endtask

  // ---------------------------------------------------------------------------
  // Records
  // ---------------------------------------------------------------------------

  int seed = SEED;

  initial begin
    int  over, clamped, draw_pa;
    real trip, residual, worst, draw;
    real trim [64];

    worst   = 0.0;
    over    = 0;
    clamped = 0;
    i_cells = 0.0;

    if (MODE == 0) begin
      for (int n = 0; n < DRAWS; n++) begin
        draw_pa = $dist_normal(seed, $rtoi(MEAN * 1.0e12), $rtoi(SIGMA * 1.0e12));
        draw    = 1.0e-12 * draw_pa;
        i_th    = I_TH + draw;
        i_cells = 0.0;

        @(negedge clk) rst_n = 1'b0;
        @(negedge clk) rst_n = 1'b1;
        wait (done === 1'b1);
        find_trip(trip);

        residual = trip - I_TH;
        if (residual > worst || -residual > worst) worst = (residual < 0.0 ? -residual : residual);
        if (residual > LIMIT || residual < -LIMIT) over++;
        if (fsm_code == 6'd0 || fsm_code == 6'd63) clamped++;
        $display("draw %0d untrimmed_na %0.1f code %0d residual_na %0.2f",
                 n, 1.0e9 * draw, fsm_code, 1.0e9 * residual);
      end
      $display("residual_worst_na = %0.2f", 1.0e9 * worst);
      $display("residual_over_limit = %0d", over);
      $display("codes_at_end = %0d", clamped);
      $display("draws = %0d", DRAWS);
    end else begin
      use_fsm = 1'b0;
      for (int c = 0; c < 64; c++) begin
        bench_code = 6'(c);
        find_trip(trip);
        trim[c] = I_TH - trip;
        $display("code %0d trim_na %0.2f", c, 1.0e9 * trim[c]);
      end
      $display("lsb_na = %0.3f", 1.0e9 * (trim[63] - trim[0]) / 63.0);
      $display("zero_code_na = %0.2f", 1.0e9 * 0.5 * (trim[31] + trim[32]));
    end
    $finish(0);
  end

endmodule
