# =============================================================================
# row_timing.test  row step lengths read from the sequencer's include
# =============================================================================

package require tcltest
namespace import ::tcltest::*
set here [file dirname [file normalize [info script]]]
source [file join $here .. benches row_timing.tcl]

set cases [file join $here cases]
set known [row_timing::read [file join $cases row_timing_known.svh]]

proc near {value expected} {
    return [expr {abs($value - $expected) <= 1e-6 * abs($expected)}]
}

# -----------------------------------------------------------------------------
# Reading
# -----------------------------------------------------------------------------

test read-1 {every step length, comments and blank lines skipped} -body {
    list [dict size $known] [dict get $known CLOCK_NS] [dict get $known SAMPLE_CLOCKS] \
        [dict get $known AMPLIFY_HCG_CLOCKS]
} -result {8 40 3 35}

test read-2 {a length that is not a whole number fails} -body {
    row_timing::read [file join $cases row_timing_garbled.svh]
} -returnCodes error -match glob -result {row_timing: * line 3 is not *}

test read-3 {a name given twice fails} -body {
    row_timing::read [file join $cases row_timing_twice.svh]
} -returnCodes error -match glob -result {row_timing: * gives AMPLIFY_CLOCKS twice}

test read-4 {a file of comments only fails} -body {
    row_timing::read [file join $cases row_timing_empty.svh]
} -returnCodes error -match glob -result {row_timing: * holds no step length}

test read-5 {a missing file fails} -body {
    row_timing::read [file join $cases no_such_row_timing.svh]
} -returnCodes error -match glob -result {row_timing: no row timing file at *}

# -----------------------------------------------------------------------------
# Derived times
# -----------------------------------------------------------------------------

test sample-1 {shs rises one clock before the end of the LCG Amplify step} -body {
    near [row_timing::sample_delay $known 0] 760e-9
} -result 1

test sample-2 {the HCG row takes its own Amplify length} -body {
    near [row_timing::sample_delay $known 1] 1360e-9
} -result 1

test length-1 {row lengths of both modes} -body {
    list [near [row_timing::row_length $known 0] 2.16e-6] [near [row_timing::row_length $known 1] 2.76e-6]
} -result {1 1}

test length-2 {a file without the HCG Amplify length fails when it is asked for} -body {
    row_timing::row_length [row_timing::read [file join $cases row_timing_no_hcg.svh]] 1
} -returnCodes error -result {row_timing: the row timing has no AMPLIFY_HCG_CLOCKS}

# -----------------------------------------------------------------------------
# Deck parameters
# -----------------------------------------------------------------------------

test spice-1 {the clock in seconds, the rest as clock counts} -body {
    set lines [split [string trim [row_timing::spice $known known.svh]] "\n"]
    list [llength $lines] [lindex $lines 1] [lindex $lines end]
} -result {9 {.param clock                = 40n} {.param amplify_hcg_clocks   = 35}}

test script-1 {the script refuses a garbled file and writes nothing} -body {
    set target [file join [makeDirectory row_timing_out] garbled.spice]
    set status [catch {exec tclsh [file join $here .. benches row_timing.tcl] \
                           [file join $cases row_timing_garbled.svh] $target 2>@1}]
    list $status [file exists $target]
} -result {1 0}

cleanupTests
