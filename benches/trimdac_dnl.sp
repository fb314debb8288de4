tekcmp_trimdac static transfer, output resistance and settling
* =============================================================================
* trimdac_dnl.sp    Trim DAC linearity, range and settling testbench
* =============================================================================

.include ../spice/tekcmp_trimdac.sp
.option method=gear reltol=1e-4

* -----------------------------------------------------------------------------
* Supplies and input node
* -----------------------------------------------------------------------------
vdd     vdd    0      {vdd}
vsupply vdd    vdac   0
vin     in     0      0.38

* -----------------------------------------------------------------------------
* Bias current, 2 uA through a cascoded PMOS mirror
* -----------------------------------------------------------------------------
* The mirror devices carry mm_ok=0 so that only the DAC sees mismatch.
iref    bcas   0      2u
XMB1    bgate  bgate  vdd    vdd  sg13_lv_pmos w=4u l=2u as=1.36p ad=1.36p ps=8.68u pd=8.68u mm_ok=0
XMB2    bcas   bcas   bgate  vdd  sg13_lv_pmos w=4u l=1u as=1.36p ad=1.36p ps=8.68u pd=8.68u mm_ok=0
XMB3    bmid   bgate  vdd    vdd  sg13_lv_pmos w=4u l=2u as=1.36p ad=1.36p ps=8.68u pd=8.68u mm_ok=0
XMB4    ibn    bcas   bmid   vdd  sg13_lv_pmos w=4u l=1u as=1.36p ad=1.36p ps=8.68u pd=8.68u mm_ok=0

* -----------------------------------------------------------------------------
* Code lines
* -----------------------------------------------------------------------------
* The dc values are set by the static sweep below. The pulses give the
* 31 to 32 transition at 20 ns with 100 ps edges for the transient.
vround  round  0      dc 0
vcode0  code0  0      dc 0 pulse({vdd} 0 20n 100p 100p 1u 2u)
vcode1  code1  0      dc 0 pulse({vdd} 0 20n 100p 100p 1u 2u)
vcode2  code2  0      dc 0 pulse({vdd} 0 20n 100p 100p 1u 2u)
vcode3  code3  0      dc 0 pulse({vdd} 0 20n 100p 100p 1u 2u)
vcode4  code4  0      dc 0 pulse({vdd} 0 20n 100p 100p 1u 2u)
vcode5  code5  0      dc 0 pulse(0 {vdd} 20n 100p 100p 1u 2u)

xdac    in ibn round code0 code1 code2 code3 code4 code5 vdac 0 tekcmp_trimdac

.control
* -----------------------------------------------------------------------------
* Static sweep over all codes
* -----------------------------------------------------------------------------
* Results live in the constant plot, so they survive the later analyses.
let icode = vector(64)
let vsupply_level = 0
let code = 0
let rest = 0
let bitv = 0
let step_na = 0
let deviation = 0
let supply_ua = 0
let lsb_na = 0
let dnl_max_na = 0
let step_31_32_na = 0
let range_low_na = 0
let range_high_na = 0
let zero_na = 0
let rout_mohm = 0
let settle_ns = 0
let glitch_fc = 0
op
let vsupply_level = v(vdd)
while code < 64
  let rest = code
  let bitv = floor(rest / 32)
  alter vcode5 dc = bitv * vsupply_level
  let rest = rest - 32 * bitv
  let bitv = floor(rest / 16)
  alter vcode4 dc = bitv * vsupply_level
  let rest = rest - 16 * bitv
  let bitv = floor(rest / 8)
  alter vcode3 dc = bitv * vsupply_level
  let rest = rest - 8 * bitv
  let bitv = floor(rest / 4)
  alter vcode2 dc = bitv * vsupply_level
  let rest = rest - 4 * bitv
  let bitv = floor(rest / 2)
  alter vcode1 dc = bitv * vsupply_level
  let rest = rest - 2 * bitv
  alter vcode0 dc = rest * vsupply_level
  op
  let icode[code] = i(vin)
  if code = 32
    let supply_ua = 1e6 * i(vsupply)
  end
  let code = code + 1
end

* -----------------------------------------------------------------------------
* Step statistics
* -----------------------------------------------------------------------------
let lsb_na = 1e9 * (icode[63] - icode[0]) / 63
let code = 1
while code < 64
  let step_na = 1e9 * (icode[code] - icode[code - 1])
  let deviation = abs(step_na - lsb_na)
  if deviation > dnl_max_na
    let dnl_max_na = deviation
  end
  if code = 32
    let step_31_32_na = step_na
  end
  let code = code + 1
end
let range_low_na = 1e9 * icode[0]
let range_high_na = 1e9 * icode[63]

* -----------------------------------------------------------------------------
* Zero with round asserted
* -----------------------------------------------------------------------------
* Code 32 with round asserted leaves 8.5 LSB in in, which stand for the
* column shunt's current at mid range, so the zero error is taken against 8.5
* measured steps.
alter vcode5 dc = vsupply_level
alter vcode4 dc = 0
alter vcode3 dc = 0
alter vcode2 dc = 0
alter vcode1 dc = 0
alter vcode0 dc = 0
alter vround dc = vsupply_level
op
let zero_na = 1e9 * i(vin) - 8.5 * lsb_na
alter vround dc = 0

* -----------------------------------------------------------------------------
* Output resistance at code 63
* -----------------------------------------------------------------------------
alter vcode4 dc = vsupply_level
alter vcode3 dc = vsupply_level
alter vcode2 dc = vsupply_level
alter vcode1 dc = vsupply_level
alter vcode0 dc = vsupply_level
* The slope is taken over 0.30 to 0.46 V, the span of the input node over
* the corners. The sink leaves saturation below that span at ss_cold only.
dc vin 0.25 0.5 0.01
meas dc ilow  find i(vin) at=0.30
meas dc ihigh find i(vin) at=0.46
let rout_mohm = 0.16e-6 / abs(ilow - ihigh)

* -----------------------------------------------------------------------------
* Settling of the 31 to 32 transition
* -----------------------------------------------------------------------------
tran 50p 400n
meas tran ifinal avg i(vin) from=350n to=400n
let error_na = 1e9 * abs(i(vin) - ifinal)
meas tran tsettle when error_na=10 fall=last
meas tran glitch_charge integ error_na from=19.9n to=60n
meas tran late_error_na max error_na from=40n to=400n
let settle_ns = 1e9 * tsettle - 20
let glitch_fc = 1e6 * glitch_charge

* -----------------------------------------------------------------------------
* Figures
* -----------------------------------------------------------------------------
echo "lsb_na = $&lsb_na"
echo "dnl_max_na = $&dnl_max_na"
echo "step_31_32_na = $&step_31_32_na"
echo "zero_na = $&zero_na"
echo "range_low_na = $&range_low_na"
echo "range_high_na = $&range_high_na"
echo "rout_mohm = $&rout_mohm"
echo "settle_ns = $&settle_ns"
echo "glitch_fc = $&glitch_fc"
echo "late_error_na = $&late_error_na"
echo "supply_ua = $&supply_ua"
.endc
.end
