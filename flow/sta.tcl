# One corner's timing of the routed sequencer, with the committed constraints
# and the flow's extracted parasitics.
read_liberty $::env(STA_LIBERTY)
read_db $::env(STA_ODB)
read_sdc $::env(STA_SDC)
read_spef $::env(STA_SPEF)
set_propagated_clock [all_clocks]

puts "check_setup begin"
check_setup -verbose
puts "check_setup end"

puts "setup_slack_ns [format %.4f [sta::worst_slack -max]]"
puts "hold_slack_ns [format %.4f [sta::worst_slack -min]]"

report_checks -path_delay max -digits 4
report_checks -path_delay min -digits 4
