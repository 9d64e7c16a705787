set ::clock_tree_built 1
# ORFS clears SDC_FILE before this step, so config.mk passes the path as ENCODER_SDC.
source $::env(ENCODER_SDC)
repair_timing_helper
detailed_placement
check_placement -verbose
