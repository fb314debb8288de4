channel: power-up, calibration and decisions of the whole channel
* =============================================================================
* channel.sp    Whole channel with the FSM in co-simulation
* =============================================================================

.param usefsm = 1
.include common/fsm_cosim.sp
.include common/rig.sp
.param vdd_start = 0  t_ramp = 200n

* Reset is released 2 us after the supply is up, which is the bias settling
* time that the channel needs after power-up (the trim DAC's unit gates).
vrst    rst_src 0 pwl(0 0 2300n 0 2300.2n {vdd})
rrst    rst_src rst_n 1k

* -----------------------------------------------------------------------------
* Column
* -----------------------------------------------------------------------------

* The pattern is in volts standing for microamps: 16 steps of 1 uA either
* side of the threshold, then 0 and 20 uA, one every 200 ns from 4.1 us. The
* cells conduct only while col_en is high.
vpat    pattern 0 pwl(0 0 4100n 0
+ 4100.5n 11  4300n 11  4300.5n  9  4500n  9  4500.5n 11  4700n 11  4700.5n 11
+ 4900n   11  4900.5n 9 5100n  9  5100.5n  9  5300n  9  5300.5n 11  5500n 11
+ 5500.5n  9  5700n   9 5700.5n 9 5900n  9  5900.5n 11  6100n 11  6100.5n 11
+ 6300n   11  6300.5n 11 6500n 11 6500.5n 9 6700n  9  6700.5n 11  6900n 11
+ 6900.5n  9  7100n  9  7100.5n 9 7300n  9  7300.5n 0   7500n  0  7500.5n 20
+ 7700n   20)
bcol    col_ref 0 i = 1e-6 * v(pattern) * v(fsm_col_en) / {vdd}
xcol    col_src col_ref vddb tb_isource_fast
vcol    col_src in 0
rsh     in 0 200k
csh     in 0 100f

.control
tran 0.2n 7700n

* calibration
meas tran t_first when v(clk)=v(half) rise=1 from=2300.2n
meas tran t_done  when v(fsm_done)=v(half) rise=1
let cal_cycles = floor((t_done - t_first) / 50n + 0.5) + 1
meas tran code5 find v(fsm_code5) at=4050n
meas tran code4 find v(fsm_code4) at=4050n
meas tran code3 find v(fsm_code3) at=4050n
meas tran code2 find v(fsm_code2) at=4050n
meas tran code1 find v(fsm_code1) at=4050n
meas tran code0 find v(fsm_code0) at=4050n
let code_fsm = 32*(code5 gt 0.6) + 16*(code4 gt 0.6) + 8*(code3 gt 0.6) + 4*(code2 gt 0.6) + 2*(code1 gt 0.6) + (code0 gt 0.6)
meas tran v_ith  find v(ith)  at=4050n
meas tran v_ical find v(ical) at=4050n

* power while comparing, bench currents included
let supply = v(vdd) * (i(vith) + i(vical) + i(vibias) - i(vdd))
meas tran power avg supply from=4100n to=7700n
let power_uw = power * 1e6
print cal_cycles code_fsm power_uw v_ith v_ical

* decisions, read at the first and the fourth clock edge of each slot
* linearize starts a new plot, so the figures above are printed first
linearize v(dout) v(half)
let expect = vector(18)
compose expect values 1 0 1 1 0 0 1 0 0 1 1 1 0 1 0 0 0 1
let wrong = 0
let slot = 0
while slot lt 18
  let first = floor((4145n + slot * 200n) / 0.2n)
  let last  = floor((4295n + slot * 200n) / 0.2n)
  let high_first = v(dout)[first] gt v(half)[first]
  let high_last  = v(dout)[last] gt v(half)[last]
  if (high_first ne expect[slot]) | (high_last ne expect[slot])
    let wrong = wrong + 1
  end
  let slot = slot + 1
end
let wrong_decisions = wrong
print wrong_decisions
.endc
.end
