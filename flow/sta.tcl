# Worst slack of the routed design at one Liberty corner

read_liberty $::env(DULCET_LIB)
read_db $::env(DULCET_ODB)
set ::clock_tree_built 1
read_sdc $::env(DULCET_SDC)
read_spef $::env(DULCET_SPEF)

# List untimed paths in the log
check_setup -verbose

report_checks -path_delay max -format full_clock_expanded -digits 3
report_checks -path_delay min -format full_clock_expanded -digits 3

puts "corner setup slack [format %.3f [sta::time_sta_ui [sta::worst_slack_cmd max]]]"
puts "corner hold slack [format %.3f [sta::time_sta_ui [sta::worst_slack_cmd min]]]"
exit
