# LIBRARIES AND DESIGN
define_corners slow fast
read_liberty -corner slow $::env(SLOW_LIBERTY)
read_liberty -corner fast $::env(FAST_LIBERTY)
read_db $::env(FINAL_ODB)
read_sdc $::env(FLOW_SDC)
set_propagated_clock [all_clocks]
check_placement -verbose

# PARASITICS
define_process_corner -ext_model_index 0 X
extract_parasitics -ext_model_file $::env(RCX_RULES)
write_spef $::env(CHECK_DIR)/refresh_seq.spef
read_spef $::env(CHECK_DIR)/refresh_seq.spef

# TIMING WITH DERATE
set derate $::env(TIMING_DERATE)
set_timing_derate -early [expr {1.0 - $derate}]
set_timing_derate -late [expr {1.0 + $derate}]

set report [open $::env(CHECK_DIR)/final_checks.txt w]
foreach corner {slow fast} {
  puts $report [format "slack setup %s %.4f" $corner [expr {[sta::worst_slack_scene $corner max] * 1e9}]]
  puts $report [format "slack hold %s %.4f" $corner [expr {[sta::worst_slack_scene $corner min] * 1e9}]]
}

sta::redirect_file_begin $::env(CHECK_DIR)/check_types.rpt
report_check_types -max_slew -max_capacitance -max_fanout -violators
sta::redirect_file_end

# ANTENNAS AND CELLS
puts $report "antenna_nets [check_antennas]"
foreach instance [[ord::get_db_block] getInsts] {
  puts $report "cell [$instance getName] [[$instance getMaster] getName]"
}
puts $report "end"
close $report
