# =============================================================================
# measure.tcl    Routed timing of the FSM at one Liberty corner
# =============================================================================

foreach name {TEKCMP_CORNER TEKCMP_LIBERTY TEKCMP_ODB TEKCMP_SPEF TEKCMP_SDC TEKCMP_OUT} {
    if {![info exists ::env($name)] || $::env($name) eq ""} {
        error "$name is not set"
    }
}
set corner $::env(TEKCMP_CORNER)

# Design at this corner alone
read_liberty $::env(TEKCMP_LIBERTY)
read_db      $::env(TEKCMP_ODB)

set ::clock_tree_built 1
read_sdc  $::env(TEKCMP_SDC)
read_spef $::env(TEKCMP_SPEF)

puts "corner $corner, [file tail $::env(TEKCMP_LIBERTY)]"
write_sdc $::env(TEKCMP_OUT)/constraints_$corner.sdc

# Checks of the set-up
report_parasitic_annotation -report_unannotated
check_setup -verbose

# Paths
report_checks -path_delay max -format full_clock_expanded -digits 4
report_checks -path_delay min -format full_clock_expanded -digits 4
report_check_types -max_slew -max_capacitance -max_fanout -violators

# Figures
report_worst_slack -max -digits 4
report_worst_slack -min -digits 4

# Size, fill left out
set cells 0
foreach instance [[ord::get_db_block] getInsts] {
    if {![[$instance getMaster] isFiller]} {
        incr cells
    }
}
report_design_area
puts "cells $cells"
puts "die [ord::get_die_area]"
