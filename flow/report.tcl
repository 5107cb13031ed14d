# Routed timing at one Liberty corner

# Load one corner, the final layout and its parasitics
foreach lib_file $::env([string toupper $::env(REPORT_CORNER)]_LIB_FILES) {
  read_liberty $lib_file
}
read_db $::env(RESULTS_DIR)/6_final.odb
read_sdc $::env(SDC_FILE)
set_propagated_clock [all_clocks]
read_spef $::env(RESULTS_DIR)/6_final.spef

# Show the worst paths
report_checks -path_delay max -format full_clock_expanded -digits 3
report_checks -path_delay min -format full_clock_expanded -digits 3

# Print the figures
puts "setup_slack_ns = [format %.4f [worst_slack -max]]"
puts "hold_slack_ns = [format %.4f [worst_slack -min]]"

# Count the detailed router's markers
set category [[ord::get_db_block] findMarkerCategory DRC]
if { $category != "NULL" } {
  puts "route_violations = [$category getMarkerCount]"
}
