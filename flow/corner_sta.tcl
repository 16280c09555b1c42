# Worst setup and hold slack of the finished design at one corner
read_liberty $env(CORNER_LIB)
read_db $env(RESULTS)/6_final.odb
read_sdc $env(SDC)
set_propagated_clock [all_clocks]
read_spef $env(RESULTS)/6_final.spef

check_setup -verbose
report_checks -path_delay max -format full_clock_expanded -fields {slew capacitance}
report_checks -path_delay min -format full_clock_expanded -fields {slew capacitance}

puts "setup_slack = [sta::worst_slack -max]"
puts "hold_slack = [sta::worst_slack -min]"
