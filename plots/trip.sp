plot_trip: trip transfer of the channel at code 32
* =============================================================================
* trip.sp    Trip transfer at code 32, column shunt in place
* =============================================================================

.param usefsm = 0
.include ../benches/common/fsm_cosim.sp
.include ../benches/common/rig.sp
.param code_static = 32 round_static = 1 cal_static = 0

* column with its shunt, flip-flop held in reset
icol    col_ref 0 dc 10u
xcol    col_src col_ref vddb tb_isource
vcol    col_src in 0
rsh     in 0 200k
csh     in 0 100f
vrst    rst_n 0 0

.control
set wr_singlescale
set wr_vecnames
dc icol 9u 11u 2n
wrdata trip.dat i(vcol) i(vith) v(cmp) v(xdut.b) v(in) v(vdd)

meas dc trip_col  find i(vcol) when v(cmp)=v(half)
meas dc threshold find i(vith) when v(cmp)=v(half)
let trip_ua   = trip_col * 1e6
let offset_na = (trip_col - threshold) * 1e9
print trip_ua offset_na
.endc
.end
