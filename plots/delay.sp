plot_delay: decision delay against overdrive, both edges
* =============================================================================
* delay.sp    Decision delay against overdrive, both edges
* =============================================================================

.param usefsm = 0
.include ../benches/common/fsm_cosim.sp
.include ../benches/common/rig.sp
.param code_static = 32 round_static = 1 cal_static = 0

* step schedule
* Each overdrive takes four segments: 1.2 uA below the trip, od above it
* (rising edge), 1.2 uA above it, od below it (falling edge).
.param itrip = 12u  segment = 200n  edge = 0.5n
.param od1 = 0.2u  od2 = 0.3u  od3 = 0.5u  od4 = 0.8u  od5 = 1.5u  od6 = 3u  od7 = 5u
.param lo = {itrip-1.2u}  hi = {itrip+1.2u}

icol    col_ref 0 dc {lo} pwl(0 {lo}
+ {1*segment}  {lo}  {1*segment+edge}  {itrip+od1}  {2*segment}  {itrip+od1}  {2*segment+edge}  {hi}
+ {3*segment}  {hi}  {3*segment+edge}  {itrip-od1}  {4*segment}  {itrip-od1}  {4*segment+edge}  {lo}
+ {5*segment}  {lo}  {5*segment+edge}  {itrip+od2}  {6*segment}  {itrip+od2}  {6*segment+edge}  {hi}
+ {7*segment}  {hi}  {7*segment+edge}  {itrip-od2}  {8*segment}  {itrip-od2}  {8*segment+edge}  {lo}
+ {9*segment}  {lo}  {9*segment+edge}  {itrip+od3}  {10*segment} {itrip+od3}  {10*segment+edge} {hi}
+ {11*segment} {hi}  {11*segment+edge} {itrip-od3}  {12*segment} {itrip-od3}  {12*segment+edge} {lo}
+ {13*segment} {lo}  {13*segment+edge} {itrip+od4}  {14*segment} {itrip+od4}  {14*segment+edge} {hi}
+ {15*segment} {hi}  {15*segment+edge} {itrip-od4}  {16*segment} {itrip-od4}  {16*segment+edge} {lo}
+ {17*segment} {lo}  {17*segment+edge} {itrip+od5}  {18*segment} {itrip+od5}  {18*segment+edge} {hi}
+ {19*segment} {hi}  {19*segment+edge} {itrip-od5}  {20*segment} {itrip-od5}  {20*segment+edge} {lo}
+ {21*segment} {lo}  {21*segment+edge} {itrip+od6}  {22*segment} {itrip+od6}  {22*segment+edge} {hi}
+ {23*segment} {hi}  {23*segment+edge} {itrip-od6}  {24*segment} {itrip-od6}  {24*segment+edge} {lo}
+ {25*segment} {lo}  {25*segment+edge} {itrip+od7}  {26*segment} {itrip+od7}  {26*segment+edge} {hi}
+ {27*segment} {hi}  {27*segment+edge} {itrip-od7}  {28*segment} {itrip-od7})
xcol    col_src col_ref vddb tb_isource_fast
vcol    col_src in 0
rsh     in 0 200k
csh     in 0 100f
vrst    rst_n 0 {vdd}

.control
set wr_singlescale
set wr_vecnames

* trip point at the column source
dc icol 8u 16u 0.01u
wrdata trip.dat i(vcol) v(cmp) v(vdd)
meas dc trip_ref when v(cmp)=v(half)
let trip_ua = trip_ref * 1e6
set trip_value = $&trip_ref
print trip_ua

* steps about it
* The step is capped at 0.5 ns. With the 0.05 ns cap of the delay bench the
* run takes five times as long and the 0.8 uA delays move by 0.03 ns at most.
alterparam itrip = $trip_value
reset
tran 0.1n 5600n 0 0.5n
wrdata steps.dat i(vcol) v(cmp) v(vdd)
let points = length(time)
print points
.endc
.end
