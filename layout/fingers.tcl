#!/usr/bin/env tclsh
# =============================================================================
# fingers.tcl  extracted MOS fingers merged into one device each
# =============================================================================
# usage: tclsh layout/fingers.tcl IN.spice OUT.spice
# Fingers on the same gate, bulk and pair of diffusion nets, with the same
# model, w and l, become one device with m. The drain and source junctions
# of every finger are summed on the net they sit on and shared out over the
# m copies, so each net keeps exactly the junction area and perimeter that
# Magic extracted. The devices are marked pre_layout=0, as drawn devices.

package provide saslin::fingers 1.0

namespace eval fingers {
    namespace export *
    variable models {^sg13_(hv|lv)_(nmos|pmos)$}
    variable joints {ad pd as ps}
}

proc fingers::value {text} {
    if {![regexp {^([-+]?[0-9]*\.?[0-9]+(?:[eE][-+]?[0-9]+)?)([a-zA-Z]*)$} $text -> number unit]} {
        error "fingers: '$text' is not a number"
    }
    set scales {{} 1 f 1e-15 p 1e-12 n 1e-9 u 1e-6 m 1e-3}
    set unit [string tolower $unit]
    if {![dict exists $scales $unit]} {
        error "fingers: '$text' has an unknown unit"
    }
    return [expr {$number * [dict get $scales $unit]}]
}

# Netlist lines with their '+' continuations joined
proc fingers::cards {text} {
    set cards {}
    foreach line [split $text "\n"] {
        if {[string match "+*" $line]} {
            if {[llength $cards] == 0} {
                error "fingers: the netlist starts with a continuation"
            }
            lset cards end "[lindex $cards end] [string range $line 1 end]"
        } else {
            lappend cards $line
        }
    }
    return $cards
}

# Returns the netlist text with the fingers merged.
proc fingers::merge {text} {
    variable models
    variable joints
    set out {}
    set groups [dict create]
    set order {}
    foreach card [cards $text] {
        set fields [regexp -all -inline {\S+} $card]
        if {![string match -nocase "x*" [lindex $fields 0]] || ![regexp $models [lindex $fields 5]]} {
            lappend out $card
            continue
        }
        lassign $fields name drain gate source bulk model
        set parameters [dict create]
        foreach pair [lrange $fields 6 end] {
            if {![regexp {^(\w+)=(\S+)$} $pair -> key number]} {
                error "fingers: $name has '$pair' where a parameter belongs"
            }
            dict set parameters [string tolower $key] $number
        }
        foreach key {w l ad pd as ps} {
            if {![dict exists $parameters $key]} {
                error "fingers: $name has no $key"
            }
        }
        if {[dict exists $parameters m] && [value [dict get $parameters m]] != 1} {
            error "fingers: $name is already a multiple device"
        }
        set rest [dict remove $parameters ad pd as ps m pre_layout]
        set nets [lsort [list $drain $source]]
        set key [list $model $gate $bulk $nets [lsort -stride 2 $rest]]
        if {![dict exists $groups $key]} {
            lappend order $key
            dict set groups $key [dict create name $name count 0 \
                junction [dict create] rest $rest]
        }
        dict with groups $key {
            incr count
            foreach {net area perimeter} [list $drain ad pd $source as ps] {
                foreach {sum parameter} [list area $area perimeter $perimeter] {
                    dict set junction $net $sum [expr {
                        ([dict exists $junction $net $sum] ? [dict get $junction $net $sum] : 0.0)
                        + [value [dict get $parameters $parameter]]}]
                }
            }
        }
        lappend out [list merged $key]
    }

    # one device for each group, where its first finger stood
    set written {}
    set lines {}
    foreach card $out {
        if {[lindex $card 0] ne "merged"} {
            lappend lines $card
            continue
        }
        set key [lindex $card 1]
        if {$key in $written} continue
        lappend written $key
        lassign $key model gate bulk nets
        dict with groups $key {}
        lassign $nets drain source
        set share [expr {$drain eq $source ? 2.0 * $count : double($count)}]
        set line [list $name $drain $gate $source $bulk $model]
        dict for {parameter number} $rest {
            lappend line $parameter=$number
        }
        foreach {net area perimeter} [list $drain ad pd $source as ps] {
            lappend line [format "%s=%.9g" $area [expr {[dict get $junction $net area] / $share}]] \
                         [format "%s=%.9g" $perimeter [expr {[dict get $junction $net perimeter] / $share}]]
        }
        lappend line m=$count pre_layout=0
        lappend lines [join $line " "]
    }
    return [join $lines "\n"]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] != 2} {
        puts stderr "usage: tclsh layout/fingers.tcl IN.spice OUT.spice"
        exit 2
    }
    lassign $argv source target
    if {[catch {
        set channel [open $source r]
        set text [fingers::merge [read $channel]]
        close $channel
        set channel [open $target w]
        puts $channel $text
        close $channel
    } message]} {
        puts stderr $message
        file delete $target
        exit 1
    }
}
