# CONSTRAINTS BACK
read_sdc $::env(REFRESH_SEQ_SDC)
set_propagated_clock [all_clocks]
estimate_parasitics -placement

# REPAIR
repair_timing_helper
detailed_placement
check_placement -verbose
