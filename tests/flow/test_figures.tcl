# =============================================================================
# test_figures.tcl    Known answers for the flow's figure parser
# =============================================================================

set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
source [file join $root flow figures.tcl]

set cases [file join $root tests cases]
set passed 0
set failed 0

proc case {name} {
    return [file join $::cases $name]
}

proc report {label good detail} {
    if {$good} {
        incr ::passed
        puts "pass  $label"
    } else {
        incr ::failed
        puts "FAIL  $label: $detail"
    }
}

# A command that must return a value within the tolerance
proc expect {label command expected {tolerance 1e-9}} {
    if {[catch {uplevel #0 $command} result]} {
        report $label 0 "stopped with '$result'"
        return
    }
    set good [expr {[llength $result] == [llength $expected]}]
    foreach value $result want $expected {
        if {![string is double -strict $want]} {
            set same [expr {$value eq $want}]
        } else {
            set same [expr {[string is double -strict $value] && abs($value - $want) <= $tolerance}]
        }
        set good [expr {$good && $same}]
    }
    report $label $good "gave '$result', expected '$expected'"
}

# A command that must stop
proc refuse {label command} {
    set stopped [catch {uplevel #0 $command} result]
    report $label $stopped "gave '$result' where it must stop"
}

# -----------------------------------------------------------------------------
# Route violations
# -----------------------------------------------------------------------------

expect "five violations, report and log agree" \
    [list figures::route_violations [case flow_drc_five.rpt] [case flow_route_five.log]] 5
expect "last count of the log, empty report" \
    [list figures::route_violations [case flow_drc_empty.rpt] [case flow_route_zero.log]] 0
refuse "report lists five, log ends at zero" \
    [list figures::route_violations [case flow_drc_five.rpt] [case flow_route_zero.log]]
refuse "empty report, log counts five" \
    [list figures::route_violations [case flow_drc_empty.rpt] [case flow_route_five.log]]
refuse "log without a count" \
    [list figures::route_violations [case flow_drc_empty.rpt] [case flow_route_nocount.log]]
refuse "unread line in the report" \
    [list figures::route_violations [case flow_drc_garbled.rpt] [case flow_route_five.log]]
refuse "missing report" \
    [list figures::route_violations [case flow_drc_missing.rpt] [case flow_route_zero.log]]

# -----------------------------------------------------------------------------
# Corner slacks
# -----------------------------------------------------------------------------

expect "routed slow corner" \
    [list figures::corner_slacks [case flow_timing_slow.log]] {setup 36.2654 hold 0.1955}
expect "negative setup slack keeps its sign" \
    [list figures::corner_slacks [case flow_timing_negative.log]] {setup -1.25 hold 0.03}
refuse "unconstrained design (INF)" \
    [list figures::corner_slacks [case flow_timing_unconstrained.log]]
refuse "no hold line" \
    [list figures::corner_slacks [case flow_timing_no_hold.log]]
refuse "two setup lines" \
    [list figures::corner_slacks [case flow_timing_twice.log]]
refuse "garbled number" \
    [list figures::corner_slacks [case flow_timing_garbled.log]]
refuse "missing log" \
    [list figures::corner_slacks [case flow_timing_missing.log]]

# -----------------------------------------------------------------------------
# Worst of the corners
# -----------------------------------------------------------------------------

expect "worst of 0.3 and 0.1"     {figures::worst {0.3 0.1}}    0.1
expect "worst of 0.1 and 0.3"     {figures::worst {0.1 0.3}}    0.1
expect "worst of 0.5 and -0.2"    {figures::worst {0.5 -0.2}}   -0.2
expect "worst of -0.2 and 0.5"    {figures::worst {-0.2 0.5}}   -0.2
expect "worst of -0.4 and -0.2"   {figures::worst {-0.4 -0.2}}  -0.4
refuse "worst of nothing"         {figures::worst {}}
refuse "worst with INF"           {figures::worst {0.1 INF}}

# -----------------------------------------------------------------------------
# Derate and output
# -----------------------------------------------------------------------------

expect "derate as written back" \
    [list figures::derate [case flow_constraints.sdc]] {0.95 1.05}
refuse "late derate missing" \
    [list figures::derate [case flow_constraints_no_late.sdc]]

set lines [figures::lines 0 38.76544 -0.10051]
report "output lines" \
    [expr {$lines eq "route_violations = 0\nsetup_slack_ns = 38.7654\nhold_slack_ns = -0.1005"}] \
    "gave '$lines'"

puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
