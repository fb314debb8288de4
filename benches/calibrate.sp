calibrate: residual offset after calibration, untrimmed offset
* =============================================================================
* calibrate.sp    Residual offset at the settled code, untrimmed offset
* =============================================================================

.param usefsm = 1
.include common/fsm_cosim.sp
.include common/rig.sp

* KLU solves the large sparse matrix of the extracted core faster than the
* default solver, with the same results. It is kept out of .noise runs.
.option klu

* reset released at 100 ns
vrst    rst_src 0 pwl(0 0 100n 0 100.2n {vdd})
rrst    rst_src rst_n 1k

* column: cells off while calibrating, swept afterwards
icol    col_set 0 dc 0
xcolr   col_ref col_set vddb tb_refsink
xcol    col_src col_ref vddb tb_isource
vcol    col_src in 0
rsh     in 0 200k
csh     in 0 100f

* -----------------------------------------------------------------------------
* Input noise
* -----------------------------------------------------------------------------

* The transient's devices are silent, so the channel's input noise is injected
* at in while it calibrates. A seeded Gaussian current held for 4 ns drives a
* shelf (pole 4.6 MHz, zero 7.6 MHz), and a 59 MHz pole behind it leaves a
* current at in without steps. The seed is the run's own. The held source must
* be a current, because a trrandom voltage source in its place stopped every
* run within 140 ns with time steps of 1e-21 s.
*
* The shape was sized on the noise bench's calibration spectrum (cal high,
* capacitor on b, trip at code 32, nominal sample, extracted core), run at the
* four corners. Densities in pA/rtHz at in:
*
*   MHz        0.5     1      2      5     10     20     40
*   tt         12.1   12.4   13.7   13.4   10.9    8.3    7.8
*   ss_cold    11.1   11.7   13.5   13.1   10.6    8.3    7.6
*   ff_hot     15.1   14.5   14.7   13.7   11.2    8.7    8.3
*   ss_hot     12.7   13.3   13.9   12.7   10.4    8.4    8.4
*   injected   20.5   20.3   19.5   16.6   14.0   12.2   10.0
*
* The injected density is at least 1.2 times the largest of the four from 0.5
* to 40 MHz, well beyond the 5 to 10 MHz bandwidth of b during calibration
* (3 dB points of the transimpedance in the same runs). One fixed shape
* serves every corner, because the four spectra agree within 11 % from 2 to
* 40 MHz. A .noise analysis in each run would need its own trip sweep and,
* since KLU breaks .noise, another solver, for a shape that differs by less
* than that.
.param noise_sigma = 17u  noise_step = 4n
inraw    0            noise_shelf  dc 0 trrandom(2 {noise_step} 0 {noise_sigma} 0)
rnshelf  noise_shelf  0            13.6k
rnzero   noise_shelf  noise_zero   21k
cnzero   noise_zero   0            1p
enbuf    noise_buf    0            noise_shelf 0 1
rnpole   noise_buf    noise_out    1k
cnpole   noise_out    0            2.7p
gnoise   in           0            noise_out 0 1u

.control
save v(half) v(cmp) v(ith) v(ical) v(fsm_done) v(fsm_code5) v(fsm_code4)
+ v(fsm_code3) v(fsm_code2) v(fsm_code1) v(fsm_code0) i(vcol) i(vith)
save v(xdut.xcore.vcg)

* -----------------------------------------------------------------------------
* Calibration
* -----------------------------------------------------------------------------

* The search transient runs at ngspice's default tolerance, with a 0.5 ns
* longest step. The trip sweeps return to reltol=1e-4, because they resolve
* nanoamperes. trtol stays at the 1 that ngspice sets for XSPICE devices,
* because xtrtol=7 stopped one run of 20 with a time step too small. A 1 ns
* longest step stopped two of 20 runs at ss_cold the same way.
option reltol=1e-3
tran 1n 2080n 0 0.5n
option reltol=1e-4

* The code counts only when done rose before it was read.
let t_done = 0
meas tran t_done when v(fsm_done)=v(half) rise=1 from=100n
meas tran done_read find v(fsm_done) at=2070n
meas tran level find v(half) at=2070n
let done_ok = (t_done gt 100n) & (t_done lt 2070n) & (done_read gt level)
set done_ok = $&done_ok

meas tran code5 find v(fsm_code5) at=2070n
meas tran code4 find v(fsm_code4) at=2070n
meas tran code3 find v(fsm_code3) at=2070n
meas tran code2 find v(fsm_code2) at=2070n
meas tran code1 find v(fsm_code1) at=2070n
meas tran code0 find v(fsm_code0) at=2070n
let code_fsm = 32*(code5 gt level) + 16*(code4 gt level) + 8*(code3 gt level) + 4*(code2 gt level) + 2*(code1 gt level) + (code0 gt level)
meas tran v_ith  find v(ith)  at=1500n
meas tran v_ical find v(ical) at=1500n
set fsm_code = $&code_fsm
print v_ith v_ical
if $done_ok = 1
  print code_fsm
end

* -----------------------------------------------------------------------------
* Trip at the settled code, released
* -----------------------------------------------------------------------------

* Each trip is found on a 100 nA grid, then swept again on the 5 nA grid about
* it. The grids reach 1 uA below and 1.5 uA above the threshold for the
* residual and 4 uA either side for the untrimmed offset, a little beyond
* the trim's range, so a trip outside them gives no figure. Each sweep starts
* three points early and reads nothing there, because where the first point
* comes from ngspice's transient fallback (ss_hot) it and the next one can be
* off the solution.
alterparam usefsm = 0
alterparam code_static = $fsm_code
alterparam cal_static = 0
alterparam round_static = 0
reset
if $done_ok = 1
  dc icol 8.7u 11.5u 0.1u
  meas dc swept5 find v(fsm_code5) at=9u
  meas dc swept4 find v(fsm_code4) at=9u
  meas dc swept3 find v(fsm_code3) at=9u
  meas dc swept2 find v(fsm_code2) at=9u
  meas dc swept1 find v(fsm_code1) at=9u
  meas dc swept0 find v(fsm_code0) at=9u
  meas dc swept_level find v(half) at=9u
  let code_swept = 32*(swept5 gt swept_level) + 16*(swept4 gt swept_level) + 8*(swept3 gt swept_level) + 4*(swept2 gt swept_level) + 2*(swept1 gt swept_level) + (swept0 gt swept_level)
  set swept_code = $&code_swept
  print code_swept
  meas dc trip_coarse when v(cmp)=v(half) from=9u
  let fine_start = 9u + 5n * floor((trip_coarse - 150n - 9u) / 5n)
  let fine_stop  = fine_start + 300n
  let fine_lead  = fine_start - 15n
  set fine_from = $&fine_start
  dc icol $&fine_lead $&fine_stop 5n
  meas dc trip_col find i(vcol) when v(cmp)=v(half) from=$fine_from
  meas dc threshold find i(vith) when v(cmp)=v(half) from=$fine_from
  let residual_na = (trip_col - threshold) * 1e9
  set residual_value = $&residual_na
  print residual_na
end

* -----------------------------------------------------------------------------
* Untrimmed offset
* -----------------------------------------------------------------------------

* code 32 with the half-LSB sink on, which leaves only the DAC's 8.5 LSB of
* shunt compensation
alterparam code_static = 32
alterparam round_static = 1
reset
dc icol 5.7u 14.3u 0.1u
meas dc trip_raw_coarse when v(cmp)=v(half) from=6u
let fine_start = 6u + 5n * floor((trip_raw_coarse - 150n - 6u) / 5n)
let fine_stop  = fine_start + 300n
let fine_lead  = fine_start - 15n
set fine_from = $&fine_start
dc icol $&fine_lead $&fine_stop 5n
meas dc trip_raw find i(vcol) when v(cmp)=v(half) from=$fine_from
meas dc threshold_raw find i(vith) when v(cmp)=v(half) from=$fine_from
let untrimmed_na = (trip_raw - threshold_raw) * 1e9
print untrimmed_na

* The residual counts only where done rose before the code read and the
* sweep ran at the FSM's own code.
if $done_ok = 0
  echo "Error: done did not rise between the release and the code read"
else
  if $swept_code = $fsm_code
    let residual_abs_na = abs($residual_value)
    print residual_abs_na
  else
    echo "Error: the swept code $swept_code differs from the FSM code $fsm_code"
  end
end

* -----------------------------------------------------------------------------
* Bias during the search
* -----------------------------------------------------------------------------

* vcg at the reset release and at the code read. Both start at zero, so a
* failed measurement prints no shift.
setplot tran1
let vcg_release = 0
let vcg_read = 0
meas tran vcg_release find v(xdut.xcore.vcg) at=100n
meas tran vcg_read    find v(xdut.xcore.vcg) at=2070n
if (vcg_release gt 0) & (vcg_read gt 0)
  let vcg_shift_mv = 1e3 * (vcg_read - vcg_release)
  print vcg_shift_mv
end
.endc
.end
