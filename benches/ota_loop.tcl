#!/usr/bin/env tclsh
# =============================================================================
# ota_loop.tcl  phase margins from the two-injection loop record
# =============================================================================

source [file join [file dirname [file normalize [info script]]] measure.tcl]

set table [measure::read_table [file join $env(SIGNOFF_DIR) ota_loop.txt]]
set freqs [measure::column $table frequency]

lassign [measure::phase_margin $freqs [measure::column $table re_a] \
             [measure::column $table im_a]] margin crossing
lassign [measure::phase_margin $freqs [measure::column $table re_r] \
             [measure::column $table im_r]] reset_margin reset_crossing
set dc_loop_db [expr {20 * log10(hypot([lindex [measure::column $table re_a] 0], \
                                       [lindex [measure::column $table im_a] 0]))}]

puts [format "loop_gain_db = %.1f" $dc_loop_db]
puts [format "crossing_mhz = %.2f" [expr {$crossing / 1e6}]]
puts [format "phase_margin_deg = %.1f" $margin]
puts [format "reset_crossing_mhz = %.2f" [expr {$reset_crossing / 1e6}]]
puts [format "reset_margin_deg = %.1f" $reset_margin]
