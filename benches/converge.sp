converge: calibration with the needed code near either end of the range
* =============================================================================
* converge.sp    Calibration near the ends of the trim range
* =============================================================================

.param usefsm = 0
.include common/fsm_cosim.sp
.include common/rig.sp

* two calibrations, reset released at 100 ns and again at 2100 ns
vrst    rst_src 0 pwl(0 0 100n 0 100.2n {vdd} 2000n {vdd} 2000.2n 0 2100n 0 2100.2n {vdd})
rrst    rst_src rst_n 1k

icol    col_ref 0 dc 0
xcol    col_src col_ref vddb tb_isource
vcol    col_src in 0
rsh     in 0 200k
csh     in 0 100f

* Injection into in: a source of 5 uA plus the wanted current against a fixed
* 5 uA sink, so either sign can be reached.
.param inj_dc = 0 inj_low = 0 inj_high = 0
iinj    inj_ref 0 dc {5u + inj_dc} pwl(0 {5u + inj_low} 2000n {5u + inj_low} 2000.5n {5u + inj_high})
xinj    inj_src inj_ref vddb tb_isource
vinj    inj_src in 0
isnk    vddb snk_ref 5u
xsnk    in snk_ref 0 tb_isink

.control
* needed trim and LSB, from sweeps at static codes
alterparam code_static = 32
alterparam round_static = 1
reset
dc icol 4u 18u 0.005u
meas dc trip_zero find i(vcol) when v(cmp)=v(half)
meas dc threshold find i(vith) when v(cmp)=v(half)
set needed = "$&trip_zero - $&threshold"
alterparam round_static = 0
alterparam code_static = 16
reset
dc icol 4u 18u 0.005u
meas dc trip_16 find i(vcol) when v(cmp)=v(half)
set trip_16 = $&trip_16
alterparam code_static = 48
reset
dc icol 4u 18u 0.005u
meas dc trip_48 find i(vcol) when v(cmp)=v(half)
let lsb = ($trip_16 - trip_48) / 32
let lsb_na = lsb * 1e9
let inj_low_value  = ($needed) - (1 - 31.5) * lsb
let inj_high_value = ($needed) - (62 - 31.5) * lsb
set lsb_value = $&lsb
set inj_low_value = $&inj_low_value
set inj_high_value = $&inj_high_value
print lsb_na inj_low_value inj_high_value

* two calibrations with the FSM
alterparam usefsm = 1
alterparam inj_low = $inj_low_value
alterparam inj_high = $inj_high_value
reset
tran 0.2n 3900n
meas tran level find v(half) at=1880n
meas tran low5 find v(fsm_code5) at=1880n
meas tran low4 find v(fsm_code4) at=1880n
meas tran low3 find v(fsm_code3) at=1880n
meas tran low2 find v(fsm_code2) at=1880n
meas tran low1 find v(fsm_code1) at=1880n
meas tran low0 find v(fsm_code0) at=1880n
meas tran high5 find v(fsm_code5) at=3880n
meas tran high4 find v(fsm_code4) at=3880n
meas tran high3 find v(fsm_code3) at=3880n
meas tran high2 find v(fsm_code2) at=3880n
meas tran high1 find v(fsm_code1) at=3880n
meas tran high0 find v(fsm_code0) at=3880n
let code_low  = 32*(low5 gt level) + 16*(low4 gt level) + 8*(low3 gt level) + 4*(low2 gt level) + 2*(low1 gt level) + (low0 gt level)
let code_high = 32*(high5 gt level) + 16*(high4 gt level) + 8*(high3 gt level) + 4*(high2 gt level) + 2*(high1 gt level) + (high0 gt level)
set code_low = $&code_low
set code_high = $&code_high
print code_low code_high

* residuals at each settled code, with its own injection
alterparam usefsm = 0
alterparam cal_static = 0
alterparam round_static = 0
alterparam code_static = $code_low
alterparam inj_dc = $inj_low_value
reset
dc icol 4u 18u 0.005u
meas dc swept5 find v(fsm_code5) at=4u
meas dc swept4 find v(fsm_code4) at=4u
meas dc swept3 find v(fsm_code3) at=4u
meas dc swept2 find v(fsm_code2) at=4u
meas dc swept1 find v(fsm_code1) at=4u
meas dc swept0 find v(fsm_code0) at=4u
meas dc swept_level find v(half) at=4u
let code_swept = 32*(swept5 gt swept_level) + 16*(swept4 gt swept_level) + 8*(swept3 gt swept_level) + 4*(swept2 gt swept_level) + 2*(swept1 gt swept_level) + (swept0 gt swept_level)
meas dc trip_col find i(vcol) when v(cmp)=v(half)
meas dc threshold_end find i(vith) when v(cmp)=v(half)
set residual_low = "$&trip_col - $&threshold_end"
set swept_low = $&code_swept

alterparam code_static = $code_high
alterparam inj_dc = $inj_high_value
reset
dc icol 4u 18u 0.005u
meas dc swept5 find v(fsm_code5) at=4u
meas dc swept4 find v(fsm_code4) at=4u
meas dc swept3 find v(fsm_code3) at=4u
meas dc swept2 find v(fsm_code2) at=4u
meas dc swept1 find v(fsm_code1) at=4u
meas dc swept0 find v(fsm_code0) at=4u
meas dc swept_level find v(half) at=4u
let code_swept = 32*(swept5 gt swept_level) + 16*(swept4 gt swept_level) + 8*(swept3 gt swept_level) + 4*(swept2 gt swept_level) + 2*(swept1 gt swept_level) + (swept0 gt swept_level)
meas dc trip_col find i(vcol) when v(cmp)=v(half)
meas dc threshold_end find i(vith) when v(cmp)=v(half)
set residual_high = "$&trip_col - $&threshold_end"
set swept_high = $&code_swept

if ($swept_low = $code_low) & ($swept_high = $code_high)
  let residual_low_abs_na  = abs($residual_low) * 1e9
  let residual_high_abs_na = abs($residual_high) * 1e9
  print residual_low_abs_na residual_high_abs_na
else
  echo "Error: a swept code differs from the FSM code"
end
.endc
.end
