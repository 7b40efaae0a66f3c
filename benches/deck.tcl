# =============================================================================
# deck.tcl  ngspice decks run by the command benches
# =============================================================================

package provide saslin::deck 1.0

namespace eval deck {
    namespace export *
}

proc deck::slurp {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

# Writes the deck text to folder/run.sp with its title first, then the
# corner's header and each file of includes, then the rest with $ROOT set.
# column_amp.spice is left out because the simulated column_amp is among
# the cells that signoff hands over. Each line of settings goes in just
# before the deck's .end, after its own lines, so that a .param there wins
# over the deck's own.
proc deck::assemble {text folder root includes {settings {}}} {
    set lines [split $text "\n"]
    set end [lsearch -regexp $lines {^\.end\s*$}]
    if {$end < 0} {
        error "deck: the deck for $folder has no .end line"
    }
    file mkdir $folder
    set channel [open [file join $folder run.sp] w]
    puts $channel [lindex $lines 0]
    foreach include $includes {
        puts $channel ".include $include"
    }
    foreach line [lrange $lines 1 [expr {$end - 1}]] {
        if {[regexp {^\.include\s+\$ROOT/spice/column_amp\.spice} $line]} {
            continue
        }
        puts $channel [string map [list {$ROOT} $root] $line]
    }
    foreach line $settings {
        puts $channel $line
    }
    foreach line [lrange $lines $end end] {
        puts $channel $line
    }
    close $channel
}

# Starts folder/run.sp in ngspice with the kit's start-up file, in the
# folder so that its files land there. Returns the run's channel for
# deck::finish; several runs may go at once, one thread each.
proc deck::start {folder} {
    global env
    if {![info exists env(PDK_ROOT)]} {
        error "deck: PDK_ROOT is not set"
    }
    if {![file isdirectory $folder]} {
        error "deck: no folder $folder"
    }
    file copy -force [file join $env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice .spiceinit] $folder
    set env(PDK) ihp-sg13g2
    set here [pwd]
    cd $folder
    set failed [catch {open [list | sh -c {exec ngspice -b run.sp > run.log 2>&1}] r} channel]
    cd $here
    if {$failed} {
        error "deck: ngspice did not start in $folder: $channel"
    }
    return $channel
}

# Waits for a run that deck::start began. Fails on an exit status or an
# error in the log.
proc deck::finish {folder channel} {
    if {[catch {close $channel} message]} {
        error "deck: ngspice failed in $folder: $message"
    }
    set errors [lsearch -all -inline -regexp [split [slurp [file join $folder run.log]] "\n"] \
                    {^Error|[Ee]rror:}]
    if {[llength $errors] > 0} {
        error "deck: ngspice reported in $folder: [lindex $errors 0]"
    }
}

proc deck::run {folder} {
    finish $folder [start $folder]
}
