# Timing repair runs here rather than inside the CTS step, after the SDC has
# been read again with the built tree, so that the port delays follow the
# tree's latency. SDC_FILE is no longer set at this stage.
set ::clock_tree_built 1
source $::env(CALIBRATION_SDC)
repair_timing_helper
detailed_placement
check_placement -verbose
