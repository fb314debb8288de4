# =============================================================================
# test_statistics.tcl    Tests of the record statistics
# =============================================================================

source [file join [file dirname [info script]] .. .. benches records statistics.tcl]

set passed 0
set failed 0

proc expect {what script want {tolerance 1e-9}} {
    global passed failed
    set status [catch {uplevel 1 $script} got]
    if {$want eq "error"} {
        set ok $status
    } else {
        set ok [expr {!$status && [llength $got] == [llength $want]}]
        foreach a $got b $want {
            if {$ok && abs($a - $b) > $tolerance} {
                set ok 0
            }
        }
    }
    if {$ok} {
        incr passed
    } else {
        incr failed
        puts "FAIL $what: got '$got'"
    }
}

# known answers: sample sigma of 2, 4, 4, 4, 5, 5, 7, 9 is sqrt(32/7)
expect "mean and sigma"       {statistics::mean_sigma {2 4 4 4 5 5 7 9}} [list 5.0 [expr {sqrt(32.0 / 7.0)}]]
expect "order does not matter" {statistics::mean_sigma {9 7 5 5 4 4 4 2}} [list 5.0 [expr {sqrt(32.0 / 7.0)}]]
expect "one value"            {statistics::mean_sigma {3}} error
expect "no value"             {statistics::mean_sigma {}} error

# a transfer with one wide step: codes at 0, 1.5, 2, 3 LSB
expect "wide step"            {statistics::linearity {0 1.5 2 3}} {0.5 0.5}
expect "narrow step first"    {statistics::linearity {0 0.5 2 3}} {0.5 0.5}
expect "ideal"                {statistics::linearity {-2 -1 0 1 2}} {0 0}
expect "falling transfer"     {statistics::linearity {3 2 1 0}} error
expect "too short"            {statistics::linearity {0 1}} error

puts "$passed passed, $failed failed"
