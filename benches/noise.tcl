#!/usr/bin/env tclsh
# =============================================================================
# noise.tcl  noise terms split between amplifier and column
# =============================================================================

source [file join [file dirname [file normalize [info script]]] measure.tcl]

# FD-to-output gain printed by the deck
set path [file join $env(SIGNOFF_DIR) noise_gain.txt]
if {![file readable $path]} {
    puts stderr "noise: no gain record at $path"
    exit 1
}
set channel [open $path r]
set text [string trim [read $channel]]
close $channel
if {![regexp {^gain_fd_out\s*=\s*([-+]?[0-9.]+([eE][-+]?[0-9]+)?)$} $text -> gain_fd] || $gain_fd <= 0} {
    puts stderr "noise: unreadable gain record '$text'"
    exit 1
}

# amplifier sources against the column, its bias and the rest
foreach term {reset amplify} {
    set parts [measure::read_noise_parts [file join $env(SIGNOFF_DIR) noise_${term}_parts.txt]]
    lassign [measure::noise_split $parts *.xamp.*] total amplifier column
    puts [format "%s_amplifier_uv = %.2f" $term [expr {1e6 * $amplifier / $gain_fd}]]
    puts [format "%s_column_uv = %.2f" $term [expr {1e6 * $column / $gain_fd}]]
}
