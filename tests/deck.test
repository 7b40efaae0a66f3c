# =============================================================================
# deck.test  assembly and runs of the command benches' decks
# =============================================================================

package require tcltest
namespace import ::tcltest::*
set here [file dirname [file normalize [info script]]]
source [file join $here .. benches deck.tcl]

set cases [file join $here cases]
set scratch [file join [makeDirectory deck_runs] [pid]]

test assemble-1 {title first, includes next, column_amp.spice dropped, ROOT set} -body {
    set folder [file join $scratch assemble]
    deck::assemble [deck::slurp [file join $cases deck_good.sp]] $folder /project \
        {/corner/header.spice /corner/cells.spice}
    set lines [split [deck::slurp [file join $folder run.sp]] "\n"]
    list [lindex $lines 0] [lindex $lines 1] [lindex $lines 2] \
         [llength [lsearch -all $lines *column_amp*]]
} -result {{divider of known answer} {.include /corner/header.spice} {.include /corner/cells.spice} 0}

test assemble-2 {settings go after the deck's own lines, just before .end} -body {
    set folder [file join $scratch settings]
    deck::assemble [deck::slurp [file join $cases deck_good.sp]] $folder /project {} \
        {{.param hcg = 1} {.param row_load = 2p}}
    set lines [split [string trim [deck::slurp [file join $folder run.sp]]] "\n"]
    lrange $lines end-3 end
} -result {.endc {.param hcg = 1} {.param row_load = 2p} .end}

test assemble-3 {a later .param wins when the deck runs} -body {
    set folder [file join $scratch later]
    deck::assemble [deck::slurp [file join $cases deck_param.sp]] $folder /project {} {{.param top = 3}}
    deck::run $folder
    string trim [deck::slurp [file join $folder mid.txt]]
} -result {mid = 1.5}

test assemble-4 {a deck without .end fails} -body {
    deck::assemble "title\nv1 a 0 1\n" [file join $scratch no_end] /project {}
} -returnCodes error -match glob -result {deck: the deck for * has no .end line}

test run-1 {a good deck runs in its folder and gives its answer} -body {
    set folder [file join $scratch good]
    deck::assemble [deck::slurp [file join $cases deck_good.sp]] $folder /project {}
    deck::run $folder
    string trim [deck::slurp [file join $folder mid.txt]]
} -result {mid = 1}

test run-2 {a deck that ngspice refuses fails} -body {
    set folder [file join $scratch broken]
    deck::assemble [deck::slurp [file join $cases deck_broken.sp]] $folder /project {}
    deck::run $folder
} -returnCodes error -match glob -result {deck: ngspice*}

test run-3 {a missing folder fails} -body {
    deck::run [file join $scratch no_such_folder]
} -returnCodes error -match glob -result {*}

test start-1 {two decks started together both finish with their answers} -body {
    set runs {}
    foreach name {first second} {
        set folder [file join $scratch $name]
        deck::assemble [deck::slurp [file join $cases deck_good.sp]] $folder /project {}
        lappend runs $folder [deck::start $folder]
    }
    set answers {}
    foreach {folder channel} $runs {
        deck::finish $folder $channel
        lappend answers [string trim [deck::slurp [file join $folder mid.txt]]]
    }
    set answers
} -result {{mid = 1} {mid = 1}}

test start-2 {a refused deck fails when it is finished, not when it starts} -body {
    set folder [file join $scratch broken_started]
    deck::assemble [deck::slurp [file join $cases deck_broken.sp]] $folder /project {}
    set channel [deck::start $folder]
    deck::finish $folder $channel
} -returnCodes error -match glob -result {deck: ngspice*}

cleanupTests
