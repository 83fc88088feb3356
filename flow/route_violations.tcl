# ==============================================================================
# route_violations.tcl : routing and antenna violations from flow reports
# ==============================================================================
# Sourced by report.tcl, or run alone: tclsh route_violations.tcl REPORTS LOGS

proc read_report {path} {
    if {![file readable $path]} { error "missing report $path" }
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

# The router's last total in the log, which is the one after its final pass
proc last_total {text pattern what} {
    set matches [regexp -all -inline -line -- $pattern $text]
    if {![llength $matches]} { error "the route log gives no $what" }
    return [lindex $matches end]
}

# Each count is taken from its report and must equal the router's own total,
# so a report in a format that is not understood cannot pass as zero.
proc route_violations {reports logs} {
    set route_log [read_report $logs/5_2_route.log]
    set drc       [read_report $reports/5_route_drc.rpt]
    set antennas  [read_report $reports/drt_antennas.log]

    set drc_count  [regexp -all -line {^violation type:} $drc]
    set drc_logged [last_total $route_log \
        {DRT-0199\]\s+Number of violations = (\d+)} "violation total"]
    if {$drc_count != $drc_logged} {
        error "5_route_drc.rpt lists $drc_count violations, the route log $drc_logged"
    }

    set antenna_count  [regexp -all -line {^Net: } $antennas]
    set antenna_logged [last_total $route_log \
        {ANT-0002\]\s+Found (\d+) net violations} "antenna total"]
    if {$antenna_count != $antenna_logged} {
        error "drt_antennas.log lists $antenna_count nets, the route log $antenna_logged"
    }

    return [expr {$drc_count + $antenna_count}]
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[llength $::argv] != 2} {
        puts stderr "usage: tclsh route_violations.tcl REPORTS LOGS"
        exit 2
    }
    if {[catch {route_violations {*}$::argv} count]} {
        puts stderr "error: $count"
        exit 1
    }
    puts "route_violations = $count"
}
