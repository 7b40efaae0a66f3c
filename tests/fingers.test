# =============================================================================
# fingers.test  merging of extracted MOS fingers
# =============================================================================

package require tcltest
namespace import ::tcltest::*
set here [file dirname [file normalize [info script]]]
source [file join $here .. layout fingers.tcl]

set cases [file join $here cases]

proc merged {case} {
    set channel [open [file join $::cases $case] r]
    set text [read $channel]
    close $channel
    return [split [fingers::merge $text] "\n"]
}

# parameter of the device line that starts with name
proc parameter {lines name key} {
    set line [lsearch -inline $lines "$name *"]
    if {![regexp "\\m$key=(\\S+)" $line -> value]} {
        error "no $key on $name in: $line"
    }
    return $value
}

proc near {value expected} {
    return [expr {abs($value - $expected) <= 1e-9 * abs($expected)}]
}

# -----------------------------------------------------------------------------
# Known netlist
# -----------------------------------------------------------------------------

test merge-1 {two fingers in both orientations become one device of m 2} -body {
    set lines [merged fingers_known.spice]
    list [parameter $lines X0 m] [llength [lsearch -all $lines "X1 *"]] [parameter $lines X2 m]
} -result {2 0 1}

test merge-2 {each net keeps the junction area and perimeter of its fingers} -body {
    set lines [merged fingers_known.spice]
    list [near [parameter $lines X0 ad] 3.5e-12] [near [parameter $lines X0 as] 1.5e-12] \
         [near [parameter $lines X0 pd] 20e-6] [near [parameter $lines X0 ps] 11e-6]
} -result {1 1 1 1}

test merge-3 {a dummy with drain and source on one net shares both junctions} -body {
    set lines [merged fingers_known.spice]
    list [parameter $lines X3 m] [near [parameter $lines X3 ad] 1.5e-12] [near [parameter $lines X3 ps] 5e-6]
} -result {2 1 1}

test merge-4 {other lines pass, continuations joined, devices marked as drawn} -body {
    set lines [merged fingers_known.spice]
    list [lsearch -inline $lines "C0 *"] [lsearch -inline $lines ".subckt*"] [parameter $lines X2 pre_layout]
} -result {{C0 a b 2.5f} {.subckt amp a b g  vdd vss} 0}

# -----------------------------------------------------------------------------
# Refused netlists
# -----------------------------------------------------------------------------

test refuse-1 {a garbled value fails} -body {
    merged fingers_garbled.spice
} -returnCodes error -result {fingers: '2x' has an unknown unit}

test refuse-2 {a device that is already a multiple fails} -body {
    merged fingers_multiple.spice
} -returnCodes error -result {fingers: X0 is already a multiple device}

test refuse-3 {a device without its drain area fails} -body {
    merged fingers_no_area.spice
} -returnCodes error -result {fingers: X0 has no ad}

test refuse-4 {the script writes nothing for a refused netlist} -body {
    set target [file join [makeDirectory fingers_out] refused.spice]
    set status [catch {exec tclsh [file join $here .. layout fingers.tcl] \
                           [file join $cases fingers_garbled.spice] $target 2>@1}]
    list $status [file exists $target]
} -result {1 0}

cleanupTests
