# Worst setup and hold slack of the routed logic at each corner of the flow, on the flow's own
# extracted parasitics and final constraints (with their 5% derate), into
# reports/.../corners.rpt, which benches/flow.py reads.
source $::env(SCRIPTS_DIR)/load.tcl
load_design 6_final.odb 6_final.sdc
set_propagated_clock [all_clocks]
# the finish stage's extraction; without it there is nothing to report
read_spef $::env(RESULTS_DIR)/6_final.spef

set report [open $::env(REPORTS_DIR)/corners.rpt w]
foreach corner $::env(CORNERS) {
  foreach {kind delay} {setup max hold min} {
    # OpenSTA's own unit is the second
    set slack [sta::worst_slack_scene [sta::find_scene $corner] $delay]
    puts $report [format "%s_slack_%s_ns %.4f" $kind $corner [expr {$slack * 1e9}]]
  }
}
close $report
