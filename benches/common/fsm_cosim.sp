* =============================================================================
* fsm_cosim.sp    Calibration FSM in co-simulation, or static levels
* =============================================================================

* The including bench sets usefsm before the include: 1 runs the compiled FSM
* under d_cosim, 0 the static levels. A d_cosim instance cannot run again after
* reset, so a bench that goes on after its transient sets usefsm=0 and the
* static values by alterparam before its reset.
.param code_static   = 32
.param cal_static    = 0
.param round_static  = 0
.param col_en_static = 1
.param done_static   = 1

.if (usefsm == 1)

* ----------------------------------------------------------------------------
* Co-simulation
* ----------------------------------------------------------------------------

* Inputs and outputs follow the port order of tekcmp_cal_fsm, code MSB first.
afsm_in  [clk rst_n dout fsm_start] [fsm_clk_d fsm_reset_d fsm_dout_d fsm_start_d] fsm_adc

* The shim sets every FSM input to 0 before the Verilog processes start, so a
* bench that holds rst_n low from time 0 gives no reset edge, and the outputs
* stay unknown until the first clock edge. rst_n is therefore held high for
* the first nanosecond to make a falling edge.
vfsm_start fsm_start 0 pwl(0 {vdd} 1n {vdd} 1.1n 0)
afsm_por [fsm_reset_d fsm_start_d] fsm_rst_n_d fsm_or
afsm     [fsm_clk_d fsm_rst_n_d fsm_dout_d]
+        [fsm_cal_d fsm_round_d fsm_code5_d fsm_code4_d fsm_code3_d fsm_code2_d fsm_code1_d fsm_code0_d fsm_col_en_d fsm_done_d]
+        fsm_logic
afsm_out [fsm_cal_d fsm_round_d fsm_code5_d fsm_code4_d fsm_code3_d fsm_code2_d fsm_code1_d fsm_code0_d fsm_col_en_d fsm_done_d]
+        [fsm_cal fsm_round fsm_code5 fsm_code4 fsm_code3 fsm_code2 fsm_code1 fsm_code0 fsm_col_en fsm_done]
+        fsm_dac

* Bridge delays default to 1 ns. They are cut to the order of a kit
* flip-flop's clock-to-output delay, and the edges to 100 ps.
.model fsm_or    d_or       rise_delay=1p fall_delay=1p
.model fsm_adc   adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=50p fall_delay=50p
.model fsm_logic d_cosim    simulation="ivlng" sim_args=["$ROOT/build/tekcmp_cal_fsm.vvp"] delay=100p
.model fsm_dac   dac_bridge out_low=0 out_high={vdd} t_rise=100p t_fall=100p

.else

* ----------------------------------------------------------------------------
* Static levels
* ----------------------------------------------------------------------------

vfsm_cal    fsm_cal    0 {vdd * cal_static}
vfsm_round  fsm_round  0 {vdd * round_static}
vfsm_code5  fsm_code5  0 {vdd * (floor(code_static / 32) - 2 * floor(code_static / 64))}
vfsm_code4  fsm_code4  0 {vdd * (floor(code_static / 16) - 2 * floor(code_static / 32))}
vfsm_code3  fsm_code3  0 {vdd * (floor(code_static / 8)  - 2 * floor(code_static / 16))}
vfsm_code2  fsm_code2  0 {vdd * (floor(code_static / 4)  - 2 * floor(code_static / 8))}
vfsm_code1  fsm_code1  0 {vdd * (floor(code_static / 2)  - 2 * floor(code_static / 4))}
vfsm_code0  fsm_code0  0 {vdd * (floor(code_static)      - 2 * floor(code_static / 2))}
vfsm_col_en fsm_col_en 0 {vdd * col_en_static}
vfsm_done   fsm_done   0 {vdd * done_static}

.endif
