#!/usr/bin/env tclsh
# =============================================================================
# amp_step.tcl  gain-4 error and settling from the step record
# =============================================================================

source [file join [file dirname [file normalize [info script]]] measure.tcl]

# record and stepped source: the amplifier bench's by default, or another
# bench's, such as the column's (column_step v(vrst_src))
set record amp_step
set source_name v(col_src)
if {$argc == 2} {
    lassign $argv record source_name
} elseif {$argc != 0} {
    error "amp_step: give a record name and its source vector, or neither"
}

set table [measure::read_table [file join $env(SIGNOFF_DIR) $record.txt]]
set times  [measure::column $table time]
set source [measure::column $table $source_name]
set column [measure::column $table v(col)]
set output [measure::column $table v(out)]

# the source's 50 % point, levels 10 ns before it and at the end
set half [expr {([lindex $source 0] + [lindex $source end]) / 2.0}]
set start [measure::cross_time $times $source $half fall]
set col_before [measure::value_at $times $column [expr {$start - 10e-9}]]
set out_before [measure::value_at $times $output [expr {$start - 10e-9}]]
set col_after  [lindex $column end]
set out_after  [lindex $output end]

set error [measure::gain_error_pct $col_before $col_after $out_before $out_after 4.0]

# settling to 0.1 % of the output step, from the source's 50 % point
set band [expr {1e-3 * abs($out_after - $out_before)}]
set settle [measure::settle_time $times $output $start $band]

puts [format "col_step_v = %.6f" [expr {$col_before - $col_after}]]
puts [format "out_step_v = %.6f" [expr {$out_after - $out_before}]]
puts [format "error_pct = %.4f" $error]
puts [format "settle_ns = %.1f" [expr {$settle * 1e9}]]

# settling band and the instant the output enters it, for the datasheet
set settled [expr {$start + $settle}]
measure::write_table [file join $env(SIGNOFF_DIR) ${record}_band.txt] \
    [list time [list $start [lindex $times end]] \
         lower [lrepeat 2 [expr {$out_after - $band}]] \
         upper [lrepeat 2 [expr {$out_after + $band}]]]
measure::write_table [file join $env(SIGNOFF_DIR) ${record}_settled.txt] \
    [list time [list $settled] out [list [measure::value_at $times $output $settled]]]
