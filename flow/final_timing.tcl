# libraries of both corners
define_corners {*}$::env(CORNERS)
foreach corner $::env(CORNERS) {
  foreach lib $::env([string toupper $corner]_LIB_FILES) {
    read_liberty -corner $corner $lib
  }
}

# routed design, with the 5% derate from the constraints
read_db $::env(RESULTS_DIR)/6_final.odb
read_sdc $::env(SDC_FILE)
set_propagated_clock [all_clocks]

# extracted parasitics
# read_spef without -corner annotated the slow corner alone, so the file is read once for each corner
foreach corner $::env(CORNERS) {
  read_spef -corner $corner $::env(RESULTS_DIR)/6_final.spef
}

# worst slack at each corner
foreach corner $::env(CORNERS) {
  foreach check {max min} {
    report_checks -corner $corner -path_delay $check -format full_clock_expanded
    puts [format "slack %s %s %.4f" $corner $check \
      [sta::worst_slack -corner $corner -$check]]
  }
}
