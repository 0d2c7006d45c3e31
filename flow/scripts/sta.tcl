# OpenSTA sign-off of the routed block at one Liberty corner (HVX_LIB), with the
# flow's extracted parasitics when present. Called by flow.mk once per corner.
read_liberty $::env(HVX_LIB)
read_verilog $::env(HVX_RESULTS)/6_final.v
link_design $::env(HVX_TOP)
read_sdc $::env(HVX_RESULTS)/6_final.sdc
if {[file exists $::env(HVX_RESULTS)/6_final.spef]} {
  read_spef $::env(HVX_RESULTS)/6_final.spef
  puts "parasitics: 6_final.spef"
}
report_checks -path_delay max -digits 3
report_checks -path_delay min -digits 3
puts "worst slack max [sta::format_time [sta::worst_slack_cmd max] 3]"
puts "worst slack min [sta::format_time [sta::worst_slack_cmd min] 3]"
report_tns
report_check_types -max_slew -max_capacitance -violators
