# ----------------------------------------------------------------------------
# report.tcl    Slack and power of the routed sequencer by corner
# ----------------------------------------------------------------------------

# EN is static, and DOUT toggles about every other clock while converting
set_power_activity -input_ports [get_ports en]   -activity 0.0
set_power_activity -input_ports [get_ports dout] -activity 0.5

set report [open $::env(REPORTS_DIR)/6_bethall.rpt w]
foreach corner $::env(CORNERS) {
    puts $report [format "setup_slack_ns  %-6s %.4f" $corner [sta::worst_slack -max -scene $corner]]
    puts $report [format "hold_slack_ns   %-6s %.4f" $corner [sta::worst_slack -min -scene $corner]]
}
close $report

foreach corner $::env(CORNERS) {
    report_power -scene $corner -format json > $::env(REPORTS_DIR)/6_power_$corner.json
    report_checks -path_delay min_max -scenes $corner -group_path_count 5 \
        -format full_clock_expanded > $::env(REPORTS_DIR)/6_paths_$corner.rpt
}
