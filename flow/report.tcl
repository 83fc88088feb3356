# ==============================================================================
# report.tcl : slack and route violations of the routed paswo_cal
# ==============================================================================
# Each session loads one corner's Liberty alone, because with several corners
# the latency of the divided clock mixes them. Setup is judged at slow and
# hold at fast.
set derate_pct 5.0

set flow_dir [file dirname [file normalize [info script]]]
set platform $::env(FLOW_HOME)/platforms/ihp-sg13g2
set results  $::env(PASWO_RESULTS)
set reports  $::env(PASWO_REPORTS)
set logs     $::env(PASWO_LOGS)
set corner   $::env(PASWO_CORNER)

# ------------------------------------------------------------------------------
# Design, one corner
# ------------------------------------------------------------------------------
set libraries {
    slow sg13g2_stdcell_slow_1p08V_125C.lib
    fast sg13g2_stdcell_fast_1p32V_m40C.lib
}
if {![dict exists $libraries $corner]} {
    error "PASWO_CORNER is '$corner', not slow or fast"
}
read_liberty $platform/lib/[dict get $libraries $corner]
read_db $results/6_final.odb

set ::clock_tree_built 1
read_sdc $flow_dir/paswo_cal.sdc

# The platform has OpenRCX rules, so the flow's final step extracts the routed
# nets into 6_final.spef. It is read after the SDC, because a load set later
# is timed wrongly until the parasitics are read again.
read_spef $results/6_final.spef

set_timing_derate -early [expr {1.0 - $derate_pct / 100.0}]
set_timing_derate -late  [expr {1.0 + $derate_pct / 100.0}]

# ------------------------------------------------------------------------------
# Sanity of the constraints
# ------------------------------------------------------------------------------
set registers [llength [all_registers -clock_pins]]
set clocked   [llength [all_registers -clock_pins -clock [all_clocks]]]
if {$registers == 0 || $clocked != $registers} {
    error "[expr {$registers - $clocked}] of $registers register clock pins have no clock"
}

# ------------------------------------------------------------------------------
# Slack
# ------------------------------------------------------------------------------
proc worst {side} {
    set slack [worst_slack $side]
    if {![string is double -strict $slack] || abs($slack) > 1e6} {
        error "no constrained path for [string range $side 1 end] ($slack)"
    }
    return $slack
}

set side [expr {$corner eq "slow" ? "max" : "min"}]
sta::redirect_file_begin $reports/paswo_paths_$corner.rpt
report_checks -path_delay $side -group_path_count 5 -format full_clock_expanded \
    -fields {slew cap fanout} -digits 3
sta::redirect_file_end

if {$corner eq "slow"} {
    puts [format "setup_slack_ns = %.3f" [worst -max]]
    puts [format "derate_pct = %.1f" $derate_pct]
} else {
    puts [format "hold_slack_ns = %.3f" [worst -min]]
}

# ------------------------------------------------------------------------------
# Route violations
# ------------------------------------------------------------------------------
if {$corner eq "slow"} {
    source $flow_dir/route_violations.tcl
    puts "route_violations = [route_violations $reports $logs]"
}
