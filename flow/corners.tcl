# ----------------------------------------------------------------------------
# corners.tcl : worst slack of the routed logic at each corner
# ----------------------------------------------------------------------------
# run by openroad with RESULTS, SLOW_LIB and FAST_LIB set

define_corners slow fast
read_liberty -corner slow $::env(SLOW_LIB)
read_liberty -corner fast $::env(FAST_LIB)
read_db   $::env(RESULTS)/6_final.odb
read_sdc  $::env(RESULTS)/6_final.sdc
read_spef $::env(RESULTS)/6_final.spef
set_propagated_clock [all_clocks]

foreach corner {slow fast} {
  puts [format "setup_slack_%s_ns = %.3f" $corner [sta::worst_slack -max -corner $corner]]
  puts [format "hold_slack_%s_ns = %.3f"  $corner [sta::worst_slack -min -corner $corner]]
}
