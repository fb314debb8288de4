untrimmed: untrimmed offset at code 32
* =============================================================================
* untrimmed.sp    Untrimmed offset at code 32, static code
* =============================================================================

.param usefsm = 0
.include ../benches/common/fsm_cosim.sp
.include ../benches/common/rig.sp
.param code_static = 32 round_static = 1 cal_static = 0

* The default solver, not KLU, because with KLU the operating point at the
* start of the fine sweep failed on two of 40 samples at ss_hot.

* column with its shunt, flip-flop held in reset
icol    col_set 0 dc 0
xcolr   col_ref col_set vddb tb_refsink
xcol    col_src col_ref vddb tb_isource
vcol    col_src in 0
rsh     in 0 200k
csh     in 0 100f
vrst    rst_n 0 0

.control
save v(half) v(cmp) i(vcol) i(vith)

* -----------------------------------------------------------------------------
* Trip at code 32
* -----------------------------------------------------------------------------

* The trip is found on a 100 nA grid, then on the 5 nA grid about it, as in the
* calibrate bench. Each sweep starts three points early and reads nothing
* there, because at ss_hot the first point comes from the transient fallback
* and it and the next one can be off the solution.
dc icol 3.7u 18u 0.1u
meas dc trip_coarse when v(cmp)=v(half) from=4u
let fine_start = 4u + 5n * floor((trip_coarse - 150n - 4u) / 5n)
let fine_stop  = fine_start + 300n
let fine_lead  = fine_start - 15n
set fine_from = $&fine_start
dc icol $&fine_lead $&fine_stop 5n
meas dc trip_col find i(vcol) when v(cmp)=v(half) from=$fine_from
meas dc threshold find i(vith) when v(cmp)=v(half) from=$fine_from
let untrimmed_na = (trip_col - threshold) * 1e9
print untrimmed_na
.endc
.end
