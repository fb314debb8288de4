plot_rin: input voltage over the column range
* =============================================================================
* rin.sp    v(in) against column current, shunt left out
* =============================================================================

.param usefsm = 0
.include ../benches/common/fsm_cosim.sp
.include ../benches/common/rig.sp
.param code_static = 32 round_static = 1 cal_static = 0

* column source without its shunt, flip-flop held in reset
icol    col_ref 0 0
xcol    col_src col_ref vddb tb_isource_fast
vcol    col_src in 0
vrst    rst_n 0 0

.control
set wr_singlescale
set wr_vecnames
dc icol 0 20u 0.05u
wrdata rin.dat i(vcol) v(in) v(cmp) v(vdd)
meas dc vin_zero find v(in) at=0
print vin_zero
.endc
.end
