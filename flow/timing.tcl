# One Liberty corner alone on the routed block, extracted with that corner's RC rules
foreach name {FLOW_ODB FLOW_RC_RULES FLOW_SDC FLOW_LIBERTY} {
  if { ![file readable $::env($name)] } {
    puts stderr "cannot read $name $::env($name)"
    exit 1
  }
}

read_db $::env(FLOW_ODB)
read_liberty $::env(FLOW_LIBERTY)
read_sdc $::env(FLOW_SDC)
set_propagated_clock [all_clocks]
define_process_corner -ext_model_index 0 X
extract_parasitics -ext_model_file $::env(FLOW_RC_RULES)

# The extraction reaches the timer only through a SPEF file.
write_spef $::env(FLOW_SPEF)
read_spef $::env(FLOW_SPEF)
set sta_recovery_removal_checks_enabled 1

if { ![check_setup -verbose] } {
  puts stderr "constraints incomplete"
  exit 1
}
report_checks -path_delay max -format full_clock_expanded -digits 3
report_checks -path_delay min -format full_clock_expanded -digits 3

set_cmd_units -time ns
puts "setup_slack_ns = [format %.4f [sta::worst_slack -max]]"
puts "hold_slack_ns = [format %.4f [sta::worst_slack -min]]"
exit 0
