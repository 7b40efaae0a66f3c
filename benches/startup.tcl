#!/usr/bin/env tclsh
# =============================================================================
# startup.tcl  bias settling time after the supply ramp
# =============================================================================

source [file join [file dirname [file normalize [info script]]] measure.tcl]

# design currents at the end of the run, uA
set design {column_ua 2.0 amplifier_ua 72.0}

set table [measure::read_table [file join $env(SIGNOFF_DIR) startup.txt]]
set times [measure::column $table time]
set supply [measure::column $table v(vdd_bias)]

# currents must land within 20 % of design before a time is given
foreach {name value} $design {
    set final [lindex [measure::column $table $name] end]
    puts [format "%s = %.3f" $name $final]
    if {abs($final / $value - 1.0) > 0.2} {
        puts stderr "startup: $name ends at $final uA, more than 20 % from $value uA"
        exit 1
    }
}
puts [format "bias_ua = %.3f" [lindex [measure::column $table bias_ua] end]]

# last exit from 2 % of the final value, counted from vdd at 90 %
set start [measure::cross_time $times $supply [expr {0.9 * [lindex $supply end]}] rise]
set worst 0.0
foreach node {v(vbp) v(vbpc) v(vbn) v(vbnc)} {
    set values [measure::column $table $node]
    set band [expr {0.02 * abs([lindex $values end])}]
    set settle [measure::settle_time $times $values $start $band]
    if {$settle > $worst} {
        set worst $settle
    }
}
puts [format "settle_us = %.3f" [expr {$worst * 1e6}]]
