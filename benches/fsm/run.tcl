#!/usr/bin/env tclsh
# =============================================================================
# run.tcl    FSM benches in Icarus, failures and reset unknowns
# =============================================================================

set root [file normalize [file join [file dirname [info script]] .. ..]]
source [file join $root benches common figures.tcl]

set work [expr {[info exists env(SIGNOFF_DIR)] ? $env(SIGNOFF_DIR) : [file join $root build fsm]}]
file mkdir $work

set fsm   [file join $root rtl tekcmp_cal_fsm.sv]
set model [file join $root model tekcmp_channel.sv]

# bench name, then its sources
set benches [list \
    model [list [file join $root benches fsm tekcmp_fsm_model_tb.sv] $model $fsm] \
    alone [list [file join $root tests fsm tekcmp_cal_fsm_tb.sv] $fsm]]

# compile and run
set failures 0
set unknowns 0
foreach {name sources} $benches {
    set image [file join $work fsm_$name.vvp]
    exec iverilog -g2012 -Wall -o $image {*}$sources 2>@1
    # A bench with failed checks stops with a non-zero status, so only its
    # own end line tells a finished run from a crash.
    set log [file join $work fsm_$name.log]
    catch {exec vvp -N $image > $log 2>@1}
    set output [read_text $log]
    if {![bench_finished $output]} {
        puts stderr "fsm: the $name bench did not finish\n$output"
        exit 1
    }
    incr failures [count_figure $output failures]
    incr unknowns [count_figure $output reset_unknowns]
}

puts "failures = $failures"
puts "reset_unknowns = $unknowns"
