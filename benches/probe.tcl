#!/usr/bin/env tclsh
# =============================================================================
# probe.tcl  loop decks on column_amp with its OTA inputs brought out
# =============================================================================
# usage: tclsh benches/probe.tcl DECK POST
# The drawn column_amp has no break between the summing node and the OTA, so
# this copies the simulated column_amp (extracted or schematic) as
# column_amp_probe with three more ports: sum, inn (the gates that were on
# sum) and inp (the gates that were on vref). Everything else in the copy is
# as simulated, parasitics included.

if {[llength $argv] != 2} {
    puts stderr "usage: tclsh benches/probe.tcl DECK POST"
    exit 2
}
lassign $argv deck post
set root [pwd]
source [file join [file dirname [file normalize [info script]]] deck.tcl]
foreach name {SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_DIR PDK_ROOT} {
    if {![info exists env($name)]} {
        puts stderr "probe: $name is not set"
        exit 1
    }
}
set dir $env(SIGNOFF_DIR)

# column_amp as simulated, continuation lines joined
set lines {}
foreach line [split [deck::slurp $env(SIGNOFF_NETLIST)] "\n"] {
    if {[string match +* $line] && [llength $lines] > 0} {
        lset lines end "[lindex $lines end] [string range $line 1 end]"
    } else {
        lappend lines $line
    }
}
set start [lsearch -regexp $lines {^\.subckt\s+column_amp\s}]
if {$start < 0} {
    puts stderr "probe: no column_amp in $env(SIGNOFF_NETLIST)"
    exit 1
}
set stop [lsearch -regexp -start $start $lines {^\.ends}]
if {$stop < 0} {
    puts stderr "probe: column_amp has no .ends"
    exit 1
}

# gates on sum go to inn, gates on vref to inp
set body {}
set moved {inn 0 inp 0}
foreach line [lrange $lines [expr {$start + 1}] [expr {$stop - 1}]] {
    set fields [regexp -all -inline {\S+} $line]
    set model [lsearch -inline -regexp $fields {^(sg13_(hv|lv)_[np]mos|ota)$}]
    if {$model eq "ota"} {
        # schematic: xota inp inn out ...
        if {[lindex $fields 1] ne "vref" || [lindex $fields 2] ne "sum"} {
            puts stderr "probe: unexpected ota instance: $line"
            exit 1
        }
        lset fields 1 inp
        lset fields 2 inn
        dict incr moved inp
        dict incr moved inn
        set line [join $fields " "]
    } elseif {$model ne "" && [lsearch $fields $model] == 5} {
        # extracted: Xn d g s b model
        switch -- [lindex $fields 2] {
            sum  { lset fields 2 inn; dict incr moved inn; set line [join $fields " "] }
            vref { lset fields 2 inp; dict incr moved inp; set line [join $fields " "] }
        }
    }
    lappend body $line
}
dict for {port count} $moved {
    if {$count == 0} {
        puts stderr "probe: no gate found for $port"
        exit 1
    }
}
set ports [lrange [regexp -all -inline {\S+} [lindex $lines $start]] 2 end]
set channel [open [file join $dir probe.spice] w]
puts $channel ".subckt column_amp_probe $ports sum inn inp"
puts $channel [join $body "\n"]
puts $channel ".ends column_amp_probe"
close $channel

# the deck with the header, the cells and the copy in front, simulated
if {[catch {
    deck::assemble [deck::slurp $deck] $dir $root [list $env(SIGNOFF_HEADER) $env(SIGNOFF_NETLIST) \
                                              [file join $dir probe.spice]]
    deck::run $dir
} message]} {
    puts stderr "probe: $message"
    exit 1
}

# measure
if {[catch {exec tclsh $post 2>@1} output]} {
    puts stderr "probe: $post failed: $output"
    exit 1
}
puts $output
