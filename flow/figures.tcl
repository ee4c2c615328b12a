# each corner on its own, with the final parasitics loaded
set figures [open $::env(REPORTS_DIR)/6_figures.txt w]
foreach corner $::env(CORNERS) {
    set scene [sta::find_scene $corner]
    puts $figures "$corner setup_slack_ns [sta::worst_slack -scene $corner -max]"
    puts $figures "$corner hold_slack_ns [sta::worst_slack -scene $corner -min]"
    puts $figures "$corner power_w [lindex [sta::design_power $scene] 3]"
}
close $figures
