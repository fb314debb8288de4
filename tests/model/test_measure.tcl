# =============================================================================
# test_measure.tcl    Tests of the model bench's measurements
# =============================================================================

set root [file normalize [file join [file dirname [info script]] .. ..]]
source [file join $root benches model measure.tcl]
set cases [file join $root tests cases]

set passed 0
set failed 0

proc check {name condition} {
    global passed failed
    if {[catch {uplevel 1 [list expr $condition]} result] || !$result} {
        puts "FAIL $name"
        incr failed
    } else {
        incr passed
    }
}

proc fails {name script {pattern *}} {
    global passed failed
    if {[catch {uplevel 1 $script} message] && [string match $pattern $message]} {
        incr passed
    } else {
        puts "FAIL $name (no error, or another one: $message)"
        incr failed
    }
}

proc near {value expected tolerance} {
    return [expr {abs($value - $expected) <= $tolerance}]
}

# -----------------------------------------------------------------------------
# Tables and figure files
# -----------------------------------------------------------------------------

set sweep_table [measure::read_table [file join $cases model_dc_sweep.txt]]
check "table columns" {[llength [dict keys $sweep_table]] == 6}
check "table rows"    {[llength [measure::column $sweep_table v(cmp)]] == 21}
fails "table missing"  {measure::read_table [file join $cases model_no_such_table.txt]} "*missing*"
fails "table ragged"   {measure::read_table [file join $cases model_table_ragged.txt]} "*fields*"
fails "table garbled"  {measure::read_table [file join $cases model_table_garbled.txt]} "*no number*"
fails "column missing" {measure::column $sweep_table v(b)} "*no column*"

set required {OFFSET LSB R_IN RISE_T0}
set figures [measure::read_figures [file join $cases model_params_good.txt] $required]
check "figures read"  {[dict get $figures LSB] == 1.256588e-07}
check "figures count" {[dict size $figures] == 4}
fails "figures garbled" {measure::read_figures [file join $cases model_params_garbled.txt] $required} "*no number*"
fails "figures missing" {measure::read_figures [file join $cases model_params_missing.txt] $required} "*RISE_T0 is missing*"
fails "figures nan"     {measure::read_figures [file join $cases model_params_nan.txt] $required} "*no number*"
fails "figures hex"     {measure::parse_figures "LSB = 0x10" LSB} "*no number*"
fails "figures twice"   {measure::parse_figures "LSB = 1\nLSB = 2" LSB} "*twice*"
fails "figures prose"   {measure::parse_figures "LSB is 1" LSB} "*not a*"
fails "figures file"    {measure::read_figures [file join $cases model_no_such_params.txt] LSB} "*missing*"

# written figures read back unchanged
set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] model_test_[pid].txt]
measure::write_figures $scratch [dict create OFFSET -1.25e-06 LSB 1.3e-07] {"a heading"}
set back [measure::read_figures $scratch {OFFSET LSB}]
file delete $scratch
check "figures round trip" {[dict get $back OFFSET] == -1.25e-06 && [dict get $back LSB] == 1.3e-07}

# -----------------------------------------------------------------------------
# Crossings and trip
# -----------------------------------------------------------------------------

# cmp rises linearly from 10.0 to 10.4 uA of the swept reference, so it
# crosses 0.6 V at 10.2 uA, where the column carries 10.2102 uA.
set dc [measure::dc_trip $sweep_table]
check "trip reference" {[near [dict get $dc trip_ref] 10.2e-6 1e-12]}
check "trip column"    {[near [dict get $dc trip_col] 10.2102e-6 1e-12]}
check "trip threshold" {[near [dict get $dc ith] 10.004e-6 1e-12]}
check "trip v(in)"     {[near [dict get $dc vin] 0.300312951 1e-8]}

# A falling cmp has no rising crossing, so a swapped polarity fails.
set sweep [measure::column $sweep_table i-sweep]
set falling [lmap value [measure::column $sweep_table v(cmp)] {expr {1.2 - $value}}]
fails "trip on a falling cmp" {measure::trip $sweep $falling 0.6} "*no rising crossing*"
check "falling crossing" {[near [waveform::crossing $sweep $falling 0.6 fall] 10.2e-6 1e-12]}

# v(in) follows 1.5 kohm in parallel with the 200 kohm shunt.
set rin [measure::input_resistance $sweep_table [dict get $dc trip_ref] 0.1e-6 200e3]
check "input resistance" {[near $rin 1500.0 0.1]}
fails "input resistance, no conductance" {measure::input_resistance $sweep_table [dict get $dc trip_ref] 0.1e-6 1000.0} "*no conductance*"

check "value at a step takes the later row" {[waveform::value_at {0 1 1 2} {0 0 5 5} 1] == 5}
check "value between rows" {[near [waveform::value_at {0 2} {1 3} 0.5] 1.5 1e-12]}
fails "value outside the data" {waveform::value_at {0 1} {0 1} 2} "*outside*"

# -----------------------------------------------------------------------------
# Step delay
# -----------------------------------------------------------------------------

# Rising step: half-way at 100.25 ns, cmp through 0.6 V at 107 ns.
# Falling step: half-way at 260.25 ns, cmp through 0.6 V at 265.5 ns.
set steps [measure::read_table [file join $cases model_step.txt]]
set times  [measure::column $steps time]
set input  [measure::column $steps i(vcol)]
set output [measure::column $steps v(cmp)]
lassign [measure::step_delay $times $input $output 0.6 rise 99e-9 179e-9] rise_delay rise_final
lassign [measure::step_delay $times $input $output 0.6 fall 259e-9 339e-9] fall_delay fall_final
check "rise delay"  {[near $rise_delay 6.75e-9 1e-14]}
check "fall delay"  {[near $fall_delay 5.25e-9 1e-14]}
check "rise level"  {[near $rise_final 10.8e-6 1e-15]}
check "fall level"  {[near $fall_final 9.2e-6 1e-15]}
fails "swapped edge" {measure::step_delay $times $input $output 0.6 fall 99e-9 179e-9} "*other way*"
fails "no decision in the window" {measure::step_delay $times $input $output 0.6 rise 99e-9 105e-9} "*crossing*"
set early [lreplace $output 2 3 1.2 1.2]
fails "output ahead of the input" {measure::step_delay $times $input $early 0.6 rise 99e-9 179e-9} "*before the input*"

# -----------------------------------------------------------------------------
# Fit and worst case
# -----------------------------------------------------------------------------

set overdrives {0.2e-6 0.5e-6 1.0e-6 2.0e-6 5.0e-6}
set delays [lmap overdrive $overdrives {expr {3.0e-9 + 5.0e-9 * log(1.0 + 1.2e-6 / $overdrive)}}]
lassign [measure::fit_delay $overdrives $delays 1.2e-6] t0 tau
check "fit T0"  {[near $t0 3.0e-9 1e-15]}
check "fit tau" {[near $tau 5.0e-9 1e-15]}
check "law at 0.8 uA" {[near [measure::law_delay 3.0e-9 5.0e-9 1.2e-6 0.8e-6] [expr {3.0e-9 + 5.0e-9 * log(2.5)}] 1e-18]}
set negative [lmap overdrive $overdrives {expr {-$overdrive}}]
lassign [measure::fit_delay $negative $delays 1.2e-6] t0 tau
check "fit on falling overdrives" {[near $t0 3.0e-9 1e-15] && [near $tau 5.0e-9 1e-15]}
lassign [measure::fit_delay $overdrives $delays 2.4e-6] t0 tau
check "start counts" {![near $tau 5.0e-9 1e-10]}
fails "fit on one point"   {measure::fit_delay {1e-6} {5e-9} 1.2e-6} "*two or more*"
fails "fit on equal points" {measure::fit_delay {1e-6 1e-6} {5e-9 6e-9} 1.2e-6} "*do not differ*"
fails "fit on zero overdrive" {measure::fit_delay {0 1e-6} {5e-9 6e-9} 1.2e-6} "*overdrive*"
fails "fit with no start" {measure::fit_delay {1e-6 2e-6} {5e-9 6e-9} 0} "*other side*"

lassign [measure::worst_error {{rise 8e-9 10e-9} {fall 9.5e-9 10e-9}}] worst name
check "worst, first"  {[near $worst 20.0 1e-9] && $name eq "rise"}
lassign [measure::worst_error {{fall 9.5e-9 10e-9} {rise 8e-9 10e-9}}] worst name
check "worst, second" {[near $worst 20.0 1e-9] && $name eq "rise"}
lassign [measure::worst_error {{rise 10.5e-9 10e-9} {fall 6e-9 5e-9}}] worst name
check "worst, model slow" {[near $worst 20.0 1e-9] && $name eq "fall"}
fails "worst of nothing" {measure::worst_error {}} "*nothing*"
fails "worst on a zero delay" {measure::worst_error {{rise 1e-9 0}}} "*transistor*"

puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
