# =============================================================================
# figures.tcl    Figures read from a simulator's printout
# =============================================================================

# Whole text of a file. A missing file is an error.
proc read_text {path} {
    if {![file isfile $path]} {
        error "missing file $path"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

# A plain decimal number, so that INF, NaN, hex and truncated values are
# refused.
proc is_number {text} {
    return [regexp {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$} $text]
}

# Value of the one line "NAME = NUMBER" in text. A missing, repeated or
# garbled line is an error, never a zero.
proc figure {text name} {
    set pattern "^[string map {. \\.} $name] = (.*)$"
    set values {}
    foreach line [split $text "\n"] {
        if {[regexp $pattern [string trim $line] -> value]} {
            lappend values [string trim $value]
        }
    }
    if {[llength $values] != 1} {
        error "$name: [llength $values] lines, not one"
    }
    set value [lindex $values 0]
    if {![is_number $value]} {
        error "$name: '$value' is not a number"
    }
    return [expr {double($value)}]
}

# A count is a figure that is a whole number, not below zero.
proc count_figure {text name} {
    set value [figure $text $name]
    if {$value < 0 || $value != floor($value)} {
        error "$name: '$value' is not a count"
    }
    return [expr {entier($value)}]
}

# Checks of the bench's own end line "N passed, N failed", so a bench that
# stopped early cannot report a clean count.
proc bench_finished {text} {
    set last [lindex [split [string trimright $text] "\n"] end]
    return [regexp {^\d+ passed, \d+ failed$} $last]
}
