# =============================================================================
# flow.test  known-answer tests of the flow report reader
# =============================================================================

package require tcltest
namespace import ::tcltest::*
configure -tmpdir [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] flow_test_[pid]]

set here [file dirname [file normalize [info script]]]
set reader [file join $here .. flow report.tcl]
source $reader
set cases [file join $here cases]

proc case {name} {
    return [file join $::cases $name]
}

proc slacks_of {name} {
    set slacks [flow_report::read_corner_slacks [case $name]]
    return [list [flow_report::worst_slack $slacks setup] \
                 [flow_report::worst_slack $slacks hold]]
}

# -----------------------------------------------------------------------------
# Slack of each corner
# -----------------------------------------------------------------------------

# Setup: slow clk 38.3925 is below every fast group. Hold: fast clk 0.1994 is
# below fast asynchronous 0.2524 and every slow group.
test slack-1 {a final report of the flow gives its known worst} -body {
    slacks_of flow_corners_good.rpt
} -result {38.3925 0.1994}

test slack-2 {each corner and check keeps its own worst group} -body {
    set slacks [flow_report::read_corner_slacks [case flow_corners_good.rpt]]
    list [dict get $slacks slow setup] [dict get $slacks slow hold] \
         [dict get $slacks fast setup] [dict get $slacks fast hold]
} -result {38.3925 0.4851 39.3397 0.1994}

test slack-3 {slow corner worse, negative slack kept with its sign} -body {
    slacks_of flow_corners_slow_worse.rpt
} -result {-0.2500 -0.0150}

test slack-4 {fast corner worse, negative slack kept with its sign} -body {
    slacks_of flow_corners_fast_worse.rpt
} -result {-0.3100 -0.0420}

test slack-5 {a missing corner fails} -body {
    slacks_of flow_corners_no_fast.rpt
} -returnCodes error -result {flow: no setup slack for the fast corner}

test slack-6 {a section without a path group fails} -body {
    slacks_of flow_corners_empty_section.rpt
} -returnCodes error -match glob -result {*no path group in the fast hold section}

test slack-7 {a garbled slack fails} -body {
    slacks_of flow_corners_garbled.rpt
} -returnCodes error -match glob -result {*is not 'group slack': clk * 0.19.94}

test slack-8 {an infinite slack fails} -body {
    slacks_of flow_corners_infinite.rpt
} -returnCodes error -match glob -result {*is not 'group slack': asynchronous * INF}

test slack-9 {a missing report fails} -body {
    slacks_of no_such_report.rpt
} -returnCodes error -match glob -result {measure: no corner timing report at *}

# -----------------------------------------------------------------------------
# Routing violations
# -----------------------------------------------------------------------------

test route-1 {a clean route counts none} -body {
    flow_report::route_violations [case flow_route_clean.json] [case flow_drc_clean.rpt]
} -result 0

test route-2 {a route stopped early counts its five violations} -body {
    flow_report::route_violations [case flow_route_five.json] [case flow_drc_five.rpt]
} -result 5

test route-3 {a count the DRC report does not list fails} -body {
    flow_report::route_violations [case flow_route_five.json] [case flow_drc_clean.rpt]
} -returnCodes error -match glob -result {*lists 0 violations, the metrics say 5}

test route-4 {metrics without the final count fail} -body {
    flow_report::route_violations [case flow_route_no_count.json] [case flow_drc_clean.rpt]
} -returnCodes error -match glob -result {*holds no detailedroute__route__drc_errors}

test route-5 {truncated metrics fail} -body {
    flow_report::route_violations [case flow_route_truncated.json] [case flow_drc_clean.rpt]
} -returnCodes error -match glob -result {*is not JSON*}

test route-6 {a missing DRC report fails} -body {
    flow_report::route_violations [case flow_route_clean.json] [case no_such_drc.rpt]
} -returnCodes error -match glob -result {measure: no DRC report at *}

# -----------------------------------------------------------------------------
# Command line
# -----------------------------------------------------------------------------

proc make_work {corners route drc} {
    set work [makeDirectory work_[clock clicks]]
    set stage [file join ihp-sg13g2 sequencer base]
    file mkdir [file join $work reports $stage] [file join $work logs $stage]
    foreach {name folder target} [list $corners reports 6_corners.rpt \
                                       $route logs 5_2_route.json \
                                       $drc reports 5_route_drc.rpt] {
        if {$name ne {}} {
            file copy [case $name] [file join $work $folder $stage $target]
        }
    }
    return $work
}

test command-1 {a complete run prints the three figures} -body {
    set work [make_work flow_corners_slow_worse.rpt flow_route_five.json flow_drc_five.rpt]
    exec tclsh $reader $work
} -result "route_violations = 5\nsetup_slack_ns = -0.2500\nhold_slack_ns = -0.0150"

test command-2 {a missing report exits non-zero and prints no figure} -body {
    set work [make_work {} flow_route_clean.json flow_drc_clean.rpt]
    set status [catch {exec tclsh $reader $work 2>/dev/null} output]
    list $status $output
} -result {1 {child process exited abnormally}}

test command-3 {a garbled report exits non-zero and prints no figure} -body {
    set work [make_work flow_corners_garbled.rpt flow_route_clean.json flow_drc_clean.rpt]
    set status [catch {exec tclsh $reader $work 2>/dev/null} output]
    list $status $output
} -result {1 {child process exited abnormally}}

set scratch [temporaryDirectory]
cleanupTests
file delete -force $scratch
