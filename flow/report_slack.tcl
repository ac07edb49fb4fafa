define_corners {*}$::env(CORNERS)
foreach corner $::env(CORNERS) {
  foreach lib $::env([string toupper $corner]_LIB_FILES) {
    read_liberty -corner $corner $lib
  }
}

read_db $::env(RESULTS_DIR)/6_final.odb
read_sdc [file dirname $::env(DESIGN_CONFIG)]/constraint.sdc
set_propagated_clock [all_clocks]

# parasitics after the SDC, because its set_load is otherwise timed wrongly
read_spef $::env(RESULTS_DIR)/6_final.spef

set slack_file [open $::env(REPORTS_DIR)/corner_slack.txt w]
foreach corner $::env(CORNERS) {
  puts $slack_file "$corner setup [format %.4f [sta::worst_slack -max -corner $corner]]"
  puts $slack_file "$corner hold [format %.4f [sta::worst_slack -min -corner $corner]]"
}
close $slack_file
