#!/usr/bin/env tclsh
# =============================================================================
# supply.tcl  mean supply currents of the column
# =============================================================================

source [file join [file dirname [file normalize [info script]]] measure.tcl]

set figures [measure::read_figures [file join $env(SIGNOFF_DIR) supply.txt] {vdd_mean vddl_mean}]

# the sources deliver current, so ngspice reads it negative
set vdd_mean [dict get $figures vdd_mean]
if {$vdd_mean >= 0} {
    error "supply: vdd takes $vdd_mean A from the column instead of delivering it"
}

puts [format "column_ua = %.3f" [expr {-1e6 * $vdd_mean}]]
puts [format "vddl_ua = %.4f" [expr {-1e6 * [dict get $figures vddl_mean]}]]
