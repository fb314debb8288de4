// =============================================================================
// tekcmp_channel.sv    Real-number model of the comparator channel
// =============================================================================

`timescale 1ns/1ps

// Currents are in amperes and sink into the channel, as at the SPICE ports.
// The defaults are the typical corner's figures from the model bench on the
// extracted core, which sets them again at each corner it runs.
module tekcmp_channel #(
  parameter real OFFSET       = -1.489e-6,  // untrimmed offset at code 31.5, shunt at V_IN0 removed (A)
  parameter real LSB          = 125.7e-9,   // trim step at the nominal bias (A)
  parameter real V_IN0        = 0.3063,     // v(in) at the trip (V)
  parameter real R_IN         = 1.271e3,    // input resistance at the trip (ohm)
  parameter real R_COLUMN     = 200.0e3,    // column shunt (ohm)
  parameter real RISE_T0      = 4.345e-9,   // cmp rise delay at large overdrive (s)
  parameter real RISE_Q       = 1.730e-15,  // cmp rise delay times overdrive (s A)
  parameter real FALL_T0      = 4.372e-9,   // cmp fall delay at large overdrive (s)
  parameter real FALL_Q       = 1.704e-15,  // cmp fall delay times overdrive (s A)
  parameter real IBIAS_NOM    = 10.0e-6,    // bias current that the LSB is stated at (A)
  parameter real CLK_TO_Q     = 0.2e-9      // sg13g2_dfrbpq_1, typical Liberty, light load (s)
) (
  input  real        i_col,   // column cell current, shunt excluded
  input  real        i_th,    // threshold current
  input  real        i_cal,   // calibration current
  input  real        i_bias,  // bias current
  input  logic       clk,
  input  logic       rst_n,
  input  logic       cal,
  input  logic       round,
  input  logic [5:0] code,
  output logic       cmp,
  output logic       dout
);

  localparam real G_COLUMN = 1.0 / R_COLUMN;
  localparam real I_FLOOR  = 1.0e-12;

  // ---------------------------------------------------------------------------
  // Net current at in
  // ---------------------------------------------------------------------------

  real lsb_now;
  real i_trim;
  real i_source;
  real i_net;
  real v_in;
  logic biased;

  // The DAC's units mirror the bias, so the step scales with it. Outside half
  // to one and a half times the nominal bias the model claims nothing.
  always @* begin
    biased   = (i_bias > 0.5 * IBIAS_NOM) && (i_bias < 1.5 * IBIAS_NOM);
    lsb_now  = LSB * i_bias / IBIAS_NOM;
    i_trim   = lsb_now * ($itor(code) - 31.5) - (round ? 0.5 * lsb_now : 0.0);
    i_source = i_col + (cal ? i_cal : 0.0) - i_th + i_trim - OFFSET - V_IN0 * G_COLUMN;

    // The shunt current follows v(in), which moves with the net current
    // through R_IN, so the loop is solved in closed form.
    i_net    = i_source / (1.0 + R_IN * G_COLUMN);
    v_in     = V_IN0 + R_IN * i_net;
  end

  // ---------------------------------------------------------------------------
  // Decision delay
  // ---------------------------------------------------------------------------

  // td = T0 + Q / |overdrive|, counted from the crossing. A change of the
  // overdrive before cmp has moved reschedules the edge from the same
  // crossing, and a return across the trip cancels it.
  logic    goal = 1'b0;
  realtime crossed;
  int      serial = 0;

  function automatic real delay_of(input logic rising, input real overdrive);
    real magnitude;
    magnitude = (overdrive < 0.0 ? -overdrive : overdrive);
    if (magnitude < I_FLOOR) magnitude = I_FLOOR;
    return rising ? RISE_T0 + RISE_Q / magnitude : FALL_T0 + FALL_Q / magnitude;
  endfunction

  initial cmp = 1'b0;

  always @(i_net or biased) begin
    if (!biased) begin
      serial = serial + 1;
      cmp    = 1'bx;
      goal   = 1'bx;
    end else begin
      if ((i_net > 0.0) !== goal) begin
        goal    = (i_net > 0.0);
        crossed = $realtime;
      end
      serial = serial + 1;
      if (cmp !== goal) schedule(serial, goal, crossed + 1.0e9 * delay_of(goal, i_net));
    end
  end

  task automatic schedule(input int ticket, input logic level, input realtime due);
    fork
      begin
        if (due > $realtime) #(due - $realtime);
        if (ticket == serial) cmp = level;
      end
    join_none
  endtask

  // ---------------------------------------------------------------------------
  // Sampling flip-flop
  // ---------------------------------------------------------------------------

  always @(posedge clk or negedge rst_n) begin
    if (!rst_n) dout <= #(1.0e9 * CLK_TO_Q) 1'b0;
    else        dout <= #(1.0e9 * CLK_TO_Q) cmp;
  end

endmodule
