model: block runs of the channel for the real-number model
* =============================================================================
* blocks.sp    Trip, trim step and delay runs for the channel model
* =============================================================================

* setup.sp is written into the run folder by model.tcl. It holds the corner's
* header, the cells, the static FSM levels, the rig and the column's PWL.
.include setup.sp

* column source, shunt and capacitance as in the delay bench
xcolr   col_ref col_set vddb tb_refsink
xcol    col_src col_ref vddb tb_isource_fast
vcol    col_src in 0
rsh     in 0 200k
csh     in 0 100f
vrst    rst_n 0 {vdd}

.save i(vcol) i(vith) v(in) v(cmp) v(half)

.control
set wr_singlescale
set wr_vecnames
option numdgt=10

* trip at code 32, round high
dc icol 4u 20u 0.01u
wrdata dc_code32.txt i(vcol) i(vith) v(in) v(cmp) v(half)
meas dc trip_ref when v(cmp)=v(half) rise=1
set trip_value = $&trip_ref

* trips at codes 16 and 48 for the trim step
alterparam code_static = 16
reset
dc icol 4u 20u 0.01u
wrdata dc_code16.txt i(vcol) i(vith) v(in) v(cmp) v(half)

alterparam code_static = 48
reset
dc icol 4u 20u 0.01u
wrdata dc_code48.txt i(vcol) i(vith) v(in) v(cmp) v(half)

* steps about the code-32 trip
* The step levels need the trip before the transient starts, so ngspice's own
* measure places them, and model.tcl checks it against the trip it finds.
alterparam code_static = 32
alterparam itrip = $trip_value
reset
echo "placed_trip_a = $trip_value"
* The step is capped at 0.5 ns, as in the delay bench. The transient runs at
* ngspice's default tolerance, because at ff_hot with a unit missing from the
* trim DAC's diode it stopped at 106 ns with a time step too small at 1e-4.
option reltol=1e-3
tran 0.1n $&tstop 0 0.5n
wrdata steps.txt i(vcol) v(cmp) v(half)
.endc
.end
