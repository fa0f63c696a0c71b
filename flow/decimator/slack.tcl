# ---------------------------------------------------------------------------
# slack.tcl    Worst setup and hold slack of the routed decimator
# ---------------------------------------------------------------------------

# One Liberty corner is loaded at a time, so that clock latency and data
# delay always come from the same corner.
read_db      $::env(SLACK_ODB)
read_liberty $::env(SLACK_LIBERTY)
read_sdc     $::env(SLACK_SDC)
set_propagated_clock [all_clocks]
read_spef    $::env(SLACK_SPEF)

puts "endpoints = [llength [sta::endpoints]]"
puts "setup_slack_ns = [sta::worst_slack -max]"
puts "hold_slack_ns = [sta::worst_slack -min]"
report_checks -path_delay max -digits 3
report_checks -path_delay min -digits 3
