# =============================================================================
# measure.tcl    Measurements behind the datasheet curves
# =============================================================================

namespace eval measure {}

source [file join [file dirname [file normalize [info script]]] .. benches common waveform.tcl]

# -----------------------------------------------------------------------------
# Reading
# -----------------------------------------------------------------------------

# Tables come from ngspice's wrdata with wr_singlescale and wr_vecnames set.
# Appended runs repeat the header line, so the file is returned as a list of
# blocks, each a dict of names and rows.
proc measure::read_table {path} {
    if {![file readable $path]} {
        error "cannot read $path"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel

    set blocks {}
    set names {}
    set rows {}
    set number 0
    foreach line [split $text "\n"] {
        incr number
        set fields [regexp -all -inline {\S+} $line]
        if {![llength $fields]} {
            continue
        }
        if {![string is double -strict [lindex $fields 0]]} {
            if {[llength $names]} {
                lappend blocks [measure::block $path $names $rows]
            }
            set names $fields
            set rows {}
            continue
        }
        if {![llength $names]} {
            error "$path:$number: data before a header line"
        }
        if {[llength $fields] != [llength $names]} {
            error "$path:$number: [llength $fields] values under [llength $names] names"
        }
        foreach field $fields {
            if {![string is double -strict $field]} {
                error "$path:$number: '$field' is not a number"
            }
        }
        lappend rows $fields
    }
    if {![llength $names]} {
        error "$path holds no table"
    }
    lappend blocks [measure::block $path $names $rows]
    return $blocks
}

proc measure::block {path names rows} {
    if {![llength $rows]} {
        error "$path: a table with no rows"
    }
    return [dict create names $names rows $rows]
}

proc measure::column {block name} {
    set index [lsearch -exact [dict get $block names] $name]
    if {$index < 0} {
        error "no column '$name' among [dict get $block names]"
    }
    set values {}
    foreach row [dict get $block rows] {
        lappend values [lindex $row $index]
    }
    return $values
}

# -----------------------------------------------------------------------------
# Waveforms
# -----------------------------------------------------------------------------

# Slope dy/dx at every point, central differences inside, one-sided at the ends
proc measure::slope {xs ys} {
    set count [llength $xs]
    if {$count < 3 || [llength $ys] != $count} {
        error "slope needs at least three points of x and y"
    }
    for {set i 1} {$i < $count} {incr i} {
        if {[lindex $xs $i] <= [lindex $xs [expr {$i - 1}]]} {
            error "x does not rise at point $i"
        }
    }
    set slopes {}
    for {set i 0} {$i < $count} {incr i} {
        set low  [expr {$i == 0 ? 0 : $i - 1}]
        set high [expr {$i == $count - 1 ? $i : $i + 1}]
        set dx [expr {double([lindex $xs $high] - [lindex $xs $low])}]
        lappend slopes [expr {([lindex $ys $high] - [lindex $ys $low]) / $dx}]
    }
    return $slopes
}

# Deviation of each value from the straight line through the first and last
proc measure::endpoint_deviation {values} {
    set count [llength $values]
    if {$count < 3} {
        error "end-point deviation needs at least three values"
    }
    set first [lindex $values 0]
    set step [expr {([lindex $values end] - $first) / double($count - 1)}]
    set deviations {}
    set index 0
    foreach value $values {
        lappend deviations [expr {$value - $first - $index * $step}]
        incr index
    }
    return $deviations
}

# -----------------------------------------------------------------------------
# Channel figures
# -----------------------------------------------------------------------------

# Column current at which cmp rises through vdd/2 in a DC sweep
proc measure::trip {block {current i(vcol)}} {
    set vdd [lindex [measure::column $block v(vdd)] 0]
    return [waveform::crossing [measure::column $block $current] \
                [measure::column $block v(cmp)] [expr {$vdd / 2.0}] rise]
}

# Another column's value at the trip (the threshold current, v(in))
proc measure::at_trip {block name {current i(vcol)}} {
    set trip [measure::trip $block $current]
    return [waveform::value_at [measure::column $block $current] [measure::column $block $name] $trip]
}

# Trim code on the lines v(fsm_code5) to v(fsm_code0) at the first point of
# a sweep, each read against vdd/2
proc measure::code {block} {
    set level [expr {[lindex [measure::column $block v(vdd)] 0] / 2.0}]
    set code 0
    foreach bit {5 4 3 2 1 0} {
        set line [lindex [measure::column $block v(fsm_code$bit)] 0]
        set code [expr {2 * $code + ($line > $level)}]
    }
    return $code
}

# Delays of a step transient whose input changes level at every multiple of
# segment. An edge counts where cmp ends on the other side of vdd/2. As in the
# delay bench, the input's half-way point is the mean of its settled levels
# before and after the edge, and the delay runs from there to cmp at vdd/2.
# Returns one dict per edge: edge (rise or fall), overdrive and start (both
# past the trip, positive), delay.
proc measure::delays {block trip segment} {
    set times    [measure::column $block time]
    set currents [measure::column $block i(vcol)]
    set outputs  [measure::column $block v(cmp)]
    set level [expr {[lindex [measure::column $block v(vdd)] 0] / 2.0}]
    set end [lindex $times end]
    set guard [expr {0.05 * $segment}]

    set edges {}
    for {set k 1} {($k + 1) * $segment <= $end * (1 + 1e-9)} {incr k} {
        set start [expr {$k * $segment}]
        set before_time [expr {$start - $guard}]
        set after_time  [expr {$start + $segment - $guard}]
        set before [waveform::value_at $times $currents $before_time]
        set after  [waveform::value_at $times $currents $after_time]
        set earlier [waveform::value_at $times $currents [expr {$start - 2 * $guard}]]
        if {abs($before - $earlier) > 0.01 * abs($after - $before)} {
            error "input still moving before the edge at $start s"
        }
        set out_before [waveform::value_at $times $outputs $before_time]
        set out_after  [waveform::value_at $times $outputs $after_time]
        if {($out_before - $level) * ($out_after - $level) > 0} {
            continue
        }
        set edge [expr {$after > $before ? "rise" : "fall"}]
        set half [expr {($before + $after) / 2.0}]
        set t_in  [waveform::crossing $times $currents $half $edge $before_time $after_time]
        set t_out [waveform::crossing $times $outputs $level $edge $before_time $after_time]
        lappend edges [dict create edge $edge \
            overdrive [expr {abs($after - $trip)}] start [expr {abs($before - $trip)}] \
            delay [expr {$t_out - $t_in}]]
    }
    if {![llength $edges]} {
        error "no decision in the step transient"
    }
    return $edges
}

# -----------------------------------------------------------------------------
# Sign-off table
# -----------------------------------------------------------------------------

# Values of one row from signoff's spec/values.csv, as a dict of corner to a
# list of sample and value pairs
proc measure::samples {path row} {
    if {![file readable $path]} {
        error "cannot read $path"
    }
    set channel [open $path r]
    set lines [split [string trim [read $channel]] "\n"]
    close $channel
    if {[lindex $lines 0] ne "row,where,value,unit,netlist"} {
        error "$path: not a signoff values table"
    }
    set result [dict create]
    set number 1
    foreach line [lrange $lines 1 end] {
        incr number
        set fields [measure::csv_fields $line]
        if {[llength $fields] != 5} {
            error "$path:$number: [llength $fields] fields"
        }
        if {[lindex $fields 0] ne $row} {
            continue
        }
        if {![regexp {^(\S+) sample (\d+)$} [lindex $fields 1] -> corner sample]} {
            error "$path:$number: '[lindex $fields 1]' is no corner and sample"
        }
        set value [lindex $fields 2]
        if {![string is double -strict $value]} {
            error "$path:$number: '$value' is not a number"
        }
        dict lappend result $corner [list $sample $value]
    }
    if {![dict size $result]} {
        error "$path holds no samples of row $row"
    }
    return $result
}

# Fields of one CSV line, where a field in double quotes may hold commas and
# doubled quotes
proc measure::csv_fields {line} {
    set fields {}
    set field ""
    set quoted 0
    set length [string length $line]
    for {set i 0} {$i < $length} {incr i} {
        set char [string index $line $i]
        if {$quoted} {
            if {$char eq "\"" && [string index $line [expr {$i + 1}]] eq "\""} {
                append field "\""
                incr i
            } elseif {$char eq "\""} {
                set quoted 0
            } else {
                append field $char
            }
        } elseif {$char eq "\""} {
            set quoted 1
        } elseif {$char eq ","} {
            lappend fields $field
            set field ""
        } else {
            append field $char
        }
    }
    if {$quoted} {
        error "unclosed quote in '$line'"
    }
    lappend fields $field
    return $fields
}

# The pair of largest magnitude from a list of label and value pairs
proc measure::worst {pairs} {
    if {![llength $pairs]} {
        error "no values to pick the worst from"
    }
    set worst [lindex $pairs 0]
    foreach pair [lrange $pairs 1 end] {
        if {abs([lindex $pair 1]) > abs([lindex $worst 1])} {
            set worst $pair
        }
    }
    return $worst
}
