drift: offset change after calibrating at 27 C
* =============================================================================
* drift.sp    Offset drift from 27 C to 0 C and 100 C at the settled code
* =============================================================================

.param usefsm = 1
.include common/fsm_cosim.sp
.include common/rig.sp

* KLU solves the large sparse matrix of the extracted core faster than the
* default solver, with the same results. It is kept out of .noise runs.
.option klu

vrst    rst_src 0 pwl(0 0 100n 0 100.2n {vdd})
rrst    rst_src rst_n 1k

icol    col_set 0 dc 0
xcolr   col_ref col_set vddb tb_refsink
xcol    col_src col_ref vddb tb_isource
vcol    col_src in 0
rsh     in 0 200k
csh     in 0 100f

.control
save v(half) v(cmp) v(in) v(fsm_done) v(fsm_code5) v(fsm_code4) v(fsm_code3)
+ v(fsm_code2) v(fsm_code1) v(fsm_code0) i(vcol) i(vith)

* -----------------------------------------------------------------------------
* Calibration at the corner's own temperature
* -----------------------------------------------------------------------------

* The search transient runs at ngspice's default tolerance, with a 1 ns
* longest step. The trip sweeps return to reltol=1e-4, because they resolve
* nanoamperes.
* ngspice lowers trtol from 7 to 1 for the FSM's XSPICE devices, and xtrtol
* sets it back. This saves a third of the run with the same codes, but the
* noise injected by calibrate stopped one of its runs, so it stays out there.
option reltol=1e-3
set xtrtol=7
tran 1n 2080n
option reltol=1e-4
unset xtrtol

* The code counts only when done rose before it was read.
let t_done = 0
meas tran t_done when v(fsm_done)=v(half) rise=1 from=100n
meas tran done_read find v(fsm_done) at=2070n
meas tran level find v(half) at=2070n
let done_ok = (t_done gt 100n) & (t_done lt 2070n) & (done_read gt level)
set done_ok = $&done_ok

meas tran code5 find v(fsm_code5) at=2070n
meas tran code4 find v(fsm_code4) at=2070n
meas tran code3 find v(fsm_code3) at=2070n
meas tran code2 find v(fsm_code2) at=2070n
meas tran code1 find v(fsm_code1) at=2070n
meas tran code0 find v(fsm_code0) at=2070n
let code_fsm = 32*(code5 gt level) + 16*(code4 gt level) + 8*(code3 gt level) + 4*(code2 gt level) + 2*(code1 gt level) + (code0 gt level)
set fsm_code = $&code_fsm

if $done_ok = 1
  print code_fsm

  alterparam usefsm = 0
  alterparam code_static = $fsm_code
  alterparam cal_static = 0
  alterparam round_static = 0
  reset

  * ---------------------------------------------------------------------------
  * Trip and v(in) at each temperature
  * ---------------------------------------------------------------------------

  * Each trip is found on a 100 nA grid, then swept again on the 5 nA grid
  * about it. Each sweep starts three points early and reads nothing there,
  * because where the first point comes from ngspice's transient fallback
  * (ss_hot) it and the next one can be off the solution.
  foreach celsius 27 0 100
    option temp = $celsius
    dc icol 5.7u 16u 0.1u
    meas dc swept5 find v(fsm_code5) at=6u
    meas dc swept4 find v(fsm_code4) at=6u
    meas dc swept3 find v(fsm_code3) at=6u
    meas dc swept2 find v(fsm_code2) at=6u
    meas dc swept1 find v(fsm_code1) at=6u
    meas dc swept0 find v(fsm_code0) at=6u
    meas dc swept_level find v(half) at=6u
    let code_swept = 32*(swept5 gt swept_level) + 16*(swept4 gt swept_level) + 8*(swept3 gt swept_level) + 4*(swept2 gt swept_level) + 2*(swept1 gt swept_level) + (swept0 gt swept_level)
    set swept_$celsius = $&code_swept
    meas dc trip_coarse when v(cmp)=v(half) from=6u
    let fine_start = 6u + 5n * floor((trip_coarse - 150n - 6u) / 5n)
    let fine_stop  = fine_start + 300n
    let fine_lead  = fine_start - 15n
    set fine_from = $&fine_start
    dc icol $&fine_lead $&fine_stop 5n
    meas dc trip_col find i(vcol) when v(cmp)=v(half) from=$fine_from
    meas dc threshold find i(vith) when v(cmp)=v(half) from=$fine_from
    meas dc vin_trip find v(in) when v(cmp)=v(half) from=$fine_from
    set offset_$celsius = "$&trip_col - $&threshold"
    set shunt_$celsius = $&vin_trip
  end

  let offset_cold = ($offset_0) - ($offset_27)
  let offset_hot  = ($offset_100) - ($offset_27)
  let drift_cold_ua = offset_cold * 1e6
  let drift_hot_ua  = offset_hot * 1e6
  let shunt_cold_ua = ($shunt_0 - $shunt_27) / 200k * 1e6
  let shunt_hot_ua  = ($shunt_100 - $shunt_27) / 200k * 1e6
  print drift_cold_ua drift_hot_ua shunt_cold_ua shunt_hot_ua

  * worst of both temperatures, counted only at the FSM's own code
  let worst = abs(drift_cold_ua)
  let share = shunt_cold_ua
  if abs(drift_hot_ua) gt worst
    let worst = abs(drift_hot_ua)
    let share = shunt_hot_ua
  end
  if ($swept_0 = $fsm_code) & ($swept_27 = $fsm_code) & ($swept_100 = $fsm_code)
    let drift_ua = worst
    let shunt_share_ua = share
    print drift_ua shunt_share_ua
  else
    echo "Error: a swept code differs from the FSM code $fsm_code"
  end
else
  echo "Error: done did not rise between the release and the code read"
end
.endc
.end
