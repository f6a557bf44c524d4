# ----------------------------------------------------------------------------
# post_cts.tcl    port budgets on the built tree, then repair
# ----------------------------------------------------------------------------
# The flow skips its own repair after the tree (SKIP_CTS_REPAIR_TIMING), so
# that the input and output delays can first be moved to the clock's mean
# arrival at the registers.
set ::clock_tree_built 1
read_sdc $::env(COUNTER_SDC)

estimate_parasitics -placement
repair_timing_helper

# Legalise repair buffers
set result [catch { detailed_placement } message]
if { $result != 0 } {
    error "detailed placement after repair failed: $message"
}
check_placement -verbose
