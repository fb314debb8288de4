# =============================================================================
# run.tcl    Runs the project's own tests
# =============================================================================

# Each test is a command whose output ends in a line "N passed, N failed".
# A test that cannot run, or prints no such line, counts as one failure.
set tests {
    fsm     {vvp -N build/fsm/tekcmp_cal_fsm_tb.vvp}
    figures {tclsh tests/figures/test_figures.tcl}
    model   {tclsh tests/model/test_measure.tcl}
    records {tclsh tests/records/test_statistics.tcl}
    flow    {tclsh tests/flow/test_figures.tcl}
    plots   {tclsh tests/plots/test_plots.tcl}
    rules   {python3 tests/rules/test_rules.py}
    core    {python3 tests/layout/core_rules.py}
}

set passed 0
set failed 0
foreach {name command} $tests {
    set status [catch {exec -ignorestderr {*}$command} output]
    set last [lindex [split [string trimright $output] "\n"] end]
    if {[regexp {^(\d+) passed, (\d+) failed$} $last -> good bad]} {
        puts "$name: $last"
        incr passed $good
        incr failed [expr {$status && !$bad ? 1 : $bad}]
    } else {
        puts "$name: did not finish\n$output"
        incr failed
    }
}
puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
