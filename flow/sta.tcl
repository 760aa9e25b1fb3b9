# One corner of the routed block: its Liberty and the kit's RC rules alone, parasitics
# extracted afresh, then the flow's own constraints with the tree built.
foreach name {STA_ODB STA_LIBERTY STA_RC_RULES STA_SDC STA_REPORT} {
  if {![info exists ::env($name)]} { error "sta.tcl: $name is not set" }
}

read_db $::env(STA_ODB)
read_liberty $::env(STA_LIBERTY)
extract_parasitics -ext_model_file $::env(STA_RC_RULES)

set ::clock_tree_built 1
read_sdc $::env(STA_SDC)
set_propagated_clock [all_clocks]

# SLACK
set setup_slack [sta::time_sta_ui [sta::worst_slack_cmd max]]
set hold_slack [sta::time_sta_ui [sta::worst_slack_cmd min]]

# AREA AND CELLS
# fill, tap and decap cells are physical only
set block [ord::get_db_block]
set cells 0
set cell_area 0.0
set instances [llength [$block getInsts]]
foreach inst [$block getInsts] {
  set master [$inst getMaster]
  if {[regexp {__(fill|tapvpwrvgnd|decap)_} [$master getName]]} continue
  incr cells
  set cell_area [expr {$cell_area + [$master getWidth] * [$master getHeight]}]
}
set micron [$block getDbUnitsPerMicron]
set cell_area [expr {$cell_area / $micron / $micron}]
set core_area [expr {[[$block getCoreArea] area] / double($micron) / $micron}]
set die_area [expr {[[$block getDieArea] area] / double($micron) / $micron}]

# POWER
# at the typical corner alone, with the activity of a gate-level run
if {[info exists ::env(STA_VCD)]} {
  read_vcd -scope activity_tb/dut $::env(STA_VCD)
  set power [lindex [sta::design_power [sta::cmd_scene]] 3]
}

set report [open $::env(STA_REPORT) w]
puts $report "setup_slack_ns [format %.4f $setup_slack]"
puts $report "hold_slack_ns [format %.4f $hold_slack]"
if {[info exists power]} { puts $report "power_w [format %.6e $power]" }
puts $report "cell_area_um2 [format %.2f $cell_area]"
puts $report "core_area_um2 [format %.2f $core_area]"
puts $report "die_area_um2 [format %.2f $die_area]"
puts $report "cells $cells"
puts $report "instances $instances"
close $report

report_checks -path_delay max -group_path_count 3 -format full_clock_expanded -fields {slew cap fanout}
report_checks -path_delay min -group_path_count 3 -format full_clock_expanded -fields {slew cap fanout}
report_check_types -max_slew -max_capacitance -max_fanout -violators
if {[info exists power]} {
  report_power
  report_activity_annotation
}
