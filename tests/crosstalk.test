# =============================================================================
# crosstalk.test  tile crosstalk post script on known and broken records
# =============================================================================

package require tcltest
namespace import ::tcltest::*

set root [file normalize [file join [file dirname [info script]] ..]]
set cases [file join $root tests cases]

# Runs the post script on the dark, column a and column b records given as
# case files. Returns the exit status and the output.
proc post {dark a b} {
    global root cases env
    set folder [makeDirectory run_[clock clicks]]
    foreach case [list $dark $a $b] row {dark a b} {
        if {$case ne ""} {
            file copy [file join $cases $case] [file join $folder crosstalk_$row.txt]
        }
    }
    set env(SIGNOFF_DIR) $folder
    set status [catch {exec tclsh [file join $root benches crosstalk.tcl] 2>@1} output]
    removeDirectory [file tail $folder]
    return [list $status $output]
}

proc figure {output name} {
    if {![regexp -line "^$name = (\\S+)\$" $output -> value]} {
        error "no $name in: $output"
    }
    return $value
}

# -----------------------------------------------------------------------------
# Known answers and the worse direction
# -----------------------------------------------------------------------------

test crosstalk-1 {0.4 mV on b against a 0.8 V swing of a reads -0.05 %, the worse} -body {
    lassign [post crosstalk_dark.txt crosstalk_a_strong.txt crosstalk_b_weak.txt] status output
    list $status [figure $output col_a_swing_v] [figure $output crosstalk_a_to_b_pct] \
        [figure $output crosstalk_b_to_a_pct] [figure $output crosstalk_pct]
} -result {0 0.80000 -0.05000 0.02500 0.05000}

test crosstalk-2 {the worse direction is taken when it is b to a} -body {
    lassign [post crosstalk_dark.txt crosstalk_a_weak.txt crosstalk_b_strong.txt] status output
    list $status [figure $output crosstalk_a_to_b_pct] \
        [figure $output crosstalk_b_to_a_pct] [figure $output crosstalk_pct]
} -result {0 0.02500 -0.07500 0.07500}

# -----------------------------------------------------------------------------
# Records that must fail
# -----------------------------------------------------------------------------

test crosstalk-3 {a failed meas prints no crosstalk} -body {
    lassign [post crosstalk_dark.txt crosstalk_a_failed.txt crosstalk_b_weak.txt] status output
    list $status [regexp {crosstalk_pct =} $output]
} -result {1 0}

test crosstalk-4 {a garbled value fails} -body {
    lindex [post crosstalk_dark.txt crosstalk_a_garbled.txt crosstalk_b_weak.txt] 0
} -result 1

test crosstalk-5 {a truncated record fails} -body {
    lindex [post crosstalk_dark.txt crosstalk_a_truncated.txt crosstalk_b_weak.txt] 0
} -result 1

test crosstalk-6 {a missing record fails} -body {
    lindex [post crosstalk_dark.txt crosstalk_a_strong.txt ""] 0
} -result 1

test crosstalk-7 {records swapped between the columns fail} -body {
    lindex [post crosstalk_dark.txt crosstalk_b_weak.txt crosstalk_a_strong.txt] 0
} -result 1

test crosstalk-8 {a charged row in place of the dark one fails} -body {
    lindex [post crosstalk_a_weak.txt crosstalk_a_strong.txt crosstalk_b_weak.txt] 0
} -result 1

test crosstalk-9 {a charge that moves FD by 0.4 V is not full scale} -body {
    lindex [post crosstalk_dark.txt crosstalk_a_short.txt crosstalk_b_weak.txt] 0
} -result 1

cleanupTests
