# Final slack with derate

set results $::env(RESULTS_DIR)
set corners {slow fast}

# read the routed block and its parasitics
define_corners {*}$corners
foreach corner $corners {
  read_liberty -corner $corner $::env([string toupper $corner]_LIB_FILES)
}
read_db $results/6_final.odb
read_sdc $::env(SDC_FILE)
set_propagated_clock [all_clocks]
read_spef $results/6_final.spef

# derate every delay by 5%
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# report the worst paths and slacks at each corner
foreach corner $corners {
  report_checks -corner $corner -path_delay max -format full_clock_expanded -digits 3
  report_checks -corner $corner -path_delay min -format full_clock_expanded -digits 3
  set setup [sta::worst_slack -corner $corner -max]
  set hold [sta::worst_slack -corner $corner -min]
  if { abs($setup) > 1e6 || abs($hold) > 1e6 } {
    error "no constrained path at the $corner corner"
  }
  puts [format "corner %s setup %.3f hold %.3f" $corner $setup $hold]
}
