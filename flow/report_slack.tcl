# Santrip sequencer slack report

source $::env(SCRIPTS_DIR)/load.tcl
load_design 6_final.odb 6_final.sdc
read_spef $::env(RESULTS_DIR)/6_final.spef

# List unconstrained paths and missing clocks
check_setup -verbose

# Print the worst slack of each corner in ns
foreach name $::env(CORNERS) {
  set scene [sta::find_scene $name]
  set setup [expr {[sta::worst_slack_scene $scene max] * 1e9}]
  set hold [expr {[sta::worst_slack_scene $scene min] * 1e9}]
  puts [format "corner %s: setup slack %.4f ns, hold slack %.4f ns" $name $setup $hold]
}

# Keep the worst paths of each corner
set paths $::env(REPORTS_DIR)/santrip_slack.rpt
foreach name $::env(CORNERS) {
  foreach side {max min} {
    report_checks -path_delay $side -scenes $name -format full_clock_expanded \
      -fields {slew cap} -digits 3 -group_path_count 3 >> $paths
  }
}
puts "paths written to $paths"
