# Port budgets refer to the mean clock arrival at the registers, which is known only once
# the tree is built. The SDC is therefore read again here, and timing is repaired after it
# in place of the stock step (SKIP_CTS_REPAIR_TIMING).
set ::clock_tree_built 1
read_sdc $::env(UT_SDC_FILE)
estimate_parasitics -placement

repair_timing_helper

source $::env(PROJECT_DIR)/flow/padding.tcl
detailed_placement
check_placement -verbose
