#!/usr/bin/env tclsh
# =============================================================================
# sf_twin.tcl  follower nonlinearities and their ratio
# =============================================================================

source [file join [file dirname [file normalize [info script]]] measure.tcl]

proc follower {file fd col} {
    set table [measure::read_table [file join $::env(SIGNOFF_DIR) $file]]
    set xs [measure::column $table $fd]
    set ys [measure::column $table $col]
    set fd_span [expr {[tcl::mathfunc::max {*}$xs] - [tcl::mathfunc::min {*}$xs]}]
    if {abs($fd_span - 0.8) > 0.01} {
        error "sf_twin: $file sweeps FD over $fd_span V, not 0.8 V"
    }
    lassign [measure::fit_line $xs $ys] slope intercept
    return [list [measure::nonlinearity_pct $xs $ys] $slope \
                [tcl::mathfunc::max {*}$ys] [tcl::mathfunc::min {*}$ys]]
}

lassign [follower sf_pmos.txt v(xpix.fd) v(colp)] nl_pmos gain_pmos high_pmos low_pmos
lassign [follower sf_twin.txt v(xtwin.fd) v(colt)] nl_twin gain_twin high_twin low_twin

puts [format "gain_pmos = %.5f" $gain_pmos]
puts [format "gain_twin = %.5f" $gain_twin]
puts [format "col_pmos_high_v = %.4f" $high_pmos]
puts [format "col_pmos_low_v = %.4f" $low_pmos]
puts [format "col_twin_low_v = %.4f" $low_twin]
puts [format "nl_pmos_pct = %.5f" $nl_pmos]
puts [format "nl_twin_pct = %.5f" $nl_twin]
puts [format "nl_ratio = %.4f" [expr {$nl_pmos / $nl_twin}]]
