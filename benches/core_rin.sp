core_rin: DC input resistance of the drawn core alone
* =============================================================================
* core_rin.sp    Input resistance of the core, b loaded by the gain stage
* =============================================================================

.include ../spice/tekcmp_core.sp
.include ../spice/tekcmp_gain.sp
.include common/isource.sp
.option method=gear reltol=1e-4

* -----------------------------------------------------------------------------
* Supply, bias and threshold currents
* -----------------------------------------------------------------------------

vdd     vdd     0  {vdd}
iith    ith_set   0 10u
iibias  ibias_set 0 10u
xithr   ith_ref   ith_set   vdd  tb_refsink
xibiasr ibias_ref ibias_set vdd  tb_refsink
xith    ith   ith_ref   vdd tb_isource
xibias  ibias ibias_ref vdd tb_isource

* The trim DAC's reference diode stands at ibn, so the core's copy sees its
* usual drain voltage. It carries mm_ok=0 as part of the bench.
XMIBN   ibn    ibn    ibnb   0  sg13_lv_nmos w=64u l=2u ng=32 as=12.76p ad=12.16p ps=80.76u pd=76.16u mm_ok=0
XMIBNB  ibnb   ibnb   0      0  sg13_lv_nmos w=32u l=4u ng=32 as=6.38p ad=6.08p ps=46.76u pd=44.16u mm_ok=0

* -----------------------------------------------------------------------------
* Core and its next stage
* -----------------------------------------------------------------------------

xcore   in b ith ibias ibn vdd 0 tekcmp_core
xgain   b cmp 0 vdd 0 tekcmp_gain

* column source without its shunt
icol    col_set 0 0
xcolr   col_ref col_set vdd tb_refsink
xcol    col_src col_ref vdd tb_isource_fast
vcol    col_src in 0

.control
dc icol 0 20u 0.05u
let iin = i(vcol)
let rin = deriv(v(in)) / deriv(iin)
meas dc rin_max  max rin
meas dc vin_zero find v(in) at=0
meas dc vin_full find v(in) at=20u
let rin_kohm = rin_max / 1e3
print rin_kohm vin_zero vin_full
.endc
.end
