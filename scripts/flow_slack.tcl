# Run by the flow's own "make run", which sets the corners, Liberty and folders.
source $::env(SCRIPTS_DIR)/load.tcl
load_design 6_final.odb 6_final.sdc
set_propagated_clock [all_clocks]

# The final report reads the SPEF once, so the fast corner keeps the slow loads.
# Each corner reads it here for itself.
foreach corner $::env(CORNERS) {
    read_spef -corner $corner $::env(RESULTS_DIR)/6_final.spef
}

# SLACK TABLE
set report [open $::env(REPORTS_DIR)/corner_slack.rpt w]
puts $report "# corner check slack_ns"
foreach corner $::env(CORNERS) {
    puts $report "$corner setup [sta::worst_slack -corner $corner -max]"
    puts $report "$corner hold [sta::worst_slack -corner $corner -min]"
}
close $report
