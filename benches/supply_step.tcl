#!/usr/bin/env tclsh
# =============================================================================
# supply_step.tcl  FD-referred error of a rail step, worse gain
# =============================================================================

source [file join [file dirname [file normalize [info script]]] measure.tcl]

set path [file join $env(SIGNOFF_DIR) supply_step.txt]
set values [measure::read_values $path "supply step record"]
set rail [dict get [measure::read_figures $path stepped_rail] stepped_rail]
if {$rail != 0 && $rail != 1 && $rail != 2} {
    error "supply_step: rail $rail is none of vdd (0), vrst (1) and vdcg (2)"
}
set rail [expr {int($rail)}]

# one record per run
set names {gain step_v charge_e out_shs fd_shs}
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

# dark, stepped and known-charge run of each gain
set runs [dict create]
for {set index 0} {$index < $count} {incr index} {
    foreach name $names {
        set $name [lindex [dict get $values $name] $index]
    }
    if {$step_v == 0 && $charge_e == 0} {
        set kind dark
    } elseif {$charge_e == 0 && abs($step_v - 0.01) < 1e-9} {
        set kind step
    } elseif {$step_v == 0 && $charge_e > 0} {
        set kind charge
    } else {
        error "supply_step: a run with a $step_v V step and $charge_e electrons is none of dark, step and charge"
    }
    set key [format %g $gain]
    if {[dict exists $runs $key $kind]} {
        error "supply_step: two $kind runs at gain $key"
    }
    dict set runs $key $kind [list $out_shs $fd_shs $charge_e]
}

# errors in electrons through each gain's own conversion
set errors {}
foreach gain {1 4} {
    foreach kind {dark step charge} {
        if {![dict exists $runs $gain $kind]} {
            error "supply_step: no $kind run at gain $gain"
        }
    }
    lassign [dict get $runs $gain dark] out_dark fd_dark
    lassign [dict get $runs $gain step] out_step fd_step
    lassign [dict get $runs $gain charge] out_charge fd_charge electrons

    set out_per_e [expr {($out_charge - $out_dark) / $electrons}]
    set fd_per_e [expr {($fd_dark - $fd_charge) / $electrons}]
    if {$out_per_e <= 0} {
        error "supply_step: the output does not rise with charge at gain $gain"
    }
    if {$fd_per_e <= 0} {
        error "supply_step: FD does not fall with charge at gain $gain"
    }

    # positive where the step reads as signal
    set error_e [expr {($out_step - $out_dark) / $out_per_e}]
    set fd_error_e [expr {($fd_dark - $fd_step) / $fd_per_e}]
    lappend errors $error_e

    puts [format "out_uv_per_e_gain%d = %.4f" $gain [expr {1e6 * $out_per_e}]]
    puts [format "error_gain%d_e = %.4f" $gain $error_e]
    puts [format "fd_error_gain%d_e = %.4f" $gain $fd_error_e]
}

puts "stepped_rail = $rail"
puts [format "error_e = %.4f" [expr {abs([measure::worst_abs $errors])}]]
