#!/usr/bin/env tclsh
# =============================================================================
# run_flow.tcl    Calibration FSM through ORFS, routed and timed
# =============================================================================

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root flow figures.tcl]

proc fail {message} {
    puts stderr "flow: $message"
    exit 1
}

proc tail {path {count 20}} {
    if {[catch {read_text $path} text]} {
        return ""
    }
    return [join [lrange [split [string trimright $text] "\n"] end-[expr {$count - 1}] end] "\n"]
}

if {[llength $argv] != 1} {
    fail "usage: tclsh flow/run_flow.tcl WORK_FOLDER"
}
if {![info exists ::env(FLOW_HOME)] || ![file isdirectory $::env(FLOW_HOME)]} {
    fail "FLOW_HOME does not name the ORFS flow folder"
}
set flow_home [file normalize $::env(FLOW_HOME)]
set work      [file normalize [lindex $argv 0]]
if {[string first $flow_home/ $work/] == 0} {
    fail "the work folder must lie outside $flow_home"
}
file mkdir $work

set config  [file join $root flow config.mk]
set sdc     [file join $root flow tekcmp_cal_fsm.sdc]
set design  ihp-sg13g2/tekcmp_cal_fsm/base
set make    [list make -C $flow_home --no-print-directory DESIGN_CONFIG=$config WORK_HOME=$work]

# -----------------------------------------------------------------------------
# Flow
# -----------------------------------------------------------------------------

# ORFS tracks no change of configuration, so every run starts afresh.
foreach folder {logs objects reports results} {
    file delete -force [file join $work $folder $design]
}
file delete -force {*}[glob -nocomplain -directory $work \
    timing_*.log constraints_*.sdc summary.txt flow.log]

set flow_log [file join $work flow.log]
if {[catch {exec {*}$make finish >& $flow_log}]} {
    fail "ORFS stopped, see $flow_log\n[tail $flow_log]"
}

set results [file join $work results $design]
set reports [file join $work reports $design]
set logs    [file join $work logs $design]

# -----------------------------------------------------------------------------
# Detailed-route violations
# -----------------------------------------------------------------------------

if {[catch {figures::route_violations \
        [file join $reports 5_route_drc.rpt] [file join $logs 5_2_route.log]} violations]} {
    fail "route violations: $violations"
}

# -----------------------------------------------------------------------------
# Timing, one corner at a time
# -----------------------------------------------------------------------------

set ::env(TEKCMP_ODB)  [file join $results 6_final.odb]
set ::env(TEKCMP_SPEF) [file join $results 6_final.spef]
set ::env(TEKCMP_SDC)  $sdc
set ::env(TEKCMP_OUT)  $work

set setup {}
set hold  {}
set summary {}
foreach corner {slow fast} {
    set variable [string toupper $corner]_LIB_FILES
    if {[catch {exec {*}$make print-$variable 2>@1} printed]
        || ![regexp -line "^$variable: (\\S+)\\s*\$" $printed -> liberty]} {
        fail "no $variable from the flow's configuration"
    }
    set ::env(TEKCMP_CORNER)  $corner
    set ::env(TEKCMP_LIBERTY) $liberty

    set log [file join $work timing_$corner.log]
    if {[catch {exec openroad -no_init -threads 1 -exit [file join $root flow measure.tcl] >& $log}]} {
        fail "timing at the $corner corner stopped, see $log\n[tail $log]"
    }
    if {[catch {
        lassign [figures::derate [file join $work constraints_$corner.sdc]] early late
        if {abs($early - 0.95) > 1e-6 || abs($late - 1.05) > 1e-6} {
            error "derate is $early and $late, not 0.95 and 1.05"
        }
        set slacks [figures::corner_slacks $log]
    } message]} {
        fail "$corner corner: $message"
    }
    lappend setup [dict get $slacks setup]
    lappend hold  [dict get $slacks hold]

    lappend summary [format "%-5s setup %9.4f ns  hold %7.4f ns" \
        $corner [dict get $slacks setup] [dict get $slacks hold]]
}

# -----------------------------------------------------------------------------
# Routed netlist around the channel model
# -----------------------------------------------------------------------------

# The kit's cell models run without their timing, because Icarus cannot read
# their specify blocks.
set cell_models [file join $::env(PDK_ROOT) ihp-sg13g2 libs.ref sg13g2_stdcell verilog]
set image [file join $work routed_tb.vvp]
set bench_log [file join $work routed_tb.log]
if {[catch {exec iverilog -g2012 -gno-specify -o $image \
        [file join $cell_models sg13g2_stdcell.v] [file join $cell_models sg13g2_udp.v] \
        [file join $results 6_final.v] \
        [file join $root benches fsm tekcmp_fsm_model_tb.sv] \
        [file join $root model tekcmp_channel.sv] >& $bench_log}]} {
    fail "the routed netlist did not compile, see $bench_log\n[tail $bench_log]"
}
if {[catch {exec vvp -N $image >& $bench_log}] || [catch {
        set text [read_text $bench_log]
        if {![bench_finished $text]} {
            error "the bench did not finish"
        }
        set routed_failures [count_figure $text failures]
    } message]} {
    fail "routed netlist: $message, see $bench_log"
}

# Size, for the record only
set text [read_text $log]
foreach {pattern name} {
    {^Design area (\S+ um\^2 \S+ utilization)} area
    {^(cells \d+)}                             cells
    {^die (.*)$}                               die
} {
    if {![regexp -line $pattern $text -> $name]} {
        set $name "not reported"
    }
}
lappend summary "$cells without fill, design area $area, die {$die} um"
set channel [open [file join $work summary.txt] w]
puts $channel [join $summary "\n"]
close $channel

puts [figures::lines $violations [figures::worst $setup] [figures::worst $hold]]
puts "routed_failures = $routed_failures"
