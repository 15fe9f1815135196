# ==========================================================================
# post_cts.tcl                   port budgets on the built tree, repair
# ==========================================================================
# The flow's own repair after the tree is skipped: the SDC is read again
# here with the tree built, so that the port budgets count from the clock's
# arrival at the registers, and the repair sees those.

set ::clock_tree_built 1
read_sdc $::env(SBQ_SDC)
set_propagated_clock [all_clocks]
estimate_parasitics -placement

repair_timing_helper
detailed_placement
check_placement -verbose
