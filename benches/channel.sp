channel: power-up, calibration and decisions of the whole channel
* =============================================================================
* channel.sp    Whole channel with the FSM in co-simulation
* =============================================================================

.param usefsm = 1
.include common/fsm_cosim.sp
.include common/rig.sp
.param vdd_start = 0  t_ramp = 200n

* Reset is released 6 us after the supply is up, which is the bias settling
* time that the channel needs after power-up. The replica amplifier slews its
* 5 pF compensation to vcg, which takes 5.3 us at ss_cold to settle within
* 0.3 mV.
vrst    rst_src 0 pwl(0 0 6200n 0 6200.2n {vdd})
rrst    rst_src rst_n 1k

* -----------------------------------------------------------------------------
* Column
* -----------------------------------------------------------------------------

* The pattern is in volts standing for microamps: 16 steps of 1 uA either
* side of the threshold, then 0 and 20 uA, one every 200 ns from 8 us. The
* cells conduct only while col_en is high. The column stands at 11 uA from
* the start, so the first clock edge after release also decides 1 uA from the
* threshold, while the half-LSB sink is being steered away.
vpat    pattern 0 pwl(0 11 8000n 11
+ 8000.5n 11  8200n 11  8200.5n  9  8400n  9  8400.5n 11  8600n 11  8600.5n 11
+ 8800n   11  8800.5n 9 9000n  9  9000.5n  9  9200n  9  9200.5n 11  9400n 11
+ 9400.5n  9  9600n   9 9600.5n 9 9800n  9  9800.5n 11  10000n 11  10000.5n 11
+ 10200n   11  10200.5n 11 10400n 11 10400.5n 9 10600n  9  10600.5n 11  10800n 11
+ 10800.5n  9  11000n  9  11000.5n 9 11200n  9  11200.5n 0   11400n  0  11400.5n 20
+ 11600n   20)
bcol    col_ref 0 i = 1e-6 * v(pattern) * v(fsm_col_en) / {vdd}
xcol    col_src col_ref vddb tb_isource_fast
vcol    col_src in 0
rsh     in 0 200k
csh     in 0 100f

.control
tran 0.2n 11600n

* calibration
meas tran t_first when v(clk)=v(half) rise=1 from=6200.2n
meas tran t_done  when v(fsm_done)=v(half) rise=1
let cal_cycles = floor((t_done - t_first) / 50n + 0.5) + 1

* first decision after release, 5 ns after the next clock edge
let t_release_check = t_done + 55n
meas tran release_dout find v(dout) at=$&t_release_check
meas tran release_half find v(half) at=$&t_release_check
let release_wrong = release_dout lt release_half
set release_wrong = $&release_wrong
meas tran code5 find v(fsm_code5) at=7950n
meas tran code4 find v(fsm_code4) at=7950n
meas tran code3 find v(fsm_code3) at=7950n
meas tran code2 find v(fsm_code2) at=7950n
meas tran code1 find v(fsm_code1) at=7950n
meas tran code0 find v(fsm_code0) at=7950n
let code_fsm = 32*(code5 gt 0.6) + 16*(code4 gt 0.6) + 8*(code3 gt 0.6) + 4*(code2 gt 0.6) + 2*(code1 gt 0.6) + (code0 gt 0.6)
meas tran v_ith  find v(ith)  at=7950n
meas tran v_ical find v(ical) at=7950n

* power while comparing, bench currents included
let supply = v(vdd) * (i(vith) + i(vical) + i(vibias) - i(vdd))
meas tran power avg supply from=8000n to=11600n
let power_uw = power * 1e6
print cal_cycles code_fsm power_uw v_ith v_ical release_wrong

* decisions, read at the first and the fourth clock edge of each slot, after
* the first decision after release
* linearize starts a new plot, so the figures above are printed first
linearize v(dout) v(half)
let expect = vector(18)
compose expect values 1 0 1 1 0 0 1 0 0 1 1 1 0 1 0 0 0 1
let wrong = $release_wrong
let slot = 0
while slot lt 18
  let first = floor((8045n + slot * 200n) / 0.2n)
  let last  = floor((8195n + slot * 200n) / 0.2n)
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
