calibrate: residual offset after calibration, untrimmed offset
* =============================================================================
* calibrate.sp    Residual offset at the settled code, untrimmed offset
* =============================================================================

.param usefsm = 1
.include common/fsm_cosim.sp
.include common/rig.sp

* KLU solves the large sparse matrix of the extracted core faster than the
* default solver, with the same results. It is kept out of .noise runs.
.option klu

* reset released at 100 ns
vrst    rst_src 0 pwl(0 0 100n 0 100.2n {vdd})
rrst    rst_src rst_n 1k

* column: cells off while calibrating, swept afterwards
icol    col_set 0 dc 0
xcolr   col_ref col_set vddb tb_refsink
xcol    col_src col_ref vddb tb_isource
vcol    col_src in 0
rsh     in 0 200k
csh     in 0 100f

* Input noise during calibration, since the transient's devices are silent. A
* Gaussian current of 0.2 uA held for 4 ns is white at 18 pA/rtHz up to
* about 100 MHz, 1.2 times the density that the noise bench finds at 1 MHz at
* the worst corner (14.5 pA/rtHz at ff_hot). A calibration decision sees about
* 6 MHz of bandwidth with the calibration capacitor on b. Steps of 1 ns put
* a time point into every nanosecond of the run. The seed is the
* run's own.
.param noise_sigma = 0.2u   noise_step = 4n
inoise  in 0 dc 0 trrandom(2 {noise_step} 0 {noise_sigma} 0)

.control
save v(half) v(cmp) v(ith) v(ical) v(fsm_done) v(fsm_code5) v(fsm_code4)
+ v(fsm_code3) v(fsm_code2) v(fsm_code1) v(fsm_code0) i(vcol) i(vith)

* -----------------------------------------------------------------------------
* Calibration
* -----------------------------------------------------------------------------

* The search transient keeps reltol=1e-4 with a 1 ns longest step. At
* ngspice's default tolerance the steps of the injected noise stopped 2 of 80
* runs with a time step too small.
tran 1n 1780n

* The code counts only when done rose before it was read.
let t_done = 0
meas tran t_done when v(fsm_done)=v(half) rise=1 from=100n
meas tran done_read find v(fsm_done) at=1770n
meas tran level find v(half) at=1770n
let done_ok = (t_done gt 100n) & (t_done lt 1770n) & (done_read gt level)
set done_ok = $&done_ok

meas tran code5 find v(fsm_code5) at=1770n
meas tran code4 find v(fsm_code4) at=1770n
meas tran code3 find v(fsm_code3) at=1770n
meas tran code2 find v(fsm_code2) at=1770n
meas tran code1 find v(fsm_code1) at=1770n
meas tran code0 find v(fsm_code0) at=1770n
let code_fsm = 32*(code5 gt level) + 16*(code4 gt level) + 8*(code3 gt level) + 4*(code2 gt level) + 2*(code1 gt level) + (code0 gt level)
meas tran v_ith  find v(ith)  at=1500n
meas tran v_ical find v(ical) at=1500n
set fsm_code = $&code_fsm
print v_ith v_ical
if $done_ok = 1
  print code_fsm
end

* -----------------------------------------------------------------------------
* Trip at the settled code, released
* -----------------------------------------------------------------------------

* Each trip is found on a 100 nA grid, then swept again on the 5 nA grid about
* it. Each sweep starts three points early and reads nothing there, because
* where the first point comes from ngspice's transient fallback (ss_hot) it and
* the next one can be off the solution.
alterparam usefsm = 0
alterparam code_static = $fsm_code
alterparam cal_static = 0
alterparam round_static = 0
reset
if $done_ok = 1
  dc icol 5.7u 16u 0.1u
  meas dc swept5 find v(fsm_code5) at=6u
  meas dc swept4 find v(fsm_code4) at=6u
  meas dc swept3 find v(fsm_code3) at=6u
  meas dc swept2 find v(fsm_code2) at=6u
  meas dc swept1 find v(fsm_code1) at=6u
  meas dc swept0 find v(fsm_code0) at=6u
  meas dc swept_level find v(half) at=6u
  let code_swept = 32*(swept5 gt swept_level) + 16*(swept4 gt swept_level) + 8*(swept3 gt swept_level) + 4*(swept2 gt swept_level) + 2*(swept1 gt swept_level) + (swept0 gt swept_level)
  set swept_code = $&code_swept
  print code_swept
  meas dc trip_coarse when v(cmp)=v(half) from=6u
  let fine_start = 6u + 5n * floor((trip_coarse - 150n - 6u) / 5n)
  let fine_stop  = fine_start + 300n
  let fine_lead  = fine_start - 15n
  set fine_from = $&fine_start
  dc icol $&fine_lead $&fine_stop 5n
  meas dc trip_col find i(vcol) when v(cmp)=v(half) from=$fine_from
  meas dc threshold find i(vith) when v(cmp)=v(half) from=$fine_from
  let residual_na = (trip_col - threshold) * 1e9
  set residual_value = $&residual_na
  print residual_na
end

* -----------------------------------------------------------------------------
* Untrimmed offset
* -----------------------------------------------------------------------------

* code 32 with the half-LSB sink on, which leaves only the DAC's 8.5 LSB of
* shunt compensation
alterparam code_static = 32
alterparam round_static = 1
reset
dc icol 3.7u 18u 0.1u
meas dc trip_raw_coarse when v(cmp)=v(half) from=4u
let fine_start = 4u + 5n * floor((trip_raw_coarse - 150n - 4u) / 5n)
let fine_stop  = fine_start + 300n
let fine_lead  = fine_start - 15n
set fine_from = $&fine_start
dc icol $&fine_lead $&fine_stop 5n
meas dc trip_raw find i(vcol) when v(cmp)=v(half) from=$fine_from
meas dc threshold_raw find i(vith) when v(cmp)=v(half) from=$fine_from
let untrimmed_na = (trip_raw - threshold_raw) * 1e9
print untrimmed_na

* The residual counts only where done rose before the code read and the
* sweep ran at the FSM's own code.
if $done_ok = 0
  echo "Error: done did not rise between the release and the code read"
else
  if $swept_code = $fsm_code
    let residual_abs_na = abs($residual_value)
    print residual_abs_na
  else
    echo "Error: the swept code $swept_code differs from the FSM code $fsm_code"
  end
end
.endc
.end
