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
* -----------------------------------------------------------------------------
* Fast and slow supply ramps
* -----------------------------------------------------------------------------

* Reset may be released 3 us after the supply reaches 1.08 V, and not before
* its ramp has ended. The fast ramp's settling is timed from the crossing of
* 1.08 V, which lies within 36 ns of the ramp's end. On the slow ramp the
* supply still rises for up to 3.6 us after the crossing, and the bias
* follows it, so its settling is timed from the later of the two. The slow ramp
* runs with a 5 ns longest step, because nothing on it moves faster than the
* bias loops.
foreach slow 0 1
  if $slow = 1
    alterparam t_ramp = 20u
    reset
    let t_end = 25u
    set step = 5n
  else
    let t_end = 5.2u
    set step = 1n
  end

  * A reset drops the saved device quantities, so each pass saves them again.
  save v(vdd) v(xdut.xcore.vcg)
  + @n.xdut.xdac.xmsi0.nsg13_lv_nmos[ids] @n.xdut.xdac.xmsi1.nsg13_lv_nmos[ids]
  + @n.xdut.xdac.xmsi2.nsg13_lv_nmos[ids] @n.xdut.xdac.xmsi3.nsg13_lv_nmos[ids]
  + @n.xdut.xdac.xmsi4.nsg13_lv_nmos[ids] @n.xdut.xdac.xmsi5.nsg13_lv_nmos[ids]
  + @n.xdut.xdac.xmnfc.nsg13_lv_nmos[ids] @n.xdut.xdac.xmnhs.nsg13_lv_nmos[ids]
  tran $step $&t_end
  let t_final = t_end - 0.5u

  * DAC output current into in
  * ids is the channel current in the direction in which the device conducts.
  * The bit switches carry current from their units into in, and the fixed and
  * round sinks carry it out.
  let ibits = @n.xdut.xdac.xmsi0.nsg13_lv_nmos[ids] + @n.xdut.xdac.xmsi1.nsg13_lv_nmos[ids]
  + + @n.xdut.xdac.xmsi2.nsg13_lv_nmos[ids] + @n.xdut.xdac.xmsi3.nsg13_lv_nmos[ids]
  + + @n.xdut.xdac.xmsi4.nsg13_lv_nmos[ids] + @n.xdut.xdac.xmsi5.nsg13_lv_nmos[ids]
  let idac = ibits - @n.xdut.xdac.xmnfc.nsg13_lv_nmos[ids] - @n.xdut.xdac.xmnhs.nsg13_lv_nmos[ids]

  * supply crossing and final values
  * A failed meas keeps the value set here, which marks the run invalid.
  let t_supply = -1
  let vdd_final = -1
  let t_top = -1
  let vcg_final = -1
  let idac_final = -1
  let t_vcg = -1
  let t_dac = -1
  meas tran t_supply   when v(vdd)=1.08 rise=1
  meas tran vdd_final  avg v(vdd) from=$&t_final to=$&t_end
  let top_level = vdd_final - 1e-4
  meas tran t_top      when v(vdd)=$&top_level rise=1
  meas tran vcg_final  avg v(xdut.xcore.vcg) from=$&t_final to=$&t_end
  meas tran idac_final avg idac              from=$&t_final to=$&t_end

  * last exit from the band
  let vcg_error_mv = 1e3 * abs(v(xdut.xcore.vcg) - vcg_final)
  let dac_error_na = 1e9 * abs(idac - idac_final)
  meas tran t_vcg when vcg_error_mv=0.2  fall=last to=$&t_final
  meas tran t_dac when dac_error_na=62.5 fall=last to=$&t_final

  * A settling time close to the final window has no settled value to be
  * judged against, so it prints nothing. The bias can settle before the
  * time it is judged from, which counts as no time after it.
  let t_limit = t_final - 0.3u
  if (t_supply gt 0) & (t_top gt 0) & (vcg_final gt 0) & (idac_final gt 0) & (t_vcg gt 0) & (t_dac gt 0) & (t_vcg lt t_limit) & (t_dac lt t_limit)
    let t_valid = t_supply
    if $slow = 1
      if t_top gt t_supply
        let t_valid = t_top
      end
    end
    let t_settled = t_vcg
    if t_dac gt t_settled
      let t_settled = t_dac
    end
    let settle_us = 0
    if t_settled gt t_valid
      let settle_us = 1e6 * (t_settled - t_valid)
    end
    let supply_us = 1e6 * t_supply
    let top_us = 1e6 * t_top
    let vcg_exit_us = 1e6 * t_vcg
    let dac_exit_us = 1e6 * t_dac
    let vcg_final_v = vcg_final
    let idac_final_na = 1e9 * idac_final
    if $slow = 1
      let slow_settle_us = settle_us
      let slow_supply_us = supply_us
      let slow_top_us = top_us
      let slow_vcg_exit_us = vcg_exit_us
      let slow_dac_exit_us = dac_exit_us
      let slow_vcg_final_v = vcg_final_v
      let slow_idac_final_na = idac_final_na
      print slow_settle_us slow_supply_us slow_top_us slow_vcg_exit_us slow_dac_exit_us slow_vcg_final_v slow_idac_final_na
    else
      print settle_us supply_us top_us vcg_exit_us dac_exit_us vcg_final_v idac_final_na
    end
  else
    echo "Error: bias or DAC not settled within the run of ramp $slow"
  end
end
.endc
.end
