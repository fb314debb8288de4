// =============================================================================
// tekcmp_cal_fsm.sv    Offset calibration by 6-bit trim search
// =============================================================================

`timescale 1ns/1ps

module tekcmp_cal_fsm #(
  parameter int CYCLES_PER_BIT = 5,    // 1 to 16
  parameter int SETTLE_CYCLES  = 0     // 0 to 15, after the 2 of the reset synchroniser
) (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       dout,
  output logic       cal,
  output logic       round,
  output logic [5:0] code,
  output logic       col_en,
  output logic       done
);

  logic [1:0] released;
  logic [3:0] count;
  logic [5:0] trial;
  logic       settling;
  logic       dout_q;
  logic [5:0] next_code;

  // Decision
  // A high dout means the trim sources too much current, so the trial bit is
  // cleared. The next trial bit is set in the same edge.
  assign next_code = (dout_q ? (code & ~trial) : code) | (trial >> 1);

  // Channel decision register
  // dout comes from the channel's own flip-flop, which may still be leaving a
  // metastable state, so it is used only after this second register.
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) dout_q <= 1'b0;
    else        dout_q <= dout;
  end

  // Reset release
  // rst_n may rise at any time against clk, so the search waits two edges for
  // a synchronised copy. The search registers hold their reset values while
  // that copy is low, and dout_q takes dout, which the channel's flip-flop
  // holds at 0 in reset, so a late release upsets neither. The two edges also
  // serve as the settling time of code 32.
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) released <= 2'b00;
    else        released <= {released[0], 1'b1};
  end

  // Search sequence
  // The count runs down to zero once per bit. Reset loads the settling
  // length, so the first zero marks edge 0 of the MSB, whose trial is already
  // applied from reset. Later zeros are decisions on the bit in trial.
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      count    <= 4'(SETTLE_CYCLES);
      trial    <= 6'b100000;
      settling <= 1'b1;
      code     <= 6'b100000;
      cal      <= 1'b1;
      round    <= 1'b1;
      col_en   <= 1'b0;
      done     <= 1'b0;
    end else if (released[1] && !done) begin
      if (count != 4'd0) begin
        count <= count - 4'd1;
      end else begin
        count <= 4'(CYCLES_PER_BIT - 1);
        if (settling) begin
          settling <= 1'b0;
        end else begin
          code  <= next_code;
          trial <= trial >> 1;

          // release after the LSB
          if (trial[0]) begin
            cal    <= 1'b0;
            round  <= 1'b0;
            col_en <= 1'b1;
            done   <= 1'b1;
          end
        end
      end
    end
  end

endmodule
