plot_temp: offset at code 32 against temperature
* =============================================================================
* temp.sp    Offset at code 32 from 0 C to 100 C, nominal sample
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

foreach celsius 0 10 20 27 30 40 50 60 70 80 90 100
  option temp = $celsius
  dc icol 8.5u 11.5u 5n
  let temperature = 0 * v(cmp) + $celsius
  wrdata temp.dat temperature i(vcol) i(vith) v(cmp) v(in) v(vdd)
  set appendwrite
end
let temperatures = 12
print temperatures
.endc
.end
