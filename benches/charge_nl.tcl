#!/usr/bin/env tclsh
# =============================================================================
# charge_nl.tcl  nonlinearity, post-reset FD level and C_FD
# =============================================================================

source [file join [file dirname [file normalize [info script]]] measure.tcl]

set table [measure::read_table [file join $env(SIGNOFF_DIR) charge_nl.txt]]
set charges [measure::column $table charge]
set fd_ref  [measure::column $table fd_ref]
set fd_sig  [measure::column $table fd_sig]
set out_ref [measure::column $table out_ref]
set out_sig [measure::column $table out_sig]

foreach name {fd_ref fd_sig out_ref out_sig} {
    if {$measure::failed in [set $name]} {
        error "charge_nl: a $name measurement failed"
    }
}
if {[llength $charges] != 11} {
    error "charge_nl: [llength $charges] rows, expected 11"
}

set swings {}
foreach reference $out_ref signal $out_sig {
    lappend swings [expr {$signal - $reference}]
}
set target [dict get [measure::read_figures [file join $env(SIGNOFF_DIR) charge_nl_mode.txt] swing_v] swing_v]
if {$target != 0.8 && $target != 0.6} {
    error "charge_nl: the deck asks for a $target V swing, neither LCG's 0.8 V nor HCG's 0.6 V"
}
set fd_swing [expr {[lindex $fd_ref end] - [lindex $fd_sig end]}]
if {abs($fd_swing - $target) > 0.01} {
    error "charge_nl: full scale moves FD by $fd_swing V, not $target V"
}

# C_FD at the top of the swing, from the first charge step: the step of
# FD's signal level, so that TX's feedthrough at zero charge stays out
set cfd [expr {([lindex $charges 1] - [lindex $charges 0]) / ([lindex $fd_sig 0] - [lindex $fd_sig 1])}]

puts [format "full_scale_fc = %.4f" [expr {[lindex $charges end] * 1e15}]]
puts [format "fd_swing_v = %.4f" $fd_swing]
puts [format "out_swing_v = %.4f" [lindex $swings end]]
puts [format "fd_reset_v = %.4f" [lindex $fd_ref 0]]
puts [format "cfd_ff = %.3f" [expr {$cfd * 1e15}]]
puts [format "nonlinearity_pct = %.4f" [measure::nonlinearity_pct $charges $swings]]

# tx edges of the full-scale row, from the command edges
set tx [measure::read_figures [file join $env(SIGNOFF_DIR) charge_nl_tx.txt] \
    {command_rise command_fall tx_high tx_rise90 tx_fall90 tx_fall10 tx_low}]
dict with tx {
    if {$tx_rise90 <= $command_rise || $tx_fall90 <= $command_fall
        || $tx_fall10 <= $tx_fall90 || $tx_low <= $tx_fall10} {
        error "charge_nl: the tx edges do not follow the command"
    }
    puts [format "tx_rise_ns = %.3f" [expr {1e9 * ($tx_rise90 - $command_rise)}]]
    puts [format "tx_fall_slope_v_per_us = %.3f" [expr {1e-6 * 0.8 * $tx_high / ($tx_fall10 - $tx_fall90)}]]
    puts [format "tx_off_us = %.4f" [expr {1e6 * ($tx_low - $command_fall)}]]
}

# transfer and residual tables for the datasheet
lassign [measure::fit_line $charges $swings] slope intercept
set charges_fc {}
set fits {}
foreach charge $charges {
    lappend charges_fc [expr {$charge * 1e15}]
    lappend fits [expr {$slope * $charge + $intercept}]
}
set residuals [measure::residuals_pct $charges $swings]
measure::write_table [file join $env(SIGNOFF_DIR) charge_nl_curve.txt] \
    [list charge_fc $charges_fc swing_v $swings fit_v $fits]
measure::write_table [file join $env(SIGNOFF_DIR) charge_nl_residual.txt] \
    [list charge_fc $charges_fc residual_pct $residuals]
