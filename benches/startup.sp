startup: bias and trim DAC settling after a supply ramp
* =============================================================================
* startup.sp    Bias and trim DAC settling from a supply ramp
* =============================================================================

.param usefsm = 0
.include common/fsm_cosim.sp
.include common/rig.sp
.param vdd_start = 0  t_ramp = 200n

* FSM in reset: code 32, round and cal high
.param code_static = 32 round_static = 1 cal_static = 1
vrst    rst_n 0 0

* The flip-flop is held in reset and nothing here reads it, so the clock is
* kept still to save run time.
.param clk_delay = 1

* column cells off, shunt only
rsh     in 0 200k
csh     in 0 100f

.control
save v(xdut.xcore.vcg)
+ @n.xdut.xdac.xmsi0.nsg13_lv_nmos[ids] @n.xdut.xdac.xmsi1.nsg13_lv_nmos[ids]
+ @n.xdut.xdac.xmsi2.nsg13_lv_nmos[ids] @n.xdut.xdac.xmsi3.nsg13_lv_nmos[ids]
+ @n.xdut.xdac.xmsi4.nsg13_lv_nmos[ids] @n.xdut.xdac.xmsi5.nsg13_lv_nmos[ids]
+ @n.xdut.xdac.xmnfc.nsg13_lv_nmos[ids] @n.xdut.xdac.xmnhs.nsg13_lv_nmos[ids]
tran 1n 5u

* DAC output current into in
* ids is the channel current in the direction in which the device conducts.
* The bit switches carry current from their units into in, and the fixed and
* round sinks carry it out.
let ibits = @n.xdut.xdac.xmsi0.nsg13_lv_nmos[ids] + @n.xdut.xdac.xmsi1.nsg13_lv_nmos[ids]
+ + @n.xdut.xdac.xmsi2.nsg13_lv_nmos[ids] + @n.xdut.xdac.xmsi3.nsg13_lv_nmos[ids]
+ + @n.xdut.xdac.xmsi4.nsg13_lv_nmos[ids] + @n.xdut.xdac.xmsi5.nsg13_lv_nmos[ids]
let idac = ibits - @n.xdut.xdac.xmnfc.nsg13_lv_nmos[ids] - @n.xdut.xdac.xmnhs.nsg13_lv_nmos[ids]

* final values
* A failed meas keeps the value set here, which marks the run invalid.
let vcg_final = -1
let idac_final = -1
let t_vcg = -1
let t_dac = -1
meas tran vcg_final  avg v(xdut.xcore.vcg) from=4.5u to=5u
meas tran idac_final avg idac              from=4.5u to=5u

* last exit from the band
let vcg_error_mv = 1e3 * abs(v(xdut.xcore.vcg) - vcg_final)
let dac_error_na = 1e9 * abs(idac - idac_final)
meas tran t_vcg when vcg_error_mv=0.2  fall=last to=4.5u
meas tran t_dac when dac_error_na=62.5 fall=last to=4.5u

* A settling time close to the final window has no settled value to be
* judged against, so it prints nothing.
if (vcg_final gt 0) & (idac_final gt 0) & (t_vcg gt 0) & (t_dac gt 0) & (t_vcg lt 4.2u) & (t_dac lt 4.2u)
  let vcg_settle_us = 1e6 * t_vcg
  let dac_settle_us = 1e6 * t_dac
  let settle_us = vcg_settle_us
  if dac_settle_us gt settle_us
    let settle_us = dac_settle_us
  end
  let vcg_final_v = vcg_final
  let idac_final_na = 1e9 * idac_final
  print settle_us vcg_settle_us dac_settle_us vcg_final_v idac_final_na
else
  echo "Error: bias or DAC not settled within the run"
end
.endc
.end
