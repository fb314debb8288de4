# =============================================================================
# summary.tcl    Untrimmed offset spread per corner from signoff's values
# =============================================================================

source [file join [file dirname [file normalize [info script]]] .. plots measure.tcl]

lassign $argv path row
if {$path eq "" || $row eq ""} {
    puts stderr "usage: tclsh offset/summary.tcl VALUES_CSV ROW"
    exit 2
}
if {![file readable $path]} {
    puts stderr "cannot read $path"
    exit 1
}
set channel [open $path r]
set lines [split [string trim [read $channel]] "\n"]
close $channel
if {[lindex $lines 0] ne "row,where,value,unit,netlist"} {
    puts stderr "$path: not a signoff values table"
    exit 1
}

# -----------------------------------------------------------------------------
# Bounds per corner
# -----------------------------------------------------------------------------

# A 3sigma row holds two values for each corner, mean minus and mean plus
# three sigma, so the mean and sigma follow from the pair.
set bounds [dict create]
set counts [dict create]
foreach line [lrange $lines 1 end] {
    set fields [measure::csv_fields $line]
    if {[lindex $fields 0] ne $row} {
        continue
    }
    if {![regexp {^(\S+), 3sigma of (\d+) samples$} [lindex $fields 1] -> corner count]} {
        puts stderr "$path: '[lindex $fields 1]' is no corner with a 3sigma statistic"
        exit 1
    }
    dict lappend bounds $corner [lindex $fields 2]
    dict set counts $corner $count
}
if {![dict size $bounds]} {
    puts stderr "$path holds no values of row $row"
    exit 1
}

# -----------------------------------------------------------------------------
# Table
# -----------------------------------------------------------------------------

puts [format "%-10s %8s %10s %10s %12s %12s" corner samples "mean nA" "sigma nA" "-3 sigma nA" "+3 sigma nA"]
set missing {}
foreach corner {tt ss_cold ff_hot ss_hot} {
    if {![dict exists $bounds $corner]} {
        lappend missing $corner
        continue
    }
    set pair [dict get $bounds $corner]
    if {[llength $pair] != 2} {
        puts stderr "$path: [llength $pair] values of row $row at $corner, two expected"
        exit 1
    }
    lassign [lsort -real $pair] low high
    set mean [expr {($low + $high) / 2.0}]
    set sigma [expr {($high - $low) / 6.0}]
    puts [format "%-10s %8d %10.0f %10.0f %12.0f %12.0f" $corner [dict get $counts $corner] \
              $mean $sigma $low $high]
}
if {[llength $missing]} {
    puts stderr "$path holds no values of row $row at [join $missing {, }]"
    exit 1
}
