# one corner of the routed design, with parasitics extracted afresh
foreach name {FLOW_ODB FLOW_LIB FLOW_SDC FLOW_RCX FLOW_CORNER FLOW_REPORTS} {
  if { ![info exists ::env($name)] } {
    puts "error: $name is not set"
    exit 1
  }
}
set corner $::env(FLOW_CORNER)
set reports $::env(FLOW_REPORTS)

read_db $::env(FLOW_ODB)
read_liberty $::env(FLOW_LIB)
read_sdc $::env(FLOW_SDC)
# the 5% derate stands whatever the SDC sets
set_timing_derate -early 0.95
set_timing_derate -late 1.05
set_propagated_clock [all_clocks]
set sta_recovery_removal_checks_enabled 1

define_process_corner -ext_model_index 0 X
extract_parasitics -ext_model_file $::env(FLOW_RCX)
write_spef $reports/$corner.spef
read_spef $reports/$corner.spef

report_parasitic_annotation > $reports/${corner}_annotation.rpt
check_setup -verbose > $reports/${corner}_check_setup.rpt
report_checks -path_delay max -group_path_count 5 -fields {slew cap fanout} \
  -format full_clock_expanded -digits 4 > $reports/${corner}_setup.rpt
report_checks -path_delay min -group_path_count 5 -fields {slew cap fanout} \
  -format full_clock_expanded -digits 4 > $reports/${corner}_hold.rpt
report_check_types -violators -max_slew -max_capacitance -max_fanout \
  > $reports/${corner}_electrical.rpt

# lines for the caller to read
puts "result setup_slack [sta::format_time [sta::worst_slack_cmd max] 4]"
puts "result hold_slack [sta::format_time [sta::worst_slack_cmd min] 4]"
