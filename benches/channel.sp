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

* Reset is released 3 us after the supply starts to ramp, which the datasheet
* states. The bias and the trim DAC settle within 1.93 us (startup bench,
* ss_hot), so the release keeps more than 50 % margin.
* Every later time of the bench is taken from t_release, and the clock keeps
* its first edge 40 ns after the release.
.param t_release = 3000n
.csparam t_release = {t_release}
.param clk_delay = {t_release + 40n - 50n * floor((t_release + 40n) / 50n)}
vrst    rst_src 0 pwl(0 0 {t_release} 0 {t_release + 0.2n} {vdd})
rrst    rst_src rst_n 1k

* -----------------------------------------------------------------------------
* Column
* -----------------------------------------------------------------------------

* The pattern is in volts standing for microamps: 16 steps of 1 uA either
* side of the threshold, then 0 and 20 uA, one every 200 ns from 1.8 us after
* the release. The cells conduct only while col_en is high. The column stands
* at 11 uA from the start, so the first clock edge after release also decides
* 1 uA from the threshold, while the half-LSB sink is being steered away.
vpat    pattern 0 pwl(0 11 1800n 11
+ 1800.5n 11  2000n 11  2000.5n  9  2200n  9  2200.5n 11  2400n 11  2400.5n 11
+ 2600n   11  2600.5n 9 2800n  9  2800.5n  9  3000n  9  3000.5n 11  3200n 11
+ 3200.5n  9  3400n   9 3400.5n 9 3600n  9  3600.5n 11  3800n 11  3800.5n 11
+ 4000n    11  4000.5n 11 4200n 11 4200.5n 9 4400n  9  4400.5n 11  4600n 11
+ 4600.5n   9  4800n  9  4800.5n 9 5000n  9  5000.5n 0   5200n  0  5200.5n 20
+ 5400n    20) td={t_release}
bcol    col_ref 0 i = 1e-6 * v(pattern) * v(fsm_col_en) / {vdd}
xcol    col_src col_ref vddb tb_isource_fast
vcol    col_src in 0
rsh     in 0 200k
csh     in 0 100f

.control
save v(clk) v(half) v(rst_n) v(dout) v(cmp) v(pattern) v(ith) v(ical) v(vdd)
+ v(fsm_done) v(fsm_col_en) v(fsm_code5) v(fsm_code4) v(fsm_code3) v(fsm_code2)
+ v(fsm_code1) v(fsm_code0) i(vith) i(vical) i(vibias) i(vdd) i(vcol)

* -----------------------------------------------------------------------------
* Power-up, calibration and decisions
* -----------------------------------------------------------------------------

let t_read    = t_release + 1750n
let t_pattern = t_release + 1800n
let t_stop    = t_release + 5400n
let t_clock   = t_release + 0.2n

* The power-up and search transient runs at ngspice's default tolerance, with
* a 1 ns longest step. The trip sweep below returns to reltol=1e-4, because it
* resolves nanoamperes.
* ngspice lowers trtol from 7 to 1 for the FSM's XSPICE devices, and xtrtol
* sets it back. This saves a third of the run with the same codes, but the
* noise injected by calibrate stopped one of its runs, so it stays out there.
option reltol=1e-3
set xtrtol=7
tran 1n $&t_stop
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
let supply = v(vdd) * (i(vith) + i(vical) + i(vibias) - i(vdd))
meas tran power avg supply from=$&t_pattern to=$&t_stop
let power_uw = power * 1e6
print power_uw v_ith v_ical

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
  let expect = vector(18)
  compose expect values 1 0 1 1 0 0 1 0 0 1 1 1 0 1 0 0 0 1
  let wrong = $release_wrong
  let slot = 0
  while slot lt 18
    let first = floor((t_release + 1845n + slot * 200n) / 1n)
    let last  = floor((t_release + 1995n + slot * 200n) / 1n)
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
