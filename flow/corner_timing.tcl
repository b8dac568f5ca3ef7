# ------------------------------------------------------------------
# corner_timing.tcl  Routed worst slack at one Liberty corner
# ------------------------------------------------------------------

set results $::env(RESULTS_DIR)

# Routed design
read_db      $results/6_final.odb
foreach lib $::env(CORNER_LIBS) {
    read_liberty $lib
}
read_sdc     $::env(FLOW_SDC)
read_spef    $results/6_final.spef
set_propagated_clock [all_clocks]

# Paths for the log
report_checks -path_delay max -format full_clock_expanded -fields {slew cap fanout}
report_checks -path_delay min -format full_clock_expanded -fields {slew cap fanout}

# Slack
set out [open $::env(CORNER_JSON) w]
puts $out [format {{"corner": "%s", "setup_ws": %.4f, "hold_ws": %.4f}} \
    $::env(CORNER_NAME) [worst_slack -max] [worst_slack -min]]
close $out
