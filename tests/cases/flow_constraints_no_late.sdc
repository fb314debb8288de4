###############################################################################
# Created by write_sdc
# Fri Dec 25 14:10:16 2026
###############################################################################
current_design tekcmp_cal_fsm
###############################################################################
# Timing Constraints
###############################################################################
create_clock -name clk -period 50.0000 [get_ports {clk}]
set_clock_uncertainty -setup 0.2000 clk
set_clock_uncertainty -hold 0.0500 clk
set_propagated_clock [get_clocks {clk}]
set_input_delay 0.1000 -clock [get_clocks {clk}] -min -add_delay [get_ports {dout}]
set_input_delay 12.5000 -clock [get_clocks {clk}] -max -add_delay [get_ports {dout}]
set_input_delay 0.1000 -clock [get_clocks {clk}] -min -add_delay [get_ports {rst_n}]
set_input_delay 12.5000 -clock [get_clocks {clk}] -max -add_delay [get_ports {rst_n}]
set_output_delay 0.0000 -clock [get_clocks {clk}] -min -add_delay [get_ports {cal}]
set_output_delay 12.5000 -clock [get_clocks {clk}] -max -add_delay [get_ports {cal}]
set_output_delay 0.0000 -clock [get_clocks {clk}] -min -add_delay [get_ports {code[0]}]
set_output_delay 12.5000 -clock [get_clocks {clk}] -max -add_delay [get_ports {code[0]}]
set_output_delay 0.0000 -clock [get_clocks {clk}] -min -add_delay [get_ports {code[1]}]
set_output_delay 12.5000 -clock [get_clocks {clk}] -max -add_delay [get_ports {code[1]}]
set_output_delay 0.0000 -clock [get_clocks {clk}] -min -add_delay [get_ports {code[2]}]
set_output_delay 12.5000 -clock [get_clocks {clk}] -max -add_delay [get_ports {code[2]}]
set_output_delay 0.0000 -clock [get_clocks {clk}] -min -add_delay [get_ports {code[3]}]
set_output_delay 12.5000 -clock [get_clocks {clk}] -max -add_delay [get_ports {code[3]}]
set_output_delay 0.0000 -clock [get_clocks {clk}] -min -add_delay [get_ports {code[4]}]
set_output_delay 12.5000 -clock [get_clocks {clk}] -max -add_delay [get_ports {code[4]}]
set_output_delay 0.0000 -clock [get_clocks {clk}] -min -add_delay [get_ports {code[5]}]
set_output_delay 12.5000 -clock [get_clocks {clk}] -max -add_delay [get_ports {code[5]}]
set_output_delay 0.0000 -clock [get_clocks {clk}] -min -add_delay [get_ports {col_en}]
set_output_delay 12.5000 -clock [get_clocks {clk}] -max -add_delay [get_ports {col_en}]
set_output_delay 0.0000 -clock [get_clocks {clk}] -min -add_delay [get_ports {done}]
set_output_delay 12.5000 -clock [get_clocks {clk}] -max -add_delay [get_ports {done}]
set_output_delay 0.0000 -clock [get_clocks {clk}] -min -add_delay [get_ports {round}]
set_output_delay 12.5000 -clock [get_clocks {clk}] -max -add_delay [get_ports {round}]
###############################################################################
# Environment
###############################################################################
set_load -pin_load 0.0100 [get_ports {cal}]
set_load -pin_load 0.0200 [get_ports {col_en}]
set_load -pin_load 0.0200 [get_ports {done}]
set_load -pin_load 0.0100 [get_ports {round}]
set_load -pin_load 0.0100 [get_ports {code[5]}]
set_load -pin_load 0.0100 [get_ports {code[4]}]
set_load -pin_load 0.0100 [get_ports {code[3]}]
set_load -pin_load 0.0100 [get_ports {code[2]}]
set_load -pin_load 0.0100 [get_ports {code[1]}]
set_load -pin_load 0.0100 [get_ports {code[0]}]
set_driving_cell -lib_cell sg13g2_buf_4 -pin {X} -input_transition_rise 0.0000 -input_transition_fall 0.0000 [get_ports {clk}]
set_driving_cell -lib_cell sg13g2_dfrbpq_1 -from_pin {CLK} -pin {Q} -input_transition_rise 0.0000 -input_transition_fall 0.0000 [get_ports {dout}]
set_driving_cell -lib_cell sg13g2_buf_1 -pin {X} -input_transition_rise 0.0000 -input_transition_fall 0.0000 [get_ports {rst_n}]
set_timing_derate -early 0.9500
###############################################################################
# Design Rules
###############################################################################
