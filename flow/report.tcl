#!/usr/bin/env tclsh
# =============================================================================
# report.tcl  routing and slack figures from the flow's reports
# =============================================================================
# usage: tclsh flow/report.tcl [WORK]    (WORK defaults to build/flow)

package require json
source [file join [file dirname [file normalize [info script]]] .. benches measure.tcl]

namespace eval flow_report {
    variable corners {slow fast}
}

# -----------------------------------------------------------------------------
# Slack of each corner
# -----------------------------------------------------------------------------

# Reads the per-corner report of the final stage: sections headed
# 'finish CORNER setup|hold', each a table of path groups and their slack.
# Returns a dict of corner and check to the worst slack over the groups.
proc flow_report::read_corner_slacks {path} {
    set slacks [dict create]
    set section {}
    set row 0
    foreach line [measure::read_lines $path "corner timing report"] {
        incr row
        set line [string trim $line]
        if {[regexp {^finish\s+(\S+)\s+(setup|hold)$} $line -> corner check]} {
            if {[dict exists $slacks $corner $check]} {
                error "flow: $path has two $corner $check sections"
            }
            set section [list $corner $check]
            dict set slacks $corner $check {}
            continue
        }
        if {$line eq "" || [regexp {^(=+|-+)$} $line] || [regexp {^Group\s+Slack$} $line]} {
            continue
        }
        if {$section eq {}} {
            error "flow: $path line $row lies outside a section: $line"
        }
        if {![regexp "^(\\S+)\\s+(${measure::number})\$" $line -> group slack]} {
            error "flow: $path line $row is not 'group slack': $line"
        }
        set worst [dict get $slacks {*}$section]
        if {$worst eq {} || $slack < $worst} {
            dict set slacks {*}$section $slack
        }
    }
    dict for {corner checks} $slacks {
        dict for {check worst} $checks {
            if {$worst eq {}} {
                error "flow: $path has no path group in the $corner $check section"
            }
        }
    }
    return $slacks
}

# Worst slack of one check over the slow and fast corners, both required.
proc flow_report::worst_slack {slacks check} {
    variable corners
    set worst {}
    foreach corner $corners {
        if {![dict exists $slacks $corner $check]} {
            error "flow: no $check slack for the $corner corner"
        }
        set slack [dict get $slacks $corner $check]
        if {$worst eq {} || $slack < $worst} {
            set worst $slack
        }
    }
    return $worst
}

# -----------------------------------------------------------------------------
# Routing violations
# -----------------------------------------------------------------------------

# The detailed router's count from its metrics, which must agree with the
# entries of its DRC report.
proc flow_report::route_violations {metrics_path drc_path} {
    set text [join [measure::read_lines $metrics_path "route metrics"] "\n"]
    if {[catch {json::json2dict $text} metrics]} {
        error "flow: $metrics_path is not JSON: $metrics"
    }
    set key detailedroute__route__drc_errors
    if {![dict exists $metrics $key]} {
        error "flow: $metrics_path holds no $key"
    }
    set count [dict get $metrics $key]
    if {![string is digit -strict $count]} {
        error "flow: $key is '$count', not a count"
    }
    set entries 0
    foreach line [measure::read_lines $drc_path "DRC report"] {
        if {[string match "violation type:*" $line]} {
            incr entries
        }
    }
    if {$entries != $count} {
        error "flow: $drc_path lists $entries violations, the metrics say $count"
    }
    return [scan $count %d]
}

# -----------------------------------------------------------------------------
# Figures
# -----------------------------------------------------------------------------

proc flow_report::figures {work} {
    set stage sequencer/base
    set reports [file join $work reports ihp-sg13g2 $stage]
    set logs [file join $work logs ihp-sg13g2 $stage]
    set violations [route_violations [file join $logs 5_2_route.json] \
                                     [file join $reports 5_route_drc.rpt]]
    set slacks [read_corner_slacks [file join $reports 6_corners.rpt]]
    return [list route_violations $violations \
                 setup_slack_ns [worst_slack $slacks setup] \
                 hold_slack_ns [worst_slack $slacks hold]]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    set work [expr {[llength $argv] > 0 ? [lindex $argv 0] : "build/flow"}]
    if {[catch {flow_report::figures $work} figures]} {
        puts stderr $figures
        exit 1
    }
    foreach {name value} $figures {
        puts "$name = $value"
    }
}
