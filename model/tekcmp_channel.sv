// =============================================================================
// tekcmp_channel.sv    Real-number model of the comparator channel
// =============================================================================

`timescale 1ns/1ps

// Currents are in amperes and sink into the channel, as at the SPICE ports.
// The defaults are the typical corner's figures from the model bench on the
// extracted core, which sets them again at each corner it runs.
module tekcmp_channel #(
  parameter real OFFSET       = -1.434e-6,  // untrimmed offset at code 31.5, shunt at V_IN0 removed (A)
  parameter real LSB          = 125.7e-9,   // trim step at the nominal bias (A)
  parameter real V_IN0        = 0.3064,     // v(in) at the trip (V)
  parameter real R_IN         = 1.257e3,    // input resistance at the trip (ohm)
  parameter real R_COLUMN     = 200.0e3,    // column shunt (ohm)
  parameter real RISE_T0      = 2.919e-9,   // gain chain delay, rising cmp (s)
  parameter real RISE_TAU     = 2.923e-9,   // time constant of b, rising (s)
  parameter real FALL_T0      = 2.948e-9,   // gain chain delay, falling cmp (s)
  parameter real FALL_TAU     = 2.997e-9,   // time constant of b, falling (s)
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
  // Node b and the decision
  // ---------------------------------------------------------------------------

  // b is a first-order node. Its level, counted in amperes at in, relaxes
  // towards the net current with a time constant, so a step from i0 to i1
  // crosses the trip after tau ln((i0 - i1) / -i1). cmp follows the sign of
  // b after the gain chain's delay T0.
  real     level  = 0.0;
  real     target = 0.0;
  realtime moved  = 0.0;
  int      serial  = 0;

  function automatic real tau_towards(input real from, input real to);
    return (to > from) ? RISE_TAU : FALL_TAU;
  endfunction

  initial cmp = 1'b0;

  always @(i_net or biased) begin
    real tau;

    // level now, under the old target
    tau    = tau_towards(level, target);
    level  = target + (level - target) * $exp(-1.0e-9 * ($realtime - moved) / tau);
    moved  = $realtime;
    target = i_net;
    serial = serial + 1;

    if (!biased) begin
      cmp = 1'bx;
    end else if ((target > 0.0) != (level > 0.0) && target != 0.0) begin
      tau = tau_towards(level, target);
      schedule_crossing(serial, target > 0.0, 1.0e9 * tau * $ln((level - target) / -target));
    end
  end

  // A crossing is cancelled when the net current moves before it.
  task automatic schedule_crossing(input int ticket, input logic rising, input real after_ns);
    fork
      begin
        #(after_ns);
        if (ticket == serial) cmp <= #(1.0e9 * (rising ? RISE_T0 : FALL_T0)) rising;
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
