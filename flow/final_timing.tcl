# Final timing at every corner

# Load the routed block with both corners' Liberty and its extracted wires
source $::env(SCRIPTS_DIR)/util.tcl
source $::env(SCRIPTS_DIR)/read_liberty.tcl
read_db $::env(RESULTS_DIR)/6_final.odb
read_spef $::env(RESULTS_DIR)/6_final.spef

# Read the design's own SDC, which carries the 5 percent derate, and name it for the script's check
read_sdc $::env(SDC_FILE)
puts "sdc_file $::env(SDC_FILE)"
set_propagated_clock [all_clocks]
report_parasitic_annotation

# Print the worst slack of each corner in ns
foreach corner $::env(CORNERS) {
  set scene [sta::find_scene $corner]
  foreach {check min_max} {setup max hold min} {
    set slack [sta::worst_slack_scene $scene $min_max]
    puts [format "slack %s %s %.4f" $corner $check [expr {$slack * 1e9}]]
  }
}

# Keep the worst paths in the log
report_checks -path_delay max -format full_clock_expanded -digits 4
report_checks -path_delay min -format full_clock_expanded -digits 4
