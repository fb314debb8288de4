plot_trim: trip against trim code, released
* =============================================================================
* trim.sp    Trip at the column source for every trim code
* =============================================================================

.param usefsm = 0
.include ../benches/common/fsm_cosim.sp
.include ../benches/common/rig.sp
.param code_static = 32 round_static = 0 cal_static = 0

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

* trip at code 32 centres the window of every other code
dc icol 8u 12u 0.01u
meas dc trip_mid when v(cmp)=v(half)
let trip_mid_ua = trip_mid * 1e6
set trip_mid_value = $&trip_mid
print trip_mid_ua

* code sweep
* Each dc starts a new plot, where the last plot's vectors are out of sight,
* so the window travels in variables. One LSB moves the trip by about 125 nA,
* and each window spans 0.25 uA either side. The operating point that opens
* each sweep takes most of the 6 s per code. Interpolation on the 10 nA grid
* leaves about 0.25 nA of ripple in the trip from code to code.
foreach code 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30 31 32 33 34 35 36 37 38 39 40 41 42 43 44 45 46 47 48 49 50 51 52 53 54 55 56 57 58 59 60 61 62 63
  let low  = $trip_mid_value - ($code - 32) * 125n - 0.25u
  let high = $trip_mid_value - ($code - 32) * 125n + 0.25u
  set low_value = $&low
  set high_value = $&high
  alterparam code_static = $code
  reset
  dc icol $low_value $high_value 10n
  let trim_code = 0 * v(cmp) + $code
  wrdata trim.dat trim_code i(vcol) i(vith) v(cmp) v(vdd) v(fsm_code5) v(fsm_code4) v(fsm_code3) v(fsm_code2) v(fsm_code1) v(fsm_code0)
  set appendwrite
end
let codes = 64
print codes
.endc
.end
