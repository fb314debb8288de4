delay: decision delay for a 1 uA step about the trip point
* =============================================================================
* delay.sp    Decision delay for 1 uA steps about the trip point
* =============================================================================

.param usefsm = 0
.include common/fsm_cosim.sp
.include common/rig.sp
.param code_static = 32 round_static = 1 cal_static = 0

* Each edge starts 1.2 uA on one side of the trip and ends 0.8 uA on the
* other. The 0.2 uA is the largest residual offset that calibration may
* leave, so the step holds for every calibrated channel about its threshold.
.param itrip = 12u
icol    col_set 0 dc {itrip} pwl(0 {itrip-1.2u} 300n {itrip-1.2u} 300.5n {itrip+0.8u}
+                               600n {itrip+0.8u} 600.5n {itrip+1.2u}
+                               900n {itrip+1.2u} 900.5n {itrip-0.8u} 1200n {itrip-0.8u})
xcolr   col_ref col_set vddb tb_refsink
xcol    col_src col_ref vddb tb_isource_fast
vcol    col_src in 0
rsh     in 0 200k
csh     in 0 100f
vrst    rst_n 0 {vdd}

.control
* trip point at the column source
dc icol 8u 16u 0.01u
meas dc trip_ref when v(cmp)=v(half)
let trip_ua = trip_ref * 1e6
set trip_value = $&trip_ref
print trip_ua

* steps about it
alterparam itrip = $trip_value
reset
* The step is capped at 0.5 ns. On the delay curve's deck, a cap of 0.05 ns
* ran five times as long and moved the 0.8 uA delays by 0.03 ns at most.
tran 0.1n 1200n 0 0.5n
meas tran mid_rise find i(vcol) at=450n
meas tran low_rise find i(vcol) at=290n
meas tran mid_fall find i(vcol) at=1050n
meas tran high_fall find i(vcol) at=890n
let half_rise = (mid_rise + low_rise) / 2
let half_fall = (mid_fall + high_fall) / 2
meas tran t_in_rise  when i(vcol)=$&half_rise rise=1 from=299n
meas tran t_out_rise when v(cmp)=v(half) rise=1 from=299n
meas tran t_in_fall  when i(vcol)=$&half_fall fall=1 from=899n
meas tran t_out_fall when v(cmp)=v(half) fall=1 from=899n
let delay_rise_ns = (t_out_rise - t_in_rise) * 1e9
let delay_fall_ns = (t_out_fall - t_in_fall) * 1e9
let delay_ns = delay_rise_ns
if delay_fall_ns gt delay_rise_ns
  let delay_ns = delay_fall_ns
end
print delay_rise_ns delay_fall_ns delay_ns
.endc
.end
