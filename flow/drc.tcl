# the routed design's own DRC and antenna check, apart from the router's count
foreach name {FLOW_ODB FLOW_REPORTS} {
  if { ![info exists ::env($name)] } {
    puts "error: $name is not set"
    exit 1
  }
}
set reports $::env(FLOW_REPORTS)
read_db $::env(FLOW_ODB)

drt::check_drc -output_file $reports/check_drc.rpt
set category [[ord::get_db_block] findMarkerCategory DRC]
if { $category == "NULL" } {
  puts "error: check_drc left no marker category"
  exit 1
}
puts "result drc_markers [$category getMarkerCount]"

check_antennas -report_file $reports/check_antennas.rpt
puts "result antenna_nets [ant::antenna_violation_count]"
