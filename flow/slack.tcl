# mantx flow: slack after routing at the slow and fast corners

# load the routed design, both corners, its constraints and the extracted wiring
read_db $::env(RESULTS_DIR)/6_final.odb
define_corners slow fast
read_liberty -corner slow $::env(SLOW_LIB_FILES)
read_liberty -corner fast $::env(FAST_LIB_FILES)
read_sdc $::env(MANTX_SDC)
set_propagated_clock [all_clocks]
read_spef $::env(RESULTS_DIR)/6_final.spef

# list unconstrained endpoints and missing clocks, if any
check_setup -verbose

# report the worst paths, then the worst slack of each check
foreach corner {slow fast} {
  report_checks -corner $corner -path_delay max -format full_clock_expanded -digits 3 \
    > $::env(REPORTS_DIR)/mantx_setup_$corner.rpt
  report_checks -corner $corner -path_delay min -format full_clock_expanded -digits 3 \
    > $::env(REPORTS_DIR)/mantx_hold_$corner.rpt
  puts "setup_slack_${corner}_ns = [format %.4f [sta::worst_slack -corner $corner -max]]"
  puts "hold_slack_${corner}_ns = [format %.4f [sta::worst_slack -corner $corner -min]]"
}
