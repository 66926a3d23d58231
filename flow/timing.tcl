read_db $::env(FLOW_ODB)
read_liberty $::env(FLOW_LIBERTY)
read_sdc $::env(FLOW_SDC)
set_propagated_clock [all_clocks]
read_spef $::env(FLOW_SPEF)

# the constraints as applied, so that the derate is read back rather than assumed
write_sdc -no_timestamp $::env(FLOW_APPLIED_SDC)

# worst paths for the record
report_checks -path_delay max -group_path_count 5 -fields {fanout cap slew} -digits 3 \
  > $::env(FLOW_REPORT)
report_checks -path_delay min -group_path_count 5 -fields {fanout cap slew} -digits 3 \
  >> $::env(FLOW_REPORT)
check_setup -verbose >> $::env(FLOW_REPORT)

# figures
puts "setup_slack_ns = [sta::worst_slack -max]"
puts "hold_slack_ns = [sta::worst_slack -min]"
puts "max_slew_violations = [sta::max_slew_violation_count]"
puts "max_capacitance_violations = [sta::max_capacitance_violation_count]"

# block size: fill and tap cells are not counted
set block [ord::get_db_block]
set per_um2 [expr {double([$block getDbUnitsPerMicron]) ** 2}]
set cells 0
foreach instance [$block getInsts] {
  if {[[$instance getMaster] getType] ni {CORE_SPACER CORE_WELLTAP}} {
    incr cells
  }
}
puts "cells = $cells"
puts "area_um2 = [expr {[[$block getDieArea] area] / $per_um2}]"
puts "core_area_um2 = [expr {[[$block getCoreArea] area] / $per_um2}]"
