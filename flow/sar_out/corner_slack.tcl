# sar_out slack at one corner
# One Liberty is loaded at a time, so no clock latency mixes the corners.
read_liberty $::env(CORNER_LIB)
read_db $::env(FLOW_RESULTS)/6_final.odb
read_sdc $::env(FLOW_SDC)
read_spef $::env(FLOW_RESULTS)/6_final.spef
set_propagated_clock [all_clocks]

# derate every delay by 5 %
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# report the worst paths, then the figures
report_checks -path_delay max -format full_clock_expanded -digits 4
report_checks -path_delay min -format full_clock_expanded -digits 4
check_setup -verbose -unconstrained_endpoints -no_clock -loops -generated_clocks
puts "worst_setup_slack [format %.4f [worst_slack -max]]"
puts "worst_hold_slack [format %.4f [worst_slack -min]]"

# antenna rule on the final routing
puts "antenna_violations [check_antennas]"
