#!/usr/bin/env tclsh
# =============================================================================
# crosstalk.tcl  crosstalk between the tile's columns, worse direction
# =============================================================================

source [file join [file dirname [file normalize [info script]]] measure.tcl]

set names {charge_a charge_b fd_a_ref fd_a_sig fd_b_ref fd_b_sig
           col_a_ref col_a_sig col_b_ref col_b_sig}
foreach row {dark a b} {
    set record($row) [measure::read_figures \
        [file join $env(SIGNOFF_DIR) crosstalk_$row.txt] $names]
}

proc value {row name} {
    global record
    return [dict get $record($row) $name]
}

# change of a column's col from the reference to the signal sample
proc change {row column} {
    expr {[value $row col_${column}_sig] - [value $row col_${column}_ref]}
}

# rows hold the charges they are named for
foreach column {a b} {
    if {[value dark charge_$column] != 0} {
        error "crosstalk: the dark row has charge on column $column"
    }
}
foreach {charged other} {a b b a} {
    if {[value $charged charge_$charged] <= 0 || [value $charged charge_$other] != 0} {
        error "crosstalk: row $charged does not charge column $charged alone"
    }
}

# One column charged to full scale, the other dark, both against the dark
# row. The charged column's swing is positive, as its col falls.
set results {}
foreach {charged other} {a b b a} {
    set fd_swing [expr {[value $charged fd_${charged}_ref] - [value $charged fd_${charged}_sig]}]
    if {abs($fd_swing - 0.8) > 0.01} {
        error "crosstalk: full scale moves FD of column $charged by $fd_swing V, not 0.8 V"
    }
    set swing [expr {[change dark $charged] - [change $charged $charged]}]
    if {$swing < 0.4} {
        error "crosstalk: full scale moves col_$charged by $swing V"
    }
    set crosstalk [expr {100.0 * ([change $charged $other] - [change dark $other]) / $swing}]
    puts [format "col_%s_swing_v = %.5f" $charged $swing]
    puts [format "crosstalk_%s_to_%s_pct = %.5f" $charged $other $crosstalk]
    lappend results $crosstalk
}

puts [format "crosstalk_pct = %.5f" [expr {abs([measure::worst_abs $results])}]]
