#!/usr/bin/env tclsh
# =============================================================================
# level_cross.tcl  slowest edge of the level shifter
# =============================================================================

source [file join [file dirname [file normalize [info script]]] measure.tcl]

set edges {rise_out fall_outb fall_out rise_outb}
set figures [measure::read_figures [file join $env(SIGNOFF_DIR) level_cross.txt] $edges]

set slowest 0.0
foreach edge $edges {
    set delay [dict get $figures $edge]
    if {$delay <= 0} {
        error "level_cross: $edge is $delay s, so the output did not follow the input"
    }
    puts [format "%s_ns = %.4f" $edge [expr {1e9 * $delay}]]
    set slowest [expr {max($slowest, $delay)}]
}
puts [format "delay_ns = %.4f" [expr {1e9 * $slowest}]]
