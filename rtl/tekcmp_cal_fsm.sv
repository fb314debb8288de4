// =============================================================================
// tekcmp_cal_fsm.sv    Offset calibration by 6-bit trim search
// =============================================================================

`timescale 1ns/1ps

module tekcmp_cal_fsm #(
  parameter int SETTLE_CYCLES = 0,  // 0 to 15, after the 2 of the reset synchroniser
  parameter int SETTLE_COARSE = 3,  // edge of the first sample, bits 5 and 4
  parameter int SETTLE_FINE   = 2,  // the same, bits 3 to 0
  parameter int VOTES         = 3   // samples of bits 5 and 3 to 0, odd, 1 to 7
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
  logic [2:0] highs;
  logic [3:0] tally;
  logic       high;
  logic [5:0] next_code;

  // ---------------------------------------------------------------------------
  // Bit schedule
  // ---------------------------------------------------------------------------

  // Each bit starts at edge 0 with its trial code. The channel's flip-flop
  // samples cmp on consecutive edges from the bit's first sample edge, and
  // the noise at the input can turn any one sample. A sample reaches dout_q
  // two edges later, so the decision falls two edges after the last sample.
  // The 2 uA step into bit 4 settles on b only after three cycles at ss_hot,
  // and so does the bias after a short reset, so bits 5 and 4 are sampled
  // from edge 3. The steps into bits 3 to 0 are 1 uA or less and are sampled
  // from edge 2. Bit 4 keeps one sample to stay within 40 cycles, because
  // its trials lie 2 uA from mid-scale, where few channels need it.
  function automatic int samples_of(input logic [5:0] bit_mask);
    return bit_mask[4] ? 1 : VOTES;
  endfunction

  function automatic logic [3:0] last_count(input logic [5:0] bit_mask);
    int first_edge;
    first_edge = (bit_mask[5] || bit_mask[4]) ? SETTLE_COARSE : SETTLE_FINE;
    return 4'(first_edge + samples_of(bit_mask));
  endfunction

  // Decision
  // A high dout means the trim sources too much current, so the trial bit is
  // cleared when most samples of the bit read high. The next trial bit is set
  // in the same edge.
  assign tally     = 4'(highs) + 4'(dout_q);
  assign high      = (2 * int'(tally)) > samples_of(trial);
  assign next_code = (high ? (code & ~trial) : code) | (trial >> 1);

  // ---------------------------------------------------------------------------
  // Channel decision register
  // ---------------------------------------------------------------------------

  // dout comes from the channel's own flip-flop, which may still be leaving a
  // metastable state, so it is used only after this second register.
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) dout_q <= 1'b0;
    else        dout_q <= dout;
  end

  // ---------------------------------------------------------------------------
  // Reset release
  // ---------------------------------------------------------------------------

  // rst_n may rise at any time against clk, so the search waits two edges for
  // a synchronised copy. The search registers hold their reset values while
  // that copy is low, and dout_q takes dout, which the channel's flip-flop
  // holds at 0 in reset, so a late release upsets neither. The two edges also
  // serve as the settling time of code 32.
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) released <= 2'b00;
    else        released <= {released[0], 1'b1};
  end

  // ---------------------------------------------------------------------------
  // Search sequence
  // ---------------------------------------------------------------------------

  // The count runs down to zero once per bit. Reset loads the settling
  // length, so the first zero marks edge 0 of the MSB, whose trial is already
  // applied from reset. Later zeros are decisions on the bit in trial, and
  // the samples of a voted bit are counted on the edges just before.
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      count    <= 4'(SETTLE_CYCLES);
      trial    <= 6'b100000;
      settling <= 1'b1;
      highs    <= 3'd0;
      code     <= 6'b100000;
      cal      <= 1'b1;
      round    <= 1'b1;
      col_en   <= 1'b0;
      done     <= 1'b0;
    end else if (released[1] && !done) begin
      if (count != 4'd0) begin
        count <= count - 4'd1;
        if (!settling && int'(count) < samples_of(trial))
          highs <= highs + 3'(dout_q);
      end else if (settling) begin
        settling <= 1'b0;
        count    <= last_count(trial);
      end else begin
        code  <= next_code;
        trial <= trial >> 1;
        count <= last_count(trial >> 1);
        highs <= 3'd0;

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

endmodule
