# =============================================================================
# measure.tcl    Measurements of the channel model bench
# =============================================================================

namespace eval measure {}

source [file join [file dirname [file normalize [info script]]] .. common waveform.tcl]
source [file join [file dirname [file normalize [info script]]] .. common figures.tcl]

# -----------------------------------------------------------------------------
# Tables and figure files
# -----------------------------------------------------------------------------

# A table is a header of column names and rows of plain numbers, as ngspice's
# wrdata writes with wr_vecnames and wr_singlescale. It is returned as a dict
# from name to column.
proc measure::read_table {path} {
    if {![file readable $path]} {
        error "table $path is missing"
    }
    set lines [split [string trim [read_text $path]] "\n"]
    if {[llength $lines] < 3} {
        error "table $path holds fewer than two rows"
    }

    set names [regexp -all -inline {\S+} [lindex $lines 0]]
    set width [llength $names]
    if {$width < 2 || [llength [lsort -unique $names]] != $width} {
        error "table $path has no usable header"
    }
    set columns [lrepeat $width {}]
    set row 1
    foreach line [lrange $lines 1 end] {
        incr row
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] != $width} {
            error "table $path, line $row: [llength $fields] fields under $width names"
        }
        for {set index 0} {$index < $width} {incr index} {
            set value [lindex $fields $index]
            if {![is_number $value]} {
                error "table $path, line $row: '$value' is no number"
            }
            lset columns $index end+1 [expr {double($value)}]
        }
    }

    set table [dict create]
    foreach name $names column $columns {
        dict set table $name $column
    }
    return $table
}

proc measure::column {table name} {
    if {![dict exists $table $name]} {
        error "no column $name (have [dict keys $table])"
    }
    return [dict get $table $name]
}

# Figure files hold "name = number" lines. Blank lines and lines starting
# with # are skipped, anything else fails, and so does a missing name.
proc measure::parse_figures {text required {source "figures"}} {
    set figures [dict create]
    set row 0
    foreach line [split $text "\n"] {
        incr row
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} {
            continue
        }
        if {![regexp {^([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)$} $line -> name value]} {
            error "$source, line $row: not a 'name = number' line: $line"
        }
        if {![is_number $value]} {
            error "$source, line $row: '$value' is no number"
        }
        if {[dict exists $figures $name]} {
            error "$source, line $row: $name given twice"
        }
        dict set figures $name [expr {double($value)}]
    }
    foreach name $required {
        if {![dict exists $figures $name]} {
            error "$source: $name is missing"
        }
    }
    return $figures
}

proc measure::read_figures {path required} {
    if {![file readable $path]} {
        error "figure file $path is missing"
    }
    return [parse_figures [read_text $path] $required $path]
}

proc measure::write_figures {path figures {heading ""}} {
    set channel [open $path w]
    foreach line $heading {
        puts $channel "# $line"
    }
    dict for {name value} $figures {
        puts $channel [format "%-12s = %.6e" $name $value]
    }
    close $channel
}

# -----------------------------------------------------------------------------
# Waveforms
# -----------------------------------------------------------------------------

# Delay of one step, from the input's half-way point to the output crossing
# its level. The input's levels are taken at before and after, which bound
# the search. Returns the delay and the input's final level.
proc measure::step_delay {times input output level edge before after} {
    set start [waveform::value_at $times $input $before]
    set final [waveform::value_at $times $input $after]
    if {($edge eq "rise") != ($final > $start)} {
        error "step_delay: the input moves the other way than a $edge edge"
    }
    set half [expr {($start + $final) / 2.0}]
    set t_in  [waveform::crossing $times $input  $half  $edge $before $after]
    set t_out [waveform::crossing $times $output $level $edge $before $after]
    if {$t_out < $t_in} {
        error "step_delay: output crosses at $t_out, before the input at $t_in"
    }
    return [list [expr {$t_out - $t_in}] $final]
}

# -----------------------------------------------------------------------------
# DC sweeps of the column source
# -----------------------------------------------------------------------------

# Trip of a DC sweep: where cmp first rises through vdd/2.
proc measure::trip {sweep cmp level} {
    return [waveform::crossing $sweep $cmp $level rise]
}

# Trip of the reference current, and the column current, threshold current
# and v(in) there.
proc measure::dc_trip {table} {
    set sweep [column $table i-sweep]
    set level [lindex [column $table v(half)] 0]
    set trip_ref [trip $sweep [column $table v(cmp)] $level]
    set result [dict create trip_ref $trip_ref]
    foreach {key name} {trip_col i(vcol) ith i(vith) vin v(in)} {
        dict set result $key [waveform::value_at $sweep [column $table $name] $trip_ref]
    }
    return $result
}

# Input resistance from a secant across the trip, with the column shunt
# taken out of the parallel pair.
proc measure::input_resistance {table trip_ref span shunt} {
    set sweep [column $table i-sweep]
    set current [column $table i(vcol)]
    set voltage [column $table v(in)]
    set low  [expr {$trip_ref - $span}]
    set high [expr {$trip_ref + $span}]
    set di [expr {[waveform::value_at $sweep $current $high] - [waveform::value_at $sweep $current $low]}]
    set dv [expr {[waveform::value_at $sweep $voltage $high] - [waveform::value_at $sweep $voltage $low]}]
    if {$dv <= 0 || $di <= 0} {
        error "input_resistance: v(in) moves $dv V for $di A"
    }
    set conductance [expr {$di / $dv - 1.0 / $shunt}]
    if {$conductance <= 0} {
        error "input_resistance: no conductance left beside the shunt"
    }
    return [expr {1.0 / $conductance}]
}

# -----------------------------------------------------------------------------
# Fit and comparison
# -----------------------------------------------------------------------------

# Least squares of delay = T0 + tau ln(1 + start / |overdrive|), the crossing
# time of a first-order node stepped from start on the other side of the trip
# to overdrive. Returns {T0 tau}.
proc measure::fit_delay {overdrives delays start} {
    set count [llength $overdrives]
    if {$count != [llength $delays] || $count < 2} {
        error "fit_delay: needs two or more pairs of overdrive and delay"
    }
    if {$start <= 0} {
        error "fit_delay: start $start is not on the other side"
    }
    set sum_x 0.0
    set sum_y 0.0
    set sum_xx 0.0
    set sum_xy 0.0
    foreach overdrive $overdrives delay $delays {
        if {$overdrive == 0 || $delay <= 0} {
            error "fit_delay: overdrive $overdrive with delay $delay"
        }
        set x [expr {log(1.0 + $start / abs($overdrive))}]
        set sum_x  [expr {$sum_x + $x}]
        set sum_y  [expr {$sum_y + $delay}]
        set sum_xx [expr {$sum_xx + $x * $x}]
        set sum_xy [expr {$sum_xy + $x * $delay}]
    }
    set spread [expr {$count * $sum_xx - $sum_x * $sum_x}]
    if {$spread <= 1e-12 * $count * $sum_xx} {
        error "fit_delay: the overdrives do not differ"
    }
    set tau [expr {($count * $sum_xy - $sum_x * $sum_y) / $spread}]
    set t0  [expr {($sum_y - $tau * $sum_x) / $count}]
    return [list $t0 $tau]
}

# Delay that the fitted law gives for one step.
proc measure::law_delay {t0 tau start overdrive} {
    return [expr {$t0 + $tau * log(1.0 + $start / abs($overdrive))}]
}

# Worst relative error in percent over {name model transistor} triples.
# Returns the error and the name that gave it.
proc measure::worst_error {triples} {
    if {[llength $triples] == 0} {
        error "worst_error: nothing to compare"
    }
    set worst -1.0
    set worst_name ""
    foreach triple $triples {
        lassign $triple name model transistor
        if {$transistor <= 0} {
            error "worst_error: transistor figure $transistor for $name"
        }
        set error_pct [expr {abs($model - $transistor) / $transistor * 100.0}]
        if {$error_pct > $worst} {
            set worst $error_pct
            set worst_name $name
        }
    }
    return [list $worst $worst_name]
}
