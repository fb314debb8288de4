rin: DC input resistance over the column range
* =============================================================================
* rin.sp    DC input resistance, headroom and untrimmed replica error
* =============================================================================

.param usefsm = 0
.include common/fsm_cosim.sp
.include common/rig.sp
.param code_static = 32 round_static = 1 cal_static = 0

* column source without its shunt, channel held in reset
icol    col_set 0 0
xcolr   col_ref col_set vddb tb_refsink
xcol    col_src col_ref vddb tb_isource_fast
vcol    col_src in 0
vrst    rst_n 0 0

.option method=gear reltol=1e-4

.control
dc icol 0 20u 0.05u

* resistance against the current that reaches in
let iin    = i(vcol)
let rin    = deriv(v(in)) / deriv(iin)
meas dc rin_max   max rin
meas dc vin_zero  find v(in) at=0
meas dc trip_ref  when v(cmp)=v(half)
meas dc trip_col  find iin when v(cmp)=v(half)
meas dc vin_bal   find v(in) when v(cmp)=v(half)
meas dc vcg_bal   find v(xdut.xcore.vcg) when v(cmp)=v(half)
meas dc vcn_bal   find v(xdut.xcore.vcn) when v(cmp)=v(half)
meas dc vdd_bal   find v(vdd) when v(cmp)=v(half)
meas dc ith_th    find i(vith) when v(cmp)=v(half)
meas dc v_ith     find v(ith) when v(cmp)=v(half)
meas dc v_ical    find v(ical) when v(cmp)=v(half)
meas dc b_trip    find v(xdut.b) when v(cmp)=v(half)

let rin_kohm         = rin_max / 1e3
let offset_code32_na = (trip_col - ith_th) * 1e9
let vcn_margin_v     = vdd_bal - vcn_bal

* The column's 200 kohm shunt is left out for the resistance, and counted here
* at the trip voltage, so this is the offset that the trim must cover for the
* nominal sample at code 32 with the half-LSB sink on, where the DAC leaves
* only its 8.5 LSB of shunt compensation in.
let nominal_offset_na = (trip_col - ith_th + vin_bal / 200e3) * 1e9
print rin_kohm vin_zero vin_bal vcg_bal vcn_bal vcn_margin_v b_trip offset_code32_na nominal_offset_na v_ith v_ical
.endc
.end
