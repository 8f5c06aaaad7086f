# ----------------------------------------------------------------------------
# post_cts.tcl : timing repair once the clock tree is built
# ----------------------------------------------------------------------------
# SDC_FILE is unset at this step, so the flow passes the path as FRIDTC_SDC.
set ::clock_tree_built 1
source $::env(FRIDTC_SDC)
estimate_parasitics -placement
repair_timing_helper

set_placement_padding -global \
  -left  $::env(CELL_PAD_IN_SITES_DETAIL_PLACEMENT) \
  -right $::env(CELL_PAD_IN_SITES_DETAIL_PLACEMENT)
detailed_placement
check_placement -verbose
