#!/usr/bin/env tclsh
# =============================================================================
# pixel_wiring.tcl  FD and fdx wiring of the simulated pixel
# =============================================================================
# Run by signoff as a command bench; reads the pixel's capacitors from
# $SIGNOFF_NETLIST and prints each figure in fF.

source [file join [file dirname [file normalize [info script]]] measure.tcl]

if {![info exists env(SIGNOFF_NETLIST)]} {
    puts stderr "pixel_wiring: SIGNOFF_NETLIST is not set"
    exit 1
}

# Capacitors of the pixel subcircuit, continuation lines joined. Returns a
# list of {net net farads}.
proc pixel_capacitors {path} {
    set lines {}
    foreach line [measure::read_lines $path netlist] {
        if {[string match +* $line] && [llength $lines] > 0} {
            lset lines end "[lindex $lines end] [string range $line 1 end]"
        } else {
            lappend lines $line
        }
    }
    set start [lsearch -regexp $lines {^\.subckt\s+pixel\s}]
    if {$start < 0} {
        error "pixel_wiring: no pixel subcircuit in $path"
    }
    set stop [lsearch -regexp -start $start $lines {^\.ends}]
    if {$stop < 0} {
        error "pixel_wiring: the pixel subcircuit has no .ends"
    }
    set capacitors {}
    foreach line [lrange $lines [expr {$start + 1}] [expr {$stop - 1}]] {
        if {![regexp -nocase {^c} $line]} {
            continue
        }
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] < 4
            || ![regexp "^${measure::number}\$" [lindex $fields 3]]} {
            error "pixel_wiring: capacitor line is not 'name net net farads': $line"
        }
        lappend capacitors [lrange $fields 1 3]
    }
    return $capacitors
}

# Sum of the capacitance between net and any of others ("*" for any net).
proc coupling {capacitors net others} {
    set sum 0.0
    foreach capacitor $capacitors {
        lassign $capacitor a b farads
        if {$a eq $net && ($others eq "*" || $b in $others)} {
            set sum [expr {$sum + $farads}]
        } elseif {$b eq $net && ($others eq "*" || $a in $others)} {
            set sum [expr {$sum + $farads}]
        }
    }
    return $sum
}

if {[catch {pixel_capacitors $env(SIGNOFF_NETLIST)} capacitors]} {
    puts stderr $capacitors
    exit 1
}
set nets {}
foreach capacitor $capacitors {
    lappend nets {*}[lrange $capacitor 0 1]
}
foreach net {fd fdx} {
    if {$net ni $nets} {
        puts stderr "pixel_wiring: the pixel has no wiring on $net"
        exit 1
    }
}

foreach {name net others} {
    fd_rst_ff     fd  rst
    fd_dcg_ff     fd  dcg
    fd_sel_ff     fd  sel
    fd_tx_ff      fd  tx
    fd_col_ff     fd  col
    fd_wiring_ff  fd  *
    fdx_sel_ff    fdx sel
    fdx_wiring_ff fdx *
} {
    puts [format "%s = %.4f" $name [expr {1e15 * [coupling $capacitors $net $others]}]]
}

# In LCG FD and fdx are one node through DG
puts [format "lcg_sel_ff = %.4f" [expr {1e15 * ([coupling $capacitors fd sel]
    + [coupling $capacitors fdx sel])}]]
