# ============================================================================
# post_cts.tcl  Port delays on the built tree, then timing repair
# ============================================================================

# The SDC places the port delays at the mean clock arrival once this is set.
set ::clock_tree_built 1
source $::env(PULSEGEN_SDC)

# The SDC sets the port loads again, so the estimates are refreshed.
estimate_parasitics -placement

repair_timing_helper

detailed_placement
check_placement -verbose
