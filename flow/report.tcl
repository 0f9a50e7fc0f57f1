# Sign-off timing of the routed byte

# Load both corners, the routed design and its extracted wires
source [file join [file dirname [info script]] load.tcl]
read_spef $::env(ZSS_SPEF)
set_propagated_clock [all_clocks]

# Worst slacks, a corner at a time
puts "zss_time_unit [sta::unit_scale time]"
foreach corner {slow fast} {
  puts "zss_slack $corner setup [sta::worst_slack -max -corner $corner]"
  puts "zss_slack $corner hold [sta::worst_slack -min -corner $corner]"
}

# The routed load on each lane's rclk input at the slow corner, pins and extracted wire, the larger of
# rise and fall, which the read path's rclk output drives
puts "zss_cap_unit [sta::unit_scale capacitance]"
for {set lane 0} {$lane < 9} {incr lane} {
  sta::redirect_string_begin
  report_net -corner slow -digits 3 "rclk\[$lane\]"
  set text [sta::redirect_string_end]
  puts $text
  if {![regexp {Total capacitance: ([0-9.]+)(?:-([0-9.]+))?} $text -> low high]} {
    error "no total capacitance on rclk\[$lane\]"
  }
  puts "zss_rclk_load $lane [expr {$high eq "" ? $low : $high}]"
}

# Worst paths for the log
foreach corner {slow fast} {
  report_checks -path_delay max -corner $corner -group_path_count 1 -format end
  report_checks -path_delay min -corner $corner -group_path_count 1 -format end
}
report_checks -path_delay max -corner slow
report_checks -path_delay min -corner fast

# Constraints as the timer holds them, for the derate
write_sdc -no_timestamp $::env(ZSS_APPLIED_SDC)

# Cells, area and placement
set block [ord::get_db_block]
set logic_cells 0
set placement [open $::env(ZSS_PLACEMENT) w]
puts $placement "name,master,x0_um,y0_um,x1_um,y1_um"
foreach instance [$block getInsts] {
  set master [$instance getMaster]
  if {[$master isFiller] || [$master getType] == "CORE_WELLTAP"} {
    continue
  }
  incr logic_cells
  set box [$instance getBBox]
  puts $placement [format "%s,%s,%.4f,%.4f,%.4f,%.4f" [$instance getName] [$master getName] \
    [ord::dbu_to_microns [$box xMin]] [ord::dbu_to_microns [$box yMin]] \
    [ord::dbu_to_microns [$box xMax]] [ord::dbu_to_microns [$box yMax]]]
}
close $placement
set die [$block getDieArea]
puts "zss_cells $logic_cells"
puts [format "zss_die_um %.3f %.3f" [ord::dbu_to_microns [$die dx]] [ord::dbu_to_microns [$die dy]]]
report_design_area
