#!/usr/bin/env tclsh
# =============================================================================
# noise.tcl  noise terms split between amplifier and column
# =============================================================================

source [file join [file dirname [file normalize [info script]]] measure.tcl]

# FD-to-output gain printed by the deck
set record [measure::read_values [file join $env(SIGNOFF_DIR) noise_gain.txt] "gain record"]
if {![dict exists $record gain_fd_out]} {
    puts stderr "noise: no gain_fd_out in the gain record"
    exit 1
}
set gain_fd [lindex [dict get $record gain_fd_out] 0]
if {$gain_fd <= 0} {
    puts stderr "noise: FD-to-output gain $gain_fd is not positive"
    exit 1
}

# amplifier sources against the column, its bias and the rest
foreach term {reset amplify} {
    set parts [measure::read_noise_parts [file join $env(SIGNOFF_DIR) noise_${term}_parts.txt]]
    lassign [measure::noise_split $parts *.xamp.*] total amplifier column
    puts [format "%s_amplifier_uv = %.2f" $term [expr {1e6 * $amplifier / $gain_fd}]]
    puts [format "%s_column_uv = %.2f" $term [expr {1e6 * $column / $gain_fd}]]
}
