# Colfold sequencer checks on the routed design

# Read the routed design and its extracted parasitics
# The script runs once for each Liberty corner, so no clock latency mixes corners.
read_db $::env(RESULTS_DIR)/6_final.odb
read_liberty $::env(CORNER_LIB)
read_sdc $::env(SDC_PATH)
read_spef $::env(RESULTS_DIR)/6_final.spef
set_propagated_clock [all_clocks]

# Derate cells and nets by 5 %
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Report unconstrained endpoints, then the worst slacks
check_setup -verbose
puts "corner $::env(CORNER_NAME) setup_slack_ns [format %.4f [worst_slack -max]]"
puts "corner $::env(CORNER_NAME) hold_slack_ns [format %.4f [worst_slack -min]]"
report_checks -path_delay max -group_path_count 1 -format full_clock_expanded -digits 3
report_checks -path_delay min -group_path_count 1 -format full_clock_expanded -digits 3

# Count antenna violations once, at the first corner
if {$::env(CHECK_ANTENNAS)} {
    check_antennas -report_file $::env(REPORT_DIR)/antennas.log
    puts "antenna_violations [ant::antenna_violation_count]"
}
