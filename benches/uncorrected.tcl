#!/usr/bin/env tclsh
# =============================================================================
# uncorrected.tcl  a deck run with or without the correction junction
# =============================================================================
# usage: tclsh benches/uncorrected.tcl DECK POST
# With correction = 0 the pixel as simulated (schematic or extracted) loses
# its dpantenna from fd to vdcg and nothing else. Parameters that the row
# sets reach the deck's own .param lines, which would otherwise override the
# header's.

if {[llength $argv] != 2} {
    puts stderr "usage: tclsh benches/uncorrected.tcl DECK POST"
    exit 2
}
lassign $argv deck post
set root [pwd]
source [file join [file dirname [file normalize [info script]]] deck.tcl]
foreach name {SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_DIR PDK_ROOT} {
    if {![info exists env($name)]} {
        puts stderr "uncorrected: $name is not set"
        exit 1
    }
}
set dir $env(SIGNOFF_DIR)
set correction 1
if {[info exists env(SIGNOFF_CORRECTION)]} {
    set correction $env(SIGNOFF_CORRECTION)
}
if {![string is double -strict $correction] || ($correction != 0 && $correction != 1)} {
    puts stderr "uncorrected: correction must be 0 or 1, not '$correction'"
    exit 1
}

# cells as simulated, continuation lines joined
set lines {}
foreach line [split [deck::slurp $env(SIGNOFF_NETLIST)] "\n"] {
    if {[string match +* $line] && [llength $lines] > 0} {
        lset lines end "[lindex $lines end] [string range $line 1 end]"
    } else {
        lappend lines $line
    }
}
set cells {}
foreach line $lines {
    if {[regexp -nocase {^\.subckt\s+(\S+)} $line -> cell]} {
        lappend cells [string tolower $cell]
    }
}

# the junction from fd to vdcg, inside the pixel only
set netlist $env(SIGNOFF_NETLIST)
if {$correction == 0} {
    set start [lsearch -regexp $lines {^\.subckt\s+pixel\s}]
    if {$start < 0} {
        puts stderr "uncorrected: no pixel in $env(SIGNOFF_NETLIST)"
        exit 1
    }
    set stop [lsearch -regexp -start $start $lines {^\.ends}]
    if {$stop < 0} {
        puts stderr "uncorrected: the pixel has no .ends"
        exit 1
    }
    set dropped {}
    for {set index $start} {$index < $stop} {incr index} {
        set fields [regexp -all -inline {\S+} [lindex $lines $index]]
        if {[lsearch -exact -nocase $fields dpantenna] > 0
            && [string tolower [lrange $fields 1 2]] eq "fd vdcg"} {
            lappend dropped $index
        }
    }
    if {[llength $dropped] != 1} {
        puts stderr "uncorrected: [llength $dropped] dpantenna from fd to vdcg in the pixel, expected 1"
        exit 1
    }
    set netlist [file join $dir cells_uncorrected.spice]
    set channel [open $netlist w]
    puts $channel [join [lreplace $lines [lindex $dropped 0] [lindex $dropped 0]] "\n"]
    close $channel
}

# the deck without its own copies of the cells, with the row's parameters
set text {}
foreach line [split [deck::slurp $deck] "\n"] {
    if {[regexp {^\.include\s+\$ROOT/build/xschem/sim/(\S+)\.spice} $line -> cell]
        && [string tolower $cell] in $cells} {
        continue
    }
    if {[regexp {^\.param\s+(\w+)\s*=} $line -> name]
        && [info exists env(SIGNOFF_[string toupper $name])]} {
        set line ".param $name = $env(SIGNOFF_[string toupper $name])"
    }
    lappend text $line
}

if {[catch {
    deck::assemble [join $text "\n"] $dir $root [list $env(SIGNOFF_HEADER) $netlist]
    deck::run $dir
} message]} {
    puts stderr "uncorrected: $message"
    exit 1
}

# measure
if {[catch {exec tclsh $post 2>@1} output]} {
    puts stderr "uncorrected: $post failed: $output"
    exit 1
}
puts $output
