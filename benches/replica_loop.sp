replica_loop: step response of the replica loop that sets vcg
* =============================================================================
* replica_loop.sp    Replica amplifier loop, small-step overshoot
* =============================================================================

.param usefsm = 0
.include common/fsm_cosim.sp
.include common/rig.sp
.param code_static = 32 round_static = 1 cal_static = 0

* A 2 % step of the bias current at 2 us moves the stage current, so the loop
* moves vcg by a few millivolts to hold the replica at the trip level.
iibias_step ibias_ref 0 dc 0 pwl(0 0 2u 0 2.001u 0.2u)

icol    col_set 0 dc 10u
xcolr   col_ref col_set vddb tb_refsink
xcol    col_src col_ref vddb tb_isource_fast
vcol    col_src in 0
rsh     in 0 200k
csh     in 0 100f
vrst    rst_n 0 {vdd}

.control
save v(xdut.xcore.vcg)
tran 1n 3u

* A failed meas keeps the value set here, which marks the run invalid.
let vcg_start = -1
let vcg_final = -1
let vcg_peak = -1
let vcg_low = -1
meas tran vcg_start avg v(xdut.xcore.vcg) from=1.8u to=2u
meas tran vcg_final avg v(xdut.xcore.vcg) from=2.9u to=3u
meas tran vcg_peak  max v(xdut.xcore.vcg) from=2.001u to=3u
meas tran vcg_low   min v(xdut.xcore.vcg) from=2.001u to=3u

let change = vcg_final - vcg_start
let step_mv = change * 1e3
if (vcg_start gt 0) & (vcg_final gt 0) & (abs(step_mv) gt 0.2)
  if change gt 0
    let overshoot_pct = 100 * (vcg_peak - vcg_final) / change
  else
    let overshoot_pct = 100 * (vcg_final - vcg_low) / abs(change)
  end
  print step_mv overshoot_pct
else
  echo "Error: no measurable step of vcg ($&step_mv mV)"
end
.endc
.end
