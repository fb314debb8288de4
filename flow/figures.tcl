# =============================================================================
# figures.tcl    Routing and timing figures from the flow's reports
# =============================================================================

namespace eval figures {}

source [file join [file dirname [file normalize [info script]]] .. benches common figures.tcl]

proc figures::number {text what} {
    if {![is_number $text]} {
        error "$what is not a number: '$text'"
    }
    return [expr {double($text)}]
}

# -----------------------------------------------------------------------------
# Detailed routing
# -----------------------------------------------------------------------------

# The router's last count in its log must agree with the entries of its
# violation report. An empty report stands for zero only with that count.
proc figures::route_violations {report_path log_path} {
    set report [read_text $report_path]
    set log    [read_text $log_path]

    set counts [regexp -all -inline -line {Number of violations = (\S+)\s*$} $log]
    if {![llength $counts]} {
        error "no violation count in $log_path"
    }
    set last [string trimright [lindex $counts end] .]
    if {![string is digit -strict $last]} {
        error "violation count is not a whole number: '$last'"
    }
    set logged [scan $last %d]

    set entries 0
    foreach line [split $report "\n"] {
        if {[string trim $line] eq ""} continue
        if {[regexp {^violation type: } $line]} {
            incr entries
        } elseif {![regexp {^\s+(srcs|bbox|congestion)} $line]} {
            error "unread line in $report_path: '$line'"
        }
    }

    if {$entries != $logged} {
        error "$report_path lists $entries violations, $log_path counts $logged"
    }
    return $logged
}

# -----------------------------------------------------------------------------
# Timing
# -----------------------------------------------------------------------------

# One corner's log, with one 'worst slack max' and one 'worst slack min' line,
# gives {setup SLACK hold SLACK} in ns.
proc figures::corner_slacks {log_path} {
    set log [read_text $log_path]
    set slacks {}
    foreach {side key} {max setup min hold} {
        set found [regexp -all -inline -line "^worst slack $side (.*)\$" $log]
        if {[llength $found] != 2} {
            error "expected one 'worst slack $side' line in $log_path, found [expr {[llength $found] / 2}]"
        }
        dict set slacks $key [number [string trim [lindex $found 1]] "$key slack in $log_path"]
    }
    return $slacks
}

proc figures::worst {values} {
    if {![llength $values]} {
        error "no values to pick the worst from"
    }
    set worst {}
    foreach value $values {
        set value [number $value "slack"]
        if {$worst eq "" || $value < $worst} {
            set worst $value
        }
    }
    return $worst
}

# The derate in force, {early late}, from the constraints as the timer wrote
# them back. Both must be set, and only once each.
proc figures::derate {sdc_path} {
    set sdc [read_text $sdc_path]
    set derate {}
    foreach side {early late} {
        set found [regexp -all -inline -line "^set_timing_derate -$side (\\S+)\\s*\$" $sdc]
        if {[llength $found] != 2} {
            error "expected one '-$side' derate in $sdc_path, found [expr {[llength $found] / 2}]"
        }
        lappend derate [number [lindex $found 1] "$side derate in $sdc_path"]
    }
    return $derate
}

# -----------------------------------------------------------------------------
# Output
# -----------------------------------------------------------------------------

proc figures::lines {violations setup hold} {
    return [join [list \
        "route_violations = $violations" \
        [format "setup_slack_ns = %.4f" $setup] \
        [format "hold_slack_ns = %.4f" $hold]] "\n"]
}
