#!/usr/bin/env tclsh
# =============================================================================
# cfd.tcl  C_FD of each mode and its spread over the swing
# =============================================================================

source [file join [file dirname [file normalize [info script]]] measure.tcl]

set table [measure::read_table [file join $env(SIGNOFF_DIR) cfd.txt]]
set modes [measure::column $table hcg]
set levels [measure::column $table fd]
set capacitances [measure::column $table cfd]

# levels of each mode, sorted from the post-reset level down
set sweeps [dict create 0 {} 1 {}]
foreach mode $modes level $levels capacitance $capacitances {
    if {$mode != 0 && $mode != 1} {
        error "cfd: mode '$mode' is neither LCG (0) nor HCG (1)"
    }
    if {$capacitance == $measure::failed || $capacitance <= 0} {
        error "cfd: C_FD of $capacitance F at $level V"
    }
    dict lappend sweeps [expr {int($mode)}] [list $level $capacitance]
}

foreach {mode name} {0 lcg 1 hcg} {
    set sweep [lsort -real -decreasing -index 0 [dict get $sweeps $mode]]
    if {[llength $sweep] < 2} {
        error "cfd: [llength $sweep] levels in [string toupper $name], expected at least 2"
    }
    set values [lmap point $sweep {lindex $point 1}]
    lassign [lindex $sweep 0] top top_capacitance
    set low [tcl::mathfunc::min {*}$values]
    set high [tcl::mathfunc::max {*}$values]

    puts [format "cfd_%s_ff = %.4f" $name [expr {1e15 * $top_capacitance}]]
    puts [format "cfd_%s_reset_v = %.3f" $name $top]
    puts [format "cfd_%s_min_ff = %.4f" $name [expr {1e15 * $low}]]
    puts [format "cfd_%s_max_ff = %.4f" $name [expr {1e15 * $high}]]
    puts [format "cfd_%s_spread_pct = %.3f" $name [expr {100.0 * ($high - $low) / $top_capacitance}]]
}
