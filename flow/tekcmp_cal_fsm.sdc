# =============================================================================
# tekcmp_cal_fsm.sdc    Timing constraints of the calibration FSM
# =============================================================================

current_design tekcmp_cal_fsm

# -----------------------------------------------------------------------------
# Clock
# -----------------------------------------------------------------------------

set period 50.0

create_clock -name clk -period $period [get_ports clk]

# margin for jitter and the channel-level clock wiring
set_clock_uncertainty -setup 0.2  [get_clocks clk]
set_clock_uncertainty -hold  0.05 [get_clocks clk]
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [get_ports clk]

# Read again after the tree is built, when the clock must stay propagated.
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
    set_propagated_clock [all_clocks]
}

# -----------------------------------------------------------------------------
# Derate
# -----------------------------------------------------------------------------

set_timing_derate -early 0.95
set_timing_derate -late  1.05

# -----------------------------------------------------------------------------
# Inputs
# -----------------------------------------------------------------------------

# dout leaves the channel's sg13g2_dfrbpq_1 on the same raw clock edge that
# enters this tree, so its earliest arrival is that flip-flop's clock-to-output
# time (0.1 ns at the fast corner, small load). rst_n is timed as a clocked
# input as well, so recovery and removal are checked for a release in the
# first quarter of the period, as in the channel bench (10 ns after a rising
# edge). A release at any other time is safe, because the search waits for
# the FSM's own two-stage synchroniser.
set_driving_cell -lib_cell sg13g2_dfrbpq_1 -from_pin CLK -pin Q [get_ports dout]
set_driving_cell -lib_cell sg13g2_buf_1 -pin X [get_ports rst_n]

set_input_delay -clock clk -max [expr {0.25 * $period}] [get_ports {dout rst_n}]
set_input_delay -clock clk -min 0.1                     [get_ports {dout rst_n}]

# -----------------------------------------------------------------------------
# Outputs
# -----------------------------------------------------------------------------

set outputs [get_ports {cal round code[*] col_en done}]

# cal, round and the code each drive one sg13g2_buf_1 (2.5 fF) in the channel,
# and col_en and done leave the channel, so they get twice the wire. The trim
# DAC and the gain stage settle for three cycles before the decision is
# sampled, so a quarter of the period is ample for the wiring outside.
set_load 0.010 [get_ports {cal round code[*]}]
set_load 0.020 [get_ports {col_en done}]

set_output_delay -clock clk -max [expr {0.25 * $period}] $outputs
set_output_delay -clock clk -min 0.0                     $outputs
