# =============================================================================
# statistics.tcl    Sample statistics and DAC linearity
# =============================================================================

namespace eval statistics {}

# Mean and sample standard deviation. Fewer than two values is an error.
proc statistics::mean_sigma {values} {
    set count [llength $values]
    if {$count < 2} {
        error "mean and sigma need two values or more, got $count"
    }
    set sum 0.0
    foreach value $values {
        set sum [expr {$sum + $value}]
    }
    set mean [expr {$sum / $count}]
    set squares 0.0
    foreach value $values {
        set squares [expr {$squares + ($value - $mean) ** 2}]
    }
    return [list $mean [expr {sqrt($squares / ($count - 1))}]]
}

# Worst differential and integral error in LSB of a transfer listed from the
# lowest code up, against the straight line through its end points.
proc statistics::linearity {levels} {
    set count [llength $levels]
    if {$count < 3} {
        error "linearity needs three codes or more, got $count"
    }
    set first [lindex $levels 0]
    set lsb [expr {([lindex $levels end] - $first) / ($count - 1)}]
    if {$lsb <= 0} {
        error "the transfer does not rise from its first code to its last"
    }
    set dnl 0.0
    set inl 0.0
    for {set code 0} {$code < $count} {incr code} {
        set level [lindex $levels $code]
        set error [expr {abs(($level - $first) / $lsb - $code)}]
        if {$error > $inl} {
            set inl $error
        }
        if {$code > 0} {
            set step [expr {abs(($level - [lindex $levels [expr {$code - 1}]]) / $lsb - 1.0)}]
            if {$step > $dnl} {
                set dnl $step
            }
        }
    }
    return [list $dnl $inl]
}
