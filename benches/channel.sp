channel: power-up, calibration, decisions and residual of the whole channel
* =============================================================================
* channel.sp    Whole channel with the FSM in co-simulation
* =============================================================================

.param usefsm = 1
.include common/fsm_cosim.sp
.include common/rig.sp
.param vdd_start = 0  t_ramp = 200n

* KLU solves the large sparse matrix of the extracted core faster than the
* default solver, with the same results. It is kept out of .noise runs.
.option klu

* -----------------------------------------------------------------------------
* Reset release
* -----------------------------------------------------------------------------

* Reset is released 3 us after the supply reaches 1.08 V, and not before the
* ramp has ended, which the datasheet states. The ramp starts from 0 V, so
* the supply reaches 1.08 V after t_ramp x 1.08 / vdd.
* Every later time of the bench is taken from t_release, and the clock keeps
* its first edge 40 ns after the release.
.param t_supply  = {t_ramp * 1.08 / vdd}
.param t_release = {max(t_supply + 3000n, t_ramp)}
.csparam t_release = {t_release}
.param clk_delay = {t_release + 40n - 50n * floor((t_release + 40n) / 50n)}
vrst    rst_src 0 pwl(0 0 {t_release} 0 {t_release + 0.2n} {vdd})
rrst    rst_src rst_n 1k

* -----------------------------------------------------------------------------
* Column
* -----------------------------------------------------------------------------

* The pattern is in volts standing for microamps: 16 steps of 1 uA either
* side of the threshold, then 0 and 20 uA, 9 uA straight after 20 uA, 0 uA
* and 11 uA straight after 0 uA, one every 200 ns from 2.1 us after the
* release. The full-scale swings couple about 0.4 mV into vcg through the
* gate of M2, which the replica loop restores only within about 0.7 us, so
* the decisions 1 uA from the threshold straight after them carry that
* error. The cells conduct only while col_en is high. The column stands
* at 11 uA from the start, so the first clock edge after release also decides
* 1 uA from the threshold, while the half-LSB sink is being steered away.
vpat    pattern 0 pwl(0 11 1800n 11
+ 1800.5n 11  2000n 11  2000.5n  9  2200n  9  2200.5n 11  2400n 11  2400.5n 11
+ 2600n   11  2600.5n 9 2800n  9  2800.5n  9  3000n  9  3000.5n 11  3200n 11
+ 3200.5n  9  3400n   9 3400.5n 9 3600n  9  3600.5n 11  3800n 11  3800.5n 11
+ 4000n    11  4000.5n 11 4200n 11 4200.5n 9 4400n  9  4400.5n 11  4600n 11
+ 4600.5n   9  4800n  9  4800.5n 9 5000n  9  5000.5n 0   5200n  0  5200.5n 20
+ 5400n    20  5400.5n 9 5600n  9  5600.5n 0 5800n  0  5800.5n 11 6000n 11)
+ td={t_release + 300n}
bcol    col_ref 0 i = 1e-6 * v(pattern) * v(fsm_col_en) / {vdd}
xcol    col_src col_ref vddb tb_isource_fast
vcol    col_src in 0
rsh     in 0 200k
csh     in 0 100f

* -----------------------------------------------------------------------------
* Supply current probes
* -----------------------------------------------------------------------------

* The extracted core has no blocks inside, so its supply current is what the
* other blocks leave of the channel's. core_blocks=1 splits the core too, and
* runs only on the schematic core.
.param core_blocks = 0
.csparam core_blocks = {core_blocks}

.control
save v(clk) v(half) v(rst_n) v(dout) v(cmp) v(pattern) v(ith) v(ical) v(vdd)
+ v(fsm_done) v(fsm_col_en) v(fsm_code5) v(fsm_code4) v(fsm_code3) v(fsm_code2)
+ v(fsm_code1) v(fsm_code0) i(vith) i(vical) i(vibias) i(vdd) i(vcol)

* PMOS devices with their source on vdd, each block's whole supply current
* A device that a block gains on vdd must be listed here as well, or its
* current is counted as the core's. unaccounted_ua of a core_blocks=1 run
* shows one that is missing.
set calsw_devices  = ( xcalsw.xmip )
set gain_devices   = ( xgain.xp1 xgain.xp1b xgain.xp1c xgain.xp1d xgain.xp1e xgain.xp1f
+ xgain.xp1ra xgain.xp1rb xgain.xp1rc xgain.xp1rd xgain.xpci xgain.xp1p xgain.xp2a
+ xgain.xp2b xgain.xp3 xgain.xp4 )
set dac_devices    = ( xdac.xmip0 xdac.xmip1 xdac.xmip2 xdac.xmip3 xdac.xmip4 xdac.xmip5
+ xdac.xmipr xdac.xmks xdac.xmppl xdac.xmds xdac.xmdip xdac.xmpcd xdac.xua0.xms xdac.xua1.xms )
foreach bit 0 1 2 3 4 5
  let units = 2^$bit
  let unit = 0
  while unit lt units
    set dac_devices = ( $dac_devices xdac.xu{$bit}_{$&unit}.xms )
    let unit = unit + 1
  end
end
foreach diode 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  set dac_devices = ( $dac_devices xdac.xur{$diode}.xms )
end
set ff_devices     = ( xff.xp0 xff.xp1 xff.xp2 xff.xp3 xff.xp5 xff.xp7 xff.xp8 xff.xp10
+ xff.xp12 xff.xp13 xff.xp14 xff.xp15 )
set buffer_devices = ( )
foreach buffer xbcal xbrnd xbc0 xbc1 xbc2 xbc3 xbc4 xbc5
  set buffer_devices = ( $buffer_devices {$buffer}.xp0 {$buffer}.xp1 )
end
set cgc_devices     = ( xcore.xcgc.xm3 )
set biasgen_devices = ( xcore.xbias.xmpr xcore.xbias.xm3r xcore.xbias.xpt xcore.xbias.xmoc
+ xcore.xbias.xmod xcore.xbias.xmoe xcore.xbias.xmof xcore.xbias.xmsr xcore.xbias.xmsip
+ xcore.xbias.xmsp xcore.xbias.xmpvn xcore.xbias.xmpvc xcore.xbias.xmpn )
foreach device $calsw_devices $gain_devices $dac_devices $ff_devices $buffer_devices
  save @n.xdut.{$device}.nsg13_lv_pmos[ids]
end
if core_blocks = 1
  foreach device $cgc_devices $biasgen_devices
    save @n.xdut.{$device}.nsg13_lv_pmos[ids]
  end
end

* -----------------------------------------------------------------------------
* Power-up, calibration and decisions
* -----------------------------------------------------------------------------

let t_read    = t_release + 2050n
let t_pattern = t_release + 2100n
let t_stop    = t_release + 6300n
let t_clock   = t_release + 0.2n

* The power-up and search transient runs at ngspice's default tolerance, with
* a 0.5 ns longest step. The trip sweep below returns to reltol=1e-4, because
* it resolves nanoamperes. With a 1 ns step the run at ff_cold_hv stopped with
* a time step too small 7 ns after the column's step from 0 to 11 uA.
* ngspice lowers trtol from 7 to 1 for the FSM's XSPICE devices, and xtrtol
* sets it back. This saves a third of the run with the same codes, but the
* noise injected by calibrate stopped one of its runs, so it stays out there.
option reltol=1e-3
set xtrtol=7
tran 1n $&t_stop 0 0.5n
option reltol=1e-4
unset xtrtol

* calibration, counted only when done rose before the code read
let t_first = 0
let t_done = 0
meas tran t_first when v(clk)=v(half) rise=1 from=$&t_clock
meas tran t_done  when v(fsm_done)=v(half) rise=1 from=$&t_clock
meas tran done_read find v(fsm_done) at=$&t_read
meas tran level     find v(half)     at=$&t_read
let done_ok = (t_done gt t_release) & (t_done lt t_read) & (done_read gt level)
set done_ok = $&done_ok

* bench port levels
meas tran vdd_level find v(vdd) at=$&t_read
set vdd_value = $&vdd_level
meas tran v_ith  find v(ith)  at=$&t_read
meas tran v_ical find v(ical) at=$&t_read

* power while comparing, bench currents included
* A transient that stopped early still averages what it ran, so the power
* and the block currents print only from a whole run.
let run_end = time[length(time) - 1]
let whole_run = run_end gt (t_stop - 1n)
let supply = v(vdd) * (i(vith) + i(vical) + i(vibias) - i(vdd))
meas tran power avg supply from=$&t_pattern to=$&t_stop
let power_uw = power * 1e6
if whole_run
  print power_uw v_ith v_ical
else
  echo "Error: the transient stopped at $&run_end s"
end

* supply current of each block over the same window
* The threshold mirror has no device on vdd, and the bench currents (ith, ical
* and ibias) are given apart.
meas tran supply_avg avg i(vdd) from=$&t_pattern to=$&t_stop
let inputs = i(vith) + i(vical) + i(vibias)
meas tran inputs_avg avg inputs from=$&t_pattern to=$&t_stop
let calsw_sum = 0
foreach device $calsw_devices
  let calsw_sum = calsw_sum + @n.xdut.{$device}.nsg13_lv_pmos[ids]
end
let gain_sum = 0
foreach device $gain_devices
  let gain_sum = gain_sum + @n.xdut.{$device}.nsg13_lv_pmos[ids]
end
let dac_sum = 0
foreach device $dac_devices
  let dac_sum = dac_sum + @n.xdut.{$device}.nsg13_lv_pmos[ids]
end
let ff_sum = 0
foreach device $ff_devices
  let ff_sum = ff_sum + @n.xdut.{$device}.nsg13_lv_pmos[ids]
end
let buffer_sum = 0
foreach device $buffer_devices
  let buffer_sum = buffer_sum + @n.xdut.{$device}.nsg13_lv_pmos[ids]
end
meas tran calsw_avg  avg calsw_sum  from=$&t_pattern to=$&t_stop
meas tran gain_avg   avg gain_sum   from=$&t_pattern to=$&t_stop
meas tran dac_avg    avg dac_sum    from=$&t_pattern to=$&t_stop
meas tran ff_avg     avg ff_sum     from=$&t_pattern to=$&t_stop
meas tran buffer_avg avg buffer_sum from=$&t_pattern to=$&t_stop
let supply_ua  = -1e6 * supply_avg
let inputs_ua  = 1e6 * inputs_avg
let calsw_ua   = 1e6 * calsw_avg
let gain_ua    = 1e6 * gain_avg
let dac_ua     = 1e6 * dac_avg
let ff_ua      = 1e6 * ff_avg
let buffers_ua = 1e6 * buffer_avg
let core_ua    = supply_ua - calsw_ua - gain_ua - dac_ua - ff_ua - buffers_ua
if whole_run
  print supply_ua core_ua calsw_ua dac_ua gain_ua ff_ua buffers_ua inputs_ua
end

if whole_run & (core_blocks = 1)
  let cgc_sum = 0
  foreach device $cgc_devices
    let cgc_sum = cgc_sum + @n.xdut.{$device}.nsg13_lv_pmos[ids]
  end
  let biasgen_sum = 0
  foreach device $biasgen_devices
    let biasgen_sum = biasgen_sum + @n.xdut.{$device}.nsg13_lv_pmos[ids]
  end
  meas tran cgc_avg     avg cgc_sum     from=$&t_pattern to=$&t_stop
  meas tran biasgen_avg avg biasgen_sum from=$&t_pattern to=$&t_stop
  let cgc_ua         = 1e6 * cgc_avg
  let biasgen_ua     = 1e6 * biasgen_avg
  let unaccounted_ua = core_ua - cgc_ua - biasgen_ua
  print cgc_ua biasgen_ua unaccounted_ua
end

if $done_ok = 1
  let cal_cycles = floor((t_done - t_first) / 50n + 0.5) + 1

  * first decision after release, 5 ns after the next clock edge
  let t_release_check = t_done + 55n
  meas tran release_dout find v(dout) at=$&t_release_check
  meas tran release_half find v(half) at=$&t_release_check
  let release_wrong = release_dout lt release_half
  set release_wrong = $&release_wrong

  meas tran code5 find v(fsm_code5) at=$&t_read
  meas tran code4 find v(fsm_code4) at=$&t_read
  meas tran code3 find v(fsm_code3) at=$&t_read
  meas tran code2 find v(fsm_code2) at=$&t_read
  meas tran code1 find v(fsm_code1) at=$&t_read
  meas tran code0 find v(fsm_code0) at=$&t_read
  let code_fsm = 32*(code5 gt level) + 16*(code4 gt level) + 8*(code3 gt level) + 4*(code2 gt level) + 2*(code1 gt level) + (code0 gt level)
  set fsm_code = $&code_fsm
  print cal_cycles code_fsm release_wrong

  * decisions, read at the first and the fourth clock edge of each slot, after
  * the first decision after release
  * linearize starts a new plot, so the figures above are printed first
  linearize v(dout) v(half)
  let expect = vector(21)
  compose expect values 1 0 1 1 0 0 1 0 0 1 1 1 0 1 0 0 0 1 0 0 1
  let wrong = $release_wrong
  let slot = 0
  while slot lt 21
    let first = floor((t_release + 2145n + slot * 200n) / 1n)
    let last  = floor((t_release + 2295n + slot * 200n) / 1n)
    let high_first = v(dout)[first] gt v(half)[first]
    let high_last  = v(dout)[last] gt v(half)[last]
    if (high_first ne expect[slot]) | (high_last ne expect[slot])
      let wrong = wrong + 1
    end
    let slot = slot + 1
  end
  let wrong_decisions = wrong
  print wrong_decisions

  * ---------------------------------------------------------------------------
  * Residual at the settled code
  * ---------------------------------------------------------------------------

  * The trip is found on a 100 nA grid, then swept again on the 5 nA grid about
  * it. The pattern source stands for microamps here too. Each sweep starts
  * three points early and reads nothing there, because where the first point
  * comes from ngspice's transient fallback (ss_hot) it and the next one can be
  * off the solution.
  alterparam usefsm = 0
  alterparam code_static = $fsm_code
  alterparam cal_static = 0
  alterparam round_static = 0
  alterparam vdd_start = $vdd_value
  reset
  dc vpat 5.7 16 0.1
  meas dc swept5 find v(fsm_code5) at=6
  meas dc swept4 find v(fsm_code4) at=6
  meas dc swept3 find v(fsm_code3) at=6
  meas dc swept2 find v(fsm_code2) at=6
  meas dc swept1 find v(fsm_code1) at=6
  meas dc swept0 find v(fsm_code0) at=6
  meas dc swept_level find v(half) at=6
  let code_swept = 32*(swept5 gt swept_level) + 16*(swept4 gt swept_level) + 8*(swept3 gt swept_level) + 4*(swept2 gt swept_level) + 2*(swept1 gt swept_level) + (swept0 gt swept_level)
  set swept_code = $&code_swept
  print code_swept
  meas dc trip_coarse when v(cmp)=v(half) from=6
  let fine_start = 6 + 0.005 * floor((trip_coarse - 0.15 - 6) / 0.005)
  let fine_stop  = fine_start + 0.3
  let fine_lead  = fine_start - 0.015
  set fine_from = $&fine_start
  dc vpat $&fine_lead $&fine_stop 0.005
  meas dc trip_col find i(vcol) when v(cmp)=v(half) from=$fine_from
  meas dc threshold find i(vith) when v(cmp)=v(half) from=$fine_from
  let residual_na = (trip_col - threshold) * 1e9
  set residual_value = $&residual_na
  print residual_na

  * The residual counts only where the sweep ran at the FSM's own code.
  if $swept_code = $fsm_code
    let residual_abs_na = abs($residual_value)
    print residual_abs_na
  else
    echo "Error: the swept code $swept_code differs from the FSM code $fsm_code"
  end
else
  echo "Error: done did not rise between the release and the code read"
end
.endc
.end
