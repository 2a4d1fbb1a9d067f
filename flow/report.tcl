# AMBIT sequencer timing and power after routing

# Load the routed design at one Liberty corner
read_db $::env(SEQ_FLOW_RESULTS)/6_final.odb
read_liberty $::env(SEQ_FLOW_LIBERTY)
read_sdc $::env(SEQ_FLOW_SDC)
set_propagated_clock [all_clocks]
set_timing_derate -early 0.95
set_timing_derate -late 1.05
read_spef $::env(SEQ_FLOW_RESULTS)/6_final.spef

# Check that every endpoint is clocked and constrained
puts "check_setup begin"
check_setup -verbose
puts "check_setup end"

# Report the worst slacks and their paths
report_worst_slack -max -digits 4
report_worst_slack -min -digits 4
report_checks -path_delay max -group_path_count 3 -digits 3 -fields {slew cap fanout}
report_checks -path_delay max -to [all_outputs] -group_path_count 40 -format end -digits 3
report_checks -path_delay min -digits 3

# Report the worst decision path to each sampling flip-flop and each DAC
# control output, with the clock tree expanded
puts "decision paths begin"
report_checks -path_delay max -from [get_ports {dp dn md}] -endpoint_path_count 1 \
    -group_path_count 100 -format full_clock_expanded -digits 3
puts "decision paths end"
puts "control paths begin"
report_checks -path_delay max -to [get_ports {sp[*] sn[*] trk cmp_en}] -endpoint_path_count 1 \
    -group_path_count 100 -format full_clock_expanded -digits 3
puts "control paths end"

# Report power at this corner
# Every net switches 0.2 times a clock, the rate of the frame ring and about
# that of the code and DAC registers. dp and dn each pulse in most of the
# seven comparisons of a ten-clock frame (0.7), md only when a comparison
# times out (0.1), and en and t hold still.
set_power_activity -global -activity 0.2 -duty 0.5
set_power_activity -input_ports {dp dn} -activity 0.7 -duty 0.35
set_power_activity -input_ports md -activity 0.1 -duty 0.05
set_power_activity -input_ports {en t[*]} -activity 0.0 -duty 0.5
report_power -digits 4
