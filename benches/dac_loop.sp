tekcmp_trimdac regulated sink loops, sink error and start-up
* =============================================================================
* dac_loop.sp    Trim DAC sink loop stability and start-up testbench
* =============================================================================

.include ../spice/tekcmp_trimdac.sp
.option method=gear reltol=1e-4

* -----------------------------------------------------------------------------
* Supply
* -----------------------------------------------------------------------------
* The supply ramps from 0 in 200 ns, then steps by 10 mV at 7 us. The step
* moves vbp, the drain of XMNPC, and so disturbs the PMOS feed loop.
vdd     vddsrc 0      dc {vdd} pwl(0 0 200n {vdd} 7u {vdd} 7.001u {vdd + 0.01})
rdd     vddsrc vdd    100

* -----------------------------------------------------------------------------
* Input node
* -----------------------------------------------------------------------------
* The 3 kohm source stands for the comparator's input resistance. Its 10 mV
* step at 5 us moves the drain of XMNFC and so disturbs the fixed-sink loop.
* The level is that of a copy of M1 at the 20 uA it carries at the trip, so
* each corner runs at its own level of in (about 0.23 V at ff_hot to 0.36 V
* at ss_cold).
iref1   0      vm1    20u
XM1C    vm1    vm1    0      0    sg13_lv_nmos w=24u l=2u ng=8 as=5.46p ad=4.56p ps=15.64u pd=3.04u mm_ok=0
ein     vlevel 0      vm1    0    1
vin     vsrc   vlevel dc 0 pwl(0 0 5u 0 5.001u 0.01)
rsrc    vsrc   in     3k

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
* Code lines, code 32 with round low
* -----------------------------------------------------------------------------
vround  round  0      dc 0
vcode0  code0  0      dc 0
vcode1  code1  0      dc 0
vcode2  code2  0      dc 0
vcode3  code3  0      dc 0
vcode4  code4  0      dc 0
vcode5  code5  0      dc {vdd} pwl(0 0 200n {vdd})

xdac    in ibn round code0 code1 code2 code3 code4 code5 vdd 0 tekcmp_trimdac

.control
save i(vin) v(vdd) v(vm1) v(xdac.vreg) v(xdac.vregp)

* Results live in the constant plot, so they survive the later analyses.
let vsupply_level = 0
let icode0 = 0
let icode63 = 0
let lsb_na = 0
let sink_error_lsb = 0
let sink_error_abs_lsb = 0
let settle_us = 0
let overshoot_pct = 0
let feed_overshoot_pct = 0
let valid = 1

* -----------------------------------------------------------------------------
* Step and fixed sink from operating points
* -----------------------------------------------------------------------------
* At code 0 only the fixed sink drives in, so its current needs no probe
* inside the DAC.
op
let vsupply_level = v(vdd)
alter vcode5 dc = 0
op
let icode0 = i(vin)
alter vcode0 dc = vsupply_level
alter vcode1 dc = vsupply_level
alter vcode2 dc = vsupply_level
alter vcode3 dc = vsupply_level
alter vcode4 dc = vsupply_level
alter vcode5 dc = vsupply_level
op
let icode63 = i(vin)
let lsb_na = 1e9 * (icode63 - icode0) / 63
if lsb_na gt 50
  let sink_error_lsb = -1e9 * icode0 / lsb_na - 23
  let sink_error_abs_lsb = abs(sink_error_lsb)
else
  let valid = 0
end
alter vcode0 dc = 0
alter vcode1 dc = 0
alter vcode2 dc = 0
alter vcode3 dc = 0
alter vcode4 dc = 0

* -----------------------------------------------------------------------------
* Power-up and the two steps
* -----------------------------------------------------------------------------
tran 1n 7.5u

* A failed meas keeps the value set here, which marks the run invalid.
let ifinal = -1
let tsettle = -1
let reg_peak = -1
let reg_low = -1
let reg_final = -1
let feed_peak = -1
let feed_low = -1
let feed_final = -1

* start-up, code 32, against the level just before the input step
meas tran ifinal avg i(vin) from=4.5u to=5u
let error_lsb = abs(i(vin) - ifinal) / (1e-9 * lsb_na)
meas tran tsettle when error_lsb=0.5 fall=last to=5u

* fixed-sink loop, vreg after the input step
meas tran reg_peak  max v(xdac.vreg) from=5.002u to=5.5u
meas tran reg_low   min v(xdac.vreg) from=5.002u to=5.5u
meas tran reg_final avg v(xdac.vreg) from=5.4u to=5.5u

* PMOS feed loop, vregp after the supply step
meas tran feed_peak  max v(xdac.vregp) from=7.002u to=7.5u
meas tran feed_low   min v(xdac.vregp) from=7.002u to=7.5u
meas tran feed_final avg v(xdac.vregp) from=7.4u to=7.5u

if (ifinal lt -0.5) | (tsettle lt -0.5) | (reg_peak lt -0.5) | (reg_low lt -0.5) | (reg_final lt -0.5)
  let valid = 0
end
if (feed_peak lt -0.5) | (feed_low lt -0.5) | (feed_final lt -0.5)
  let valid = 0
end

* The step first kicks the regulated gate through the cascode's overlap
* capacitance. The overshoot is the swing past the final level on the way
* back, in percent of the return from the kick to the final level. The final
* level is taken 400 ns after the step, once the loop has settled and before
* the slow drift of the bias nodes.
let settle_us = 1e6 * (tsettle - 200n)
if (reg_peak - reg_final) gt (reg_final - reg_low)
  let overshoot_pct = 100 * (reg_final - reg_low) / (reg_peak - reg_final)
else
  let overshoot_pct = 100 * (reg_peak - reg_final) / (reg_final - reg_low)
end
if (feed_peak - feed_final) gt (feed_final - feed_low)
  let feed_overshoot_pct = 100 * (feed_final - feed_low) / (feed_peak - feed_final)
else
  let feed_overshoot_pct = 100 * (feed_peak - feed_final) / (feed_final - feed_low)
end


* -----------------------------------------------------------------------------
* Figures
* -----------------------------------------------------------------------------
if valid = 1
  let vin_level = v(vm1)[length(v(vm1)) - 1]
  print vin_level overshoot_pct feed_overshoot_pct sink_error_lsb sink_error_abs_lsb lsb_na settle_us
else
  echo "dac_loop: a measurement failed, no figures printed"
end
.endc
.end
