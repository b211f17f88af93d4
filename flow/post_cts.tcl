# Run by the flow after clock tree synthesis (POST_CTS_TCL; SKIP_CTS_REPAIR_TIMING = 1): the SDC
# again, now with the tree built (its ripple counter clocks and propagated latencies), then the
# timing repair and a legal placement. SDC_FILE is unset here, so the path comes as SPILOC_SDC.
set ::clock_tree_built 1
source $::env(SPILOC_SDC)
estimate_parasitics -placement
repair_timing_helper
detailed_placement
check_placement -verbose
