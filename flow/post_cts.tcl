# the flow has unset SDC_FILE by now, so the constraints come by a name of their own
set ::clock_tree_built 1
read_sdc $::env(CURWAKE_SDC)
repair_timing_helper
detailed_placement
