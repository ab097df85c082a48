# LIBRARIES
source $::env(PLATFORM_TCL)
define_corners slow fast typical
foreach lib $::env(SLOW_LIB_FILES) { read_liberty -corner slow $lib }
foreach lib $::env(FAST_LIB_FILES) { read_liberty -corner fast $lib }
foreach lib $::env(TC_NLDM_LIB_FILES) { read_liberty -corner typical $lib }

# ROUTED DESIGN
# The committed constraints are read again, with the clock propagated through the built tree.
read_db $::env(RESULTS_DIR)/6_final.odb
read_sdc $::env(SDC_FILE)
set_propagated_clock [all_clocks]
read_spef $::env(RESULTS_DIR)/6_final.spef

set report $::env(FLOW_REPORT)
file delete -force $report

# CONSTRAINTS
check_setup -verbose >> $report

# SLACK AT THE SLOW AND FAST CORNERS
foreach corner {slow fast} {
  foreach delay {max min} {
    report_checks -corner $corner -path_delay $delay -group_path_count 1 \
      -format full_clock_expanded -digits 2 >> $report
  }
}

# POWER AT THE TYPICAL CORNER
# Every input toggles once in ten cycles, except cmp, which in lock changes about every
# other cycle.
set_power_activity -input -activity 0.1 -duty 0.5
set_power_activity -input_ports [get_ports cmp] -activity 0.5 -duty 0.5
set output [open $report a]
puts $output "Corner: typical"
close $output
report_power -corner typical >> $report

# AREA
# Cell area of the logic, without fillers, taps and decaps.
set area 0
set cells 0
set block [ord::get_db_block]
foreach instance [$block getInsts] {
  set master [$instance getMaster]
  if {[$master getType] ne "CORE"} continue
  if {[string match DECAP* [$master getName]]} continue
  set area [expr {$area + [$master getWidth] * [$master getHeight]}]
  incr cells
}
set micron [$block getDbUnitsPerMicron]
set output [open $report a]
puts $output [format "cell_area_um2 = %.3f" [expr {$area / double($micron * $micron)}]]
puts $output "cells = $cells"
puts $output "end of report"
close $output
