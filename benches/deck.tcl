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
# the cells that signoff hands over.
proc deck::assemble {text folder root includes} {
    set lines [split $text "\n"]
    file mkdir $folder
    set channel [open [file join $folder run.sp] w]
    puts $channel [lindex $lines 0]
    foreach include $includes {
        puts $channel ".include $include"
    }
    foreach line [lrange $lines 1 end] {
        if {[regexp {^\.include\s+\$ROOT/spice/column_amp\.spice} $line]} {
            continue
        }
        puts $channel [string map [list {$ROOT} $root] $line]
    }
    close $channel
}

# Runs folder/run.sp with the kit's start-up file, in the folder so that
# its files land there. Fails on an exit status or an error in the log.
proc deck::run {folder} {
    global env
    if {![info exists env(PDK_ROOT)]} {
        error "deck: PDK_ROOT is not set"
    }
    file copy -force [file join $env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice .spiceinit] $folder
    set env(PDK) ihp-sg13g2
    set here [pwd]
    cd $folder
    set failed [catch {exec ngspice -b run.sp > run.log 2>@1} message]
    cd $here
    if {$failed} {
        error "deck: ngspice failed in $folder: $message"
    }
    set errors [lsearch -all -inline -regexp [split [slurp [file join $folder run.log]] "\n"] \
                    {^Error|[Ee]rror:}]
    if {[llength $errors] > 0} {
        error "deck: ngspice reported in $folder: [lindex $errors 0]"
    }
}
