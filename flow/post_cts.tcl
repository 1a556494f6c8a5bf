# After the clock tree (POST_CTS_TCL, with SKIP_CTS_REPAIR_TIMING = 1): the SDC read again with the
# tree built, so that clocks are propagated, then the flow's own timing repair and legalisation.
set ::clock_tree_built 1
read_sdc $::env(SEQUENCER_SDC)
estimate_parasitics -placement
repair_timing_helper
detailed_placement
check_placement -verbose
