# =============================================================================
# waveform.tcl    Interpolation and crossings of sampled waveforms
# =============================================================================

namespace eval waveform {}

# Linear interpolation. Two rows at one abscissa are a step, and a point
# exactly on it takes the later row. Integer samples are divided as reals.
proc waveform::value_at {xs ys x} {
    set count [llength $xs]
    if {$count < 2 || $x < [lindex $xs 0] || $x > [lindex $xs end]} {
        error "value_at: $x lies outside the data"
    }
    for {set index 1} {$index < $count} {incr index} {
        set x2 [lindex $xs $index]
        if {$x2 < $x} {
            continue
        }
        set x1 [lindex $xs [expr {$index - 1}]]
        set y1 [lindex $ys [expr {$index - 1}]]
        set y2 [lindex $ys $index]
        if {$x2 == $x1} {
            return $y2
        }
        if {$x2 == $x && $index + 1 < $count && [lindex $xs [expr {$index + 1}]] == $x} {
            continue
        }
        return [expr {$y1 + ($y2 - $y1) * double($x - $x1) / ($x2 - $x1)}]
    }
    return [lindex $ys end]
}

# First crossing of level in the given direction (rise or fall) between the
# abscissae from and to.
proc waveform::crossing {xs ys level edge {from -Inf} {to Inf}} {
    if {$edge ni {rise fall}} {
        error "crossing: edge must be rise or fall, not $edge"
    }
    set count [llength $xs]
    for {set index 1} {$index < $count} {incr index} {
        set x1 [lindex $xs [expr {$index - 1}]]
        set x2 [lindex $xs $index]
        if {$x2 < $from} {
            continue
        }
        if {$x1 > $to} {
            break
        }
        set y1 [lindex $ys [expr {$index - 1}]]
        set y2 [lindex $ys $index]
        if {$edge eq "rise"} {
            set hit [expr {$y1 < $level && $y2 >= $level}]
        } else {
            set hit [expr {$y1 > $level && $y2 <= $level}]
        }
        if {!$hit} {
            continue
        }
        set x [expr {$x2 == $x1 ? $x2 : $x1 + ($x2 - $x1) * double($level - $y1) / ($y2 - $y1)}]
        if {$x >= $from && $x <= $to} {
            return $x
        }
    }
    error "no [expr {$edge eq "rise" ? "rising" : "falling"}] crossing of $level between $from and $to"
}
