#!/usr/bin/env tclsh
# =============================================================================
# supply_step.tcl  FD-referred error of a step on each rail, worse gain
# =============================================================================
# The record holds, at gains 1 and 4, a dark run, one run with a 10 mV step
# on each of vdd, vrst and vdcg, and a run with a known charge. Each step's
# error is read through its own gain's conversion: positive where the step
# reads as signal. error_e is vdd's, the worse of the two gains;
# vrst_error_e and vdcg_error_e the same for the other two rails.

source [file join [file dirname [file normalize [info script]]] measure.tcl]

set rails {vdd vrst vdcg}
set gains {1 4}
set step 0.01

set path [file join $env(SIGNOFF_DIR) supply_step.txt]
set values [measure::read_values $path "supply step record"]

# one record per run
set names {gain step_vdd step_vrst step_vdcg charge_e out_shs fd_shs}
foreach name $names {
    if {![dict exists $values $name]} {
        error "supply_step: $path holds no $name"
    }
    foreach value [dict get $values $name] {
        if {$value == $measure::failed} {
            error "supply_step: a $name measurement failed"
        }
    }
}
set count [llength [dict get $values gain]]
foreach name $names {
    if {[llength [dict get $values $name]] != $count} {
        error "supply_step: $path holds [llength [dict get $values $name]] of $name, $count of gain"
    }
}

# dark, stepped and known-charge runs of each gain
set runs [dict create]
for {set index 0} {$index < $count} {incr index} {
    foreach name $names {
        set $name [lindex [dict get $values $name] $index]
    }
    set key [format %g $gain]
    if {$key ni $gains} {
        error "supply_step: a run at gain $key, which the bench does not take"
    }
    set stepped {}
    foreach rail $rails {
        set size [set step_$rail]
        if {abs($size - $step) < 1e-9} {
            lappend stepped $rail
        } elseif {$size != 0} {
            error "supply_step: a run steps $rail by [format %g $size] V, not by $step V"
        }
    }
    if {[llength $stepped] > 1 || ([llength $stepped] == 1 && $charge_e != 0) || $charge_e < 0} {
        error "supply_step: a run stepping {$stepped} with $charge_e electrons is none of dark, stepped and charge"
    }
    if {[llength $stepped] == 1} {
        set kind [lindex $stepped 0]
    } elseif {$charge_e > 0} {
        set kind charge
    } else {
        set kind dark
    }
    if {[dict exists $runs $key $kind]} {
        error "supply_step: two $kind runs at gain $key"
    }
    dict set runs $key $kind [list $out_shs $fd_shs $charge_e]
}

# errors in electrons through each gain's own conversion
foreach rail $rails {
    set errors($rail) {}
}
foreach gain $gains {
    foreach kind [concat dark $rails charge] {
        if {![dict exists $runs $gain $kind]} {
            error "supply_step: no $kind run at gain $gain"
        }
    }
    lassign [dict get $runs $gain dark] out_dark fd_dark
    lassign [dict get $runs $gain charge] out_charge fd_charge electrons

    set out_per_e [expr {($out_charge - $out_dark) / $electrons}]
    set fd_per_e [expr {($fd_dark - $fd_charge) / $electrons}]
    if {$out_per_e <= 0} {
        error "supply_step: the output does not rise with charge at gain $gain"
    }
    if {$fd_per_e <= 0} {
        error "supply_step: FD does not fall with charge at gain $gain"
    }
    puts [format "out_uv_per_e_gain%d = %.4f" $gain [expr {1e6 * $out_per_e}]]

    foreach rail $rails {
        lassign [dict get $runs $gain $rail] out_step fd_step
        set error_e [expr {($out_step - $out_dark) / $out_per_e}]
        set fd_error_e [expr {($fd_dark - $fd_step) / $fd_per_e}]
        lappend errors($rail) $error_e

        # vdd's figures keep their names from before vrst and vdcg were stepped
        set prefix [expr {$rail eq "vdd" ? "" : "${rail}_"}]
        puts [format "%serror_gain%d_e = %.4f" $prefix $gain $error_e]
        puts [format "%sfd_error_gain%d_e = %.4f" $prefix $gain $fd_error_e]
    }
}

puts [format "error_e = %.4f" [expr {abs([measure::worst_abs $errors(vdd)])}]]
puts [format "vrst_error_e = %.4f" [expr {abs([measure::worst_abs $errors(vrst)])}]]
puts [format "vdcg_error_e = %.4f" [expr {abs([measure::worst_abs $errors(vdcg)])}]]
