# =============================================================================
# test_figures.tcl    Tests of figure reading from printouts
# =============================================================================

source [file join [file dirname [info script]] .. .. benches common figures.tcl]

set passed 0
set failed 0

proc expect {what script want} {
    global passed failed
    set status [catch {uplevel 1 $script} got]
    if {$want eq "error" ? $status : (!$status && $got == $want)} {
        incr passed
    } else {
        incr failed
        puts "FAIL $what: got '$got'"
    }
}

# known answers, other figures around them
set text "FAIL lane 3\nfailures = 12\nreset_unknowns = 0\n11415 passed, 12 failed"
expect "failures read"        {count_figure $text failures} 12
expect "unknowns read"        {count_figure $text reset_unknowns} 0
expect "finished"             {bench_finished $text} 1

# missing, repeated and garbled
expect "missing"              {count_figure "reset_unknowns = 0" failures} error
expect "repeated"             {count_figure "failures = 0\nfailures = 3" failures} error
expect "not a number"         {count_figure "failures = x" failures} error
expect "real, not a count"    {count_figure "failures = 1.5" failures} error
expect "negative"             {count_figure "failures = -1" failures} error
expect "prefix only"          {count_figure "my_failures = 0" failures} error
expect "real figure"          {figure "untrimmed_na = -1.25e+03" untrimmed_na} -1250.0
expect "ngspice's spacing"    {figure "  untrimmed_na =  -2.5e2  " untrimmed_na} -250.0
expect "nan"                  {figure "untrimmed_na = nan" untrimmed_na} error
expect "hex"                  {figure "untrimmed_na = 0x10" untrimmed_na} error
expect "stopped early"        {bench_finished "failures = 0\nFAIL watchdog"} 0
expect "empty"                {bench_finished ""} 0

puts "$passed passed, $failed failed"
