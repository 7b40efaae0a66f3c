#!/usr/bin/env tclsh
# =============================================================================
# all.tcl  runs every tcltest file and totals the results
# =============================================================================

set here [file dirname [file normalize [info script]]]

# listed misses
# A test named in known_misses may fail without failing the suite; it is
# still run and reported.
set known {}
set listing [file join $here known_misses]
if {[file exists $listing]} {
    set channel [open $listing r]
    foreach line [split [read $channel] "\n"] {
        set line [string trim $line]
        if {$line ne "" && ![string match #* $line]} {
            lappend known [lindex $line 0]
        }
    }
    close $channel
}

set passed 0
set failed 0
set missed {}
foreach path [lsort [glob -directory $here *.test]] {
    set status [catch {exec tclsh $path 2>@1} output]
    puts $output
    if {![regexp {Total\s+(\d+)\s+Passed\s+(\d+)\s+Skipped\s+(\d+)\s+Failed\s+(\d+)} $output -> total pass skip fail]} {
        puts "[file tail $path]: no tcltest summary, counted as one failure"
        incr failed
        continue
    }
    incr passed $pass
    foreach {-> name} [regexp -all -inline {==== (\S+) FAILED} $output] {
        if {$name in $known} {
            lappend missed $name
        } else {
            incr failed
        }
    }
    if {$skip > 0} {
        puts "[file tail $path]: $skip skipped, counted as failures"
        incr failed $skip
    }
}

if {[llength $missed] > 0} {
    puts "listed misses: [join $missed {, }]"
}
puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
