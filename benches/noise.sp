noise: input-referred noise of the channel at the trip point
* =============================================================================
* noise.sp    Input-referred noise at the trip, and a resistor noise check
* =============================================================================

.param usefsm = 0
.include common/fsm_cosim.sp
.include common/rig.sp
.param code_static = 32 round_static = 1 cal_static = 0

* KLU gives wrong .noise results in this ngspice.
.option sparse

icol    col_set 0 dc 10u ac 1
xcolr   col_ref col_set vddb tb_refsink
xcol    col_src col_ref vddb tb_isource_fast
vcol    col_src in 0
rsh     in 0 200k
csh     in 0 100f
vrst    rst_n 0 {vdd}

* kit poly resistor alone, and an ideal one for its thermal noise
irtest  vdd rtest dc 1u ac 1
xrtest  rtest 0 0 rhigh w=0.5u l=17u
iridl   vdd ridl dc 1u ac 1
rridl   ridl 0 50k

* input of the calibration spectrum, no current of its own
iprobe  in 0 dc 0 ac 1

.control
* trip point, then noise from the column source to b
dc icol 4u 18u 0.01u
meas dc trip when v(cmp)=v(half)
alter icol dc = $&trip
op
noise v(xdut.b) icol dec 20 1k 20g
let onoise_uv = onoise_total * 1e6
setplot noise1
* The spectra are densities, so their ratio is the transimpedance.
let gain_low = onoise_spectrum[0] / inoise_spectrum[0]
* 20 points a decade from 1 kHz, so index 60 is 1 MHz
let inoise_density_pa = inoise_spectrum[60] * 1e12
print gain_low inoise_density_pa
set gain_value = $&gain_low
setplot noise2
let inoise_na = onoise_total / $gain_value * 1e9
print onoise_uv inoise_na

* The kit resistor's noise at 100 MHz, where flicker noise is gone, against
* an ideal 50 kohm resistor scaled to its value. Index 20 is 100 MHz.
op
let r_ohm = v(rtest) / 1u
set r_value = $&r_ohm
noise v(rtest) irtest dec 10 1meg 1g
setplot noise3
let rnoise = onoise_spectrum[20]
set rnoise_value = $&rnoise
noise v(ridl) iridl dec 10 1meg 1g
setplot noise5
let ideal = onoise_spectrum[20] * sqrt($r_value / 50e3)
let rhigh_noise_ratio = $rnoise_value / ideal
let r_kohm = $r_value / 1e3
print r_kohm rhigh_noise_ratio

* Spectrum during calibration, which sizes the noise that the calibrate bench
* injects: cal high with the capacitor on b, column off, and ical at the trip
* at code 32. It is referred to in itself, so the column source's own roll-off
* stays out. An alter before reset would be lost, so icol is set after it. One
* sweep finds the trip, because a second one renumbers the noise plots.
alterparam cal_static = 1
alterparam round_static = 0
reset
alter icol dc = 0
dc iical 5u 15u 0.02u
meas dc trip_cal when v(cmp)=v(half)
alter iical dc = $&trip_cal
op
noise v(xdut.b) iprobe dec 10 100k 1g
setplot noise7
let freq_mhz  = frequency / 1e6
let inoise_pa = inoise_spectrum * 1e12
let onoise_nv = onoise_spectrum * 1e9
print freq_mhz inoise_pa onoise_nv
.endc
.end
