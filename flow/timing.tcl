# One Liberty corner a session, as the corners are judged one at a time
read_liberty $::env(FLOW_LIBERTY)
read_db $::env(FLOW_ODB)
read_sdc $::env(FLOW_SDC)
read_spef $::env(FLOW_SPEF)
set_propagated_clock [all_clocks]
set_timing_derate -early 0.95
set_timing_derate -late 1.05
set sta_recovery_removal_checks_enabled 1

# SLACK
report_worst_slack -max -digits 4
report_worst_slack -min -digits 4
report_checks -path_delay max -group_path_count 3 -digits 4
report_checks -path_delay min -group_path_count 3 -digits 4
check_setup -verbose

# SIZE
set block [ord::get_db_block]
set cells 0
foreach instance [$block getInsts] {
  if { ![[$instance getMaster] isFiller] } {
    incr cells
  }
}
set micron [$block getDbUnitsPerMicron]
set core [$block getCoreArea]
puts "cell_count = $cells"
puts [format "core_area_um2 = %.1f" [expr { double([$core dx]) * [$core dy] / $micron / $micron }]]
