#!/usr/bin/env tclsh
# =============================================================================
# row_driver.tcl  row line peak, edges and turn-off time
# =============================================================================

source [file join [file dirname [file normalize [info script]]] measure.tcl]

set figures [measure::read_figures [file join $env(SIGNOFF_DIR) row_driver.txt] \
    {supply peak line_high command_rise command_fall rise90 fall90 fall10 line_off}]
dict with figures {}

if {$line_high < 0.9 * $supply} {
    error "row_driver: the line reaches only $line_high V on a $supply V supply"
}
if {$rise90 <= $command_rise || $fall90 <= $command_fall
    || $fall10 <= $fall90 || $line_off <= $fall10} {
    error "row_driver: the line's edges do not follow the command"
}

puts [format "overshoot_v = %.4f" [expr {$peak - $supply}]]
puts [format "rise_ns = %.3f" [expr {1e9 * ($rise90 - $command_rise)}]]
puts [format "fall_slope_v_per_us = %.3f" [expr {1e-6 * 0.8 * $line_high / ($fall10 - $fall90)}]]
puts [format "off_us = %.4f" [expr {1e6 * ($line_off - $command_fall)}]]
