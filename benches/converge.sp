converge: calibration with the needed code near either end of the range
* =============================================================================
* converge.sp    Calibration near the ends of the trim range
* =============================================================================

.param usefsm = 0
.include common/fsm_cosim.sp
.include common/rig.sp

* KLU solves the large sparse matrix of the extracted core faster than the
* default solver, with the same results. It is kept out of .noise runs.
.option klu

* two calibrations, reset released at 100 ns and again at 2400 ns
vrst    rst_src 0 pwl(0 0 100n 0 100.2n {vdd} 2300n {vdd} 2300.2n 0 2400n 0 2400.2n {vdd})
rrst    rst_src rst_n 1k

icol    col_set 0 dc 0
xcolr   col_ref col_set vddb tb_refsink
xcol    col_src col_ref vddb tb_isource
vcol    col_src in 0
rsh     in 0 200k
csh     in 0 100f

* Injection into in: a source of 5 uA plus the wanted current against a fixed
* 5 uA sink, so either sign can be reached.
.param inj_dc = 0 inj_low = 0 inj_high = 0
iinj    inj_set 0 dc {5u + inj_dc} pwl(0 {5u + inj_low} 2300n {5u + inj_low} 2300.5n {5u + inj_high})
xinjr   inj_ref inj_set vddb tb_refsink
xinj    inj_src inj_ref vddb tb_isource
vinj    inj_src in 0
isnk    vddb snk_ref 5u
xsnk    in snk_ref 0 tb_isink

.control
save v(half) v(cmp) v(fsm_done) v(fsm_code5) v(fsm_code4) v(fsm_code3)
+ v(fsm_code2) v(fsm_code1) v(fsm_code0) i(vcol) i(vith)

* Each trip is found on a 100 nA grid, then swept again on the 5 nA grid about
* it. Each sweep starts three points early and reads nothing there, because
* where the first point comes from ngspice's transient fallback (ss_hot) it and
* the next one can be off the solution.

* -----------------------------------------------------------------------------
* Needed trim and LSB, from sweeps at static codes
* -----------------------------------------------------------------------------

alterparam code_static = 32
alterparam round_static = 1
reset
dc icol 3.7u 18u 0.1u
meas dc trip_coarse when v(cmp)=v(half) from=4u
let fine_start = 4u + 5n * floor((trip_coarse - 150n - 4u) / 5n)
let fine_stop  = fine_start + 300n
let fine_lead  = fine_start - 15n
set fine_from = $&fine_start
dc icol $&fine_lead $&fine_stop 5n
meas dc trip_zero find i(vcol) when v(cmp)=v(half) from=$fine_from
meas dc threshold find i(vith) when v(cmp)=v(half) from=$fine_from
set needed = "$&trip_zero - $&threshold"

alterparam round_static = 0
alterparam code_static = 16
reset
dc icol 3.7u 18u 0.1u
meas dc trip_coarse when v(cmp)=v(half) from=4u
let fine_start = 4u + 5n * floor((trip_coarse - 150n - 4u) / 5n)
let fine_stop  = fine_start + 300n
let fine_lead  = fine_start - 15n
set fine_from = $&fine_start
dc icol $&fine_lead $&fine_stop 5n
meas dc trip_16 find i(vcol) when v(cmp)=v(half) from=$fine_from
set trip_16 = $&trip_16

alterparam code_static = 48
reset
dc icol 3.7u 18u 0.1u
meas dc trip_coarse when v(cmp)=v(half) from=4u
let fine_start = 4u + 5n * floor((trip_coarse - 150n - 4u) / 5n)
let fine_stop  = fine_start + 300n
let fine_lead  = fine_start - 15n
set fine_from = $&fine_start
dc icol $&fine_lead $&fine_stop 5n
meas dc trip_48 find i(vcol) when v(cmp)=v(half) from=$fine_from
let lsb = ($trip_16 - trip_48) / 32
let lsb_na = lsb * 1e9
let inj_low_value  = ($needed) - (1 - 31.5) * lsb
let inj_high_value = ($needed) - (62 - 31.5) * lsb
set lsb_value = $&lsb
set inj_low_value = $&inj_low_value
set inj_high_value = $&inj_high_value
print lsb_na inj_low_value inj_high_value

* -----------------------------------------------------------------------------
* Two calibrations with the FSM
* -----------------------------------------------------------------------------

alterparam usefsm = 1
alterparam inj_low = $inj_low_value
alterparam inj_high = $inj_high_value
reset
* The search transient runs at ngspice's default tolerance, with a 1 ns
* longest step. The trip sweeps return to reltol=1e-4, because they resolve
* nanoamperes.
* ngspice lowers trtol from 7 to 1 for the FSM's XSPICE devices, and xtrtol
* sets it back. This saves a third of the run with the same codes, but the
* noise injected by calibrate stopped one of its runs, so it stays out there.
option reltol=1e-3
set xtrtol=7
tran 1n 4500n
option reltol=1e-4
unset xtrtol

* Each code counts only when done rose after its own release and before
* the code was read.
let t_done_low = 0
let t_done_high = 0
meas tran t_done_low  when v(fsm_done)=v(half) rise=1 from=100n
meas tran t_done_high when v(fsm_done)=v(half) rise=1 from=2400n
meas tran level find v(half) at=2180n
meas tran done_low  find v(fsm_done) at=2180n
meas tran done_high find v(fsm_done) at=4480n
let done_ok = (t_done_low gt 100n) & (t_done_low lt 2180n) & (done_low gt level)
let done_ok = done_ok & (t_done_high gt 2400n) & (t_done_high lt 4480n) & (done_high gt level)
set done_ok = $&done_ok

meas tran low5 find v(fsm_code5) at=2180n
meas tran low4 find v(fsm_code4) at=2180n
meas tran low3 find v(fsm_code3) at=2180n
meas tran low2 find v(fsm_code2) at=2180n
meas tran low1 find v(fsm_code1) at=2180n
meas tran low0 find v(fsm_code0) at=2180n
meas tran high5 find v(fsm_code5) at=4480n
meas tran high4 find v(fsm_code4) at=4480n
meas tran high3 find v(fsm_code3) at=4480n
meas tran high2 find v(fsm_code2) at=4480n
meas tran high1 find v(fsm_code1) at=4480n
meas tran high0 find v(fsm_code0) at=4480n
let code_low  = 32*(low5 gt level) + 16*(low4 gt level) + 8*(low3 gt level) + 4*(low2 gt level) + 2*(low1 gt level) + (low0 gt level)
let code_high = 32*(high5 gt level) + 16*(high4 gt level) + 8*(high3 gt level) + 4*(high2 gt level) + 2*(high1 gt level) + (high0 gt level)
set code_low = $&code_low
set code_high = $&code_high

if $done_ok = 1
  print code_low code_high

  * ---------------------------------------------------------------------------
  * Residuals at each settled code, with its own injection
  * ---------------------------------------------------------------------------

  alterparam usefsm = 0
  alterparam cal_static = 0
  alterparam round_static = 0
  alterparam code_static = $code_low
  alterparam inj_dc = $inj_low_value
  reset
  dc icol 3.7u 18u 0.1u
  meas dc swept5 find v(fsm_code5) at=4u
  meas dc swept4 find v(fsm_code4) at=4u
  meas dc swept3 find v(fsm_code3) at=4u
  meas dc swept2 find v(fsm_code2) at=4u
  meas dc swept1 find v(fsm_code1) at=4u
  meas dc swept0 find v(fsm_code0) at=4u
  meas dc swept_level find v(half) at=4u
  let code_swept = 32*(swept5 gt swept_level) + 16*(swept4 gt swept_level) + 8*(swept3 gt swept_level) + 4*(swept2 gt swept_level) + 2*(swept1 gt swept_level) + (swept0 gt swept_level)
  set swept_low = $&code_swept
  meas dc trip_coarse when v(cmp)=v(half) from=4u
  let fine_start = 4u + 5n * floor((trip_coarse - 150n - 4u) / 5n)
  let fine_stop  = fine_start + 300n
  let fine_lead  = fine_start - 15n
  set fine_from = $&fine_start
  dc icol $&fine_lead $&fine_stop 5n
  meas dc trip_col find i(vcol) when v(cmp)=v(half) from=$fine_from
  meas dc threshold_end find i(vith) when v(cmp)=v(half) from=$fine_from
  set residual_low = "$&trip_col - $&threshold_end"

  alterparam code_static = $code_high
  alterparam inj_dc = $inj_high_value
  reset
  dc icol 3.7u 18u 0.1u
  meas dc swept5 find v(fsm_code5) at=4u
  meas dc swept4 find v(fsm_code4) at=4u
  meas dc swept3 find v(fsm_code3) at=4u
  meas dc swept2 find v(fsm_code2) at=4u
  meas dc swept1 find v(fsm_code1) at=4u
  meas dc swept0 find v(fsm_code0) at=4u
  meas dc swept_level find v(half) at=4u
  let code_swept = 32*(swept5 gt swept_level) + 16*(swept4 gt swept_level) + 8*(swept3 gt swept_level) + 4*(swept2 gt swept_level) + 2*(swept1 gt swept_level) + (swept0 gt swept_level)
  set swept_high = $&code_swept
  meas dc trip_coarse when v(cmp)=v(half) from=4u
  let fine_start = 4u + 5n * floor((trip_coarse - 150n - 4u) / 5n)
  let fine_stop  = fine_start + 300n
  let fine_lead  = fine_start - 15n
  set fine_from = $&fine_start
  dc icol $&fine_lead $&fine_stop 5n
  meas dc trip_col find i(vcol) when v(cmp)=v(half) from=$fine_from
  meas dc threshold_end find i(vith) when v(cmp)=v(half) from=$fine_from
  set residual_high = "$&trip_col - $&threshold_end"

  if ($swept_low = $code_low) & ($swept_high = $code_high)
    let residual_low_abs_na  = abs($residual_low) * 1e9
    let residual_high_abs_na = abs($residual_high) * 1e9
    print residual_low_abs_na residual_high_abs_na
  else
    echo "Error: a swept code differs from the FSM code"
  end
else
  echo "Error: done did not rise between a release and its code read"
end
.endc
.end
