# =============================================================================
# benches.test  post scripts on known and failed records
# =============================================================================

package require tcltest
namespace import ::tcltest::*

set root [file normalize [file join [file dirname [info script]] ..]]
set cases [file join $root tests cases]

# Runs a bench's post script on case files copied into a fresh run folder
# under the names the deck writes. Returns the exit status and the output.
proc post {script files} {
    global root cases env
    set folder [makeDirectory run_[clock clicks]]
    foreach {case name} $files {
        file copy [file join $cases $case] [file join $folder $name]
    }
    set env(SIGNOFF_DIR) $folder
    set status [catch {exec tclsh [file join $root benches $script] 2>@1} output]
    removeDirectory [file tail $folder]
    return [list $status $output]
}

namespace eval chain {}

# Value of one figure in a script's output, or an error if it is absent.
proc figure {output name} {
    if {![regexp -line "^$name = (\\S+)\$" $output -> value]} {
        error "no $name in: $output"
    }
    return $value
}

# -----------------------------------------------------------------------------
# supply
# -----------------------------------------------------------------------------

test supply-1 {a current of -71.144 uA reads 71.144 uA} -body {
    lassign [post supply.tcl {supply_good.txt supply.txt}] status output
    list $status [figure $output column_ua]
} -result {0 71.144}

test supply-2 {a failed meas prints no figure} -body {
    lassign [post supply.tcl {supply_failed.txt supply.txt}] status output
    list $status [regexp {column_ua =} $output]
} -result {1 0}

test supply-3 {a current into vdd fails} -body {
    lindex [post supply.tcl {supply_sign.txt supply.txt}] 0
} -result 1

test supply-4 {no record fails} -body {
    lindex [post supply.tcl {}] 0
} -result 1

# -----------------------------------------------------------------------------
# level_cross
# -----------------------------------------------------------------------------

test level-1 {the slowest edge is taken when it comes last} -body {
    figure [lindex [post level_cross.tcl {level_cross_last.txt level_cross.txt}] 1] delay_ns
} -result 2.5126

test level-2 {the slowest edge is taken when it comes first} -body {
    figure [lindex [post level_cross.tcl {level_cross_first.txt level_cross.txt}] 1] delay_ns
} -result 2.5126

test level-3 {a failed meas prints no delay} -body {
    lassign [post level_cross.tcl {level_cross_failed.txt level_cross.txt}] status output
    list $status [regexp {delay_ns =} $output]
} -result {1 0}

test level-4 {a missing edge fails} -body {
    lindex [post level_cross.tcl {level_cross_missing.txt level_cross.txt}] 0
} -result 1

# -----------------------------------------------------------------------------
# row_driver
# -----------------------------------------------------------------------------

test row-driver-1 {peak, rise, slope and turn-off of a known record} -body {
    set output [lindex [post row_driver.tcl {row_driver_good.txt row_driver.txt}] 1]
    lmap name {overshoot_v rise_ns fall_slope_v_per_us off_us} {figure $output $name}
} -result {0.0033 4.200 10.008 0.3271}

test row-driver-2 {a failed peak prints no figure} -body {
    lassign [post row_driver.tcl {row_driver_failed.txt row_driver.txt}] status output
    list $status [regexp {overshoot_v =} $output]
} -result {1 0}

test row-driver-3 {swapped fall crossings fail} -body {
    lindex [post row_driver.tcl {row_driver_swapped.txt row_driver.txt}] 0
} -result 1

# -----------------------------------------------------------------------------
# noise
# -----------------------------------------------------------------------------

test noise-post-1 {totals referred to FD add in quadrature, in uV and electrons} -body {
    set output [lindex [post noise.tcl {noise_values_good.txt noise_values.txt
        noise_parts_good.txt noise_reset_parts.txt noise_parts_good.txt noise_amplify_parts.txt}] 1]
    lmap name {reset_uv amplify_uv fd_noise_uv cfd_ff fd_noise_e dynamic_range_db} {figure $output $name}
} -result {153.34 117.45 193.15 5.5000 6.631 72.344}

test noise-post-2 {a total that was never set prints no figure} -body {
    lassign [post noise.tcl {noise_values_garbled.txt noise_values.txt
        noise_parts_good.txt noise_reset_parts.txt noise_parts_good.txt noise_amplify_parts.txt}] status output
    list $status [regexp {fd_noise_uv =} $output]
} -result {1 0}

test noise-post-3 {a gain of zero fails} -body {
    lindex [post noise.tcl {noise_values_no_gain.txt noise_values.txt
        noise_parts_good.txt noise_reset_parts.txt noise_parts_good.txt noise_amplify_parts.txt}] 0
} -result 1

test noise-post-4 {HCG's smaller C_FD gives fewer electrons for the same uV, and no LCG dynamic range} -body {
    set output [lindex [post noise.tcl {noise_values_hcg.txt noise_values.txt
        noise_parts_good.txt noise_reset_parts.txt noise_parts_good.txt noise_amplify_parts.txt}] 1]
    list [figure $output fd_noise_uv] [figure $output fd_noise_e] [regexp {dynamic_range_db =} $output]
} -result {193.15 1.447 0}

test noise-post-5 {a record without C_FD prints no electrons} -body {
    lassign [post noise.tcl {noise_values_no_cfd.txt noise_values.txt
        noise_parts_good.txt noise_reset_parts.txt noise_parts_good.txt noise_amplify_parts.txt}] status output
    list $status [regexp {fd_noise_e =} $output]
} -result {1 0}

test noise-post-6 {a mode of neither gain fails} -body {
    lindex [post noise.tcl {noise_values_odd_mode.txt noise_values.txt
        noise_parts_good.txt noise_reset_parts.txt noise_parts_good.txt noise_amplify_parts.txt}] 0
} -result 1

# -----------------------------------------------------------------------------
# charge_nl
# -----------------------------------------------------------------------------

test charge-1 {a bow of 0.2 % of full scale reads 0.12 %, with C_FD and tx edges} -body {
    set output [lindex [post charge_nl.tcl {charge_nl_bowed.txt charge_nl.txt
        charge_nl_tx_good.txt charge_nl_tx.txt charge_nl_mode_lcg.txt charge_nl_mode.txt}] 1]
    lmap name {nonlinearity_pct cfd_ff fd_reset_v tx_rise_ns tx_fall_slope_v_per_us tx_off_us} {
        figure $output $name
    }
} -result {0.1200 5.500 1.4500 3.200 10.023 0.3271}

test charge-2 {a failed FD meas prints no nonlinearity} -body {
    lassign [post charge_nl.tcl {charge_nl_failed.txt charge_nl.txt
        charge_nl_tx_good.txt charge_nl_tx.txt charge_nl_mode_lcg.txt charge_nl_mode.txt}] status output
    list $status [regexp {nonlinearity_pct =} $output]
} -result {1 0}

test charge-3 {a failed tx meas fails the bench} -body {
    lindex [post charge_nl.tcl {charge_nl_bowed.txt charge_nl.txt
        charge_nl_tx_failed.txt charge_nl_tx.txt charge_nl_mode_lcg.txt charge_nl_mode.txt}] 0
} -result 1

test charge-4 {an LCG record read as HCG fails its 0.6 V swing} -body {
    lassign [post charge_nl.tcl {charge_nl_bowed.txt charge_nl.txt
        charge_nl_tx_good.txt charge_nl_tx.txt charge_nl_mode_hcg.txt charge_nl_mode.txt}] status output
    list $status [string match "*not 0.6 V*" $output]
} -result {1 1}

test charge-5 {a record without its mode fails} -body {
    lindex [post charge_nl.tcl {charge_nl_bowed.txt charge_nl.txt
        charge_nl_tx_good.txt charge_nl_tx.txt}] 0
} -result 1

test charge-6 {a swing of neither mode fails} -body {
    lassign [post charge_nl.tcl {charge_nl_bowed.txt charge_nl.txt
        charge_nl_tx_good.txt charge_nl_tx.txt charge_nl_mode_odd.txt charge_nl_mode.txt}] status output
    list $status [string match "*neither*" $output]
} -result {1 1}

test charge-7 {C_FD is the first step of FD's signal level, with TX's 25 mV feedthrough left out} -body {
    set output [lindex [post charge_nl.tcl {charge_nl_feedthrough.txt charge_nl.txt
        charge_nl_tx_good.txt charge_nl_tx.txt charge_nl_mode_hcg.txt charge_nl_mode.txt}] 1]
    lmap name {cfd_ff fd_swing_v nonlinearity_pct} {figure $output $name}
} -result {1.200 0.6000 0.0000}

# -----------------------------------------------------------------------------
# chain
# -----------------------------------------------------------------------------

# A chain record of rows back to back from 4.25 us on a 10 ns grid, each
# as long as its mode's row in the sequencer's row timing (8 us in LCG and
# 8.8 us in HCG when this was written), so the row after the HCG row starts
# at 45.05 us. sel is high from row start to Release. tx is high in the
# transfer step and from Release on, and falls over 330 ns when Amplify
# starts; shs is high in the last clock of Amplify. In each row FD falls by
# step from 1.45 V when Amplify starts and out rises by gain times that,
# times 1 + error / 100; rst falls from 3.3 V over 330 ns at 2 us into the
# row. An HCG row has dcg falling from 3.0 V over 300 ns at dcg_fall into
# the row, so half its swing comes 115 ns before rst's at 1.9 us; in an LCG
# row dcg stays at 3.0 V unless dip sets the depth of a 100 ns dip at 3 us.
# The photodiode current flows from 0.1 us into the transfer step to 0.1 us
# before its end, unless window gives its start and end into the row.
# rows holds {gain hcg step error dcg_fall dip ?window? ?amplify?} for each
# row, where amplify overrides the mode's Amplify length in seconds.
source [file join $root benches row_timing.tcl]
set chain::timing [row_timing::read [file join $root rtl row_timing.svh]]

proc chain::ramp {t start length from to} {
    if {$t <= $start} {
        return $from
    }
    if {$t >= $start + $length} {
        return $to
    }
    expr {$from + ($to - $from) * ($t - $start) / $length}
}

proc chain::record {path rows} {
    variable timing

    # in whole nanoseconds, so that edges fall on the grid exactly
    set clock [row_timing::get $timing CLOCK_NS]
    set transfer [expr {$clock * ([row_timing::get $timing FD_RESET_CLOCKS]
        + [row_timing::get $timing SETTLE_CLOCKS] + [row_timing::get $timing SAMPLE_CLOCKS])}]
    set amplify_start [expr {$transfer + $clock * [row_timing::get $timing TRANSFER_CLOCKS]}]
    set release_length [expr {$clock * [row_timing::get $timing RELEASE_CLOCKS]}]

    # start, Release and end of each row
    set spans {}
    set start 4250
    foreach row $rows {
        lassign $row gain hcg step error dcg_fall dip window amplify
        if {$amplify eq {}} {
            set amplify [expr {$clock * [row_timing::amplify_clocks $timing $hcg]}]
        } else {
            set amplify [expr {round($amplify * 1e9)}]
        }
        set release [expr {$amplify_start + $amplify}]
        set end [expr {$start + $release + $release_length}]
        lappend spans [list $start $release $end]
        set start $end
    }

    set columns {time v(out) v(xdut.xpix.fd) v(xdut.tx) v(shs_l) v(xdut.rst) v(xdut.dcg) v(sel_l) @isig[current]}
    set channel [open $path w]
    puts $channel [join $columns " "]
    set stop [expr {[lindex $spans end 2] + 50}]
    for {set t 0} {$t <= $stop} {incr t 10} {
        set index 0
        while {$index < [llength $spans] - 1 && $t >= [lindex $spans $index 2]} {
            incr index
        }
        lassign [lindex $rows $index] gain hcg step error dcg_fall dip window
        lassign [lindex $spans $index] start release
        set s [expr {$t - $start}]
        if {$window eq {}} {
            set window [list [expr {$transfer + 100}] [expr {$amplify_start - 100}]]
        } else {
            set window [lmap edge $window {expr {round($edge * 1e9)}}]
        }
        set fd 1.45
        set out 1.0
        if {$s >= $amplify_start && $s < $release} {
            set fd [expr {1.45 - $step}]
            set out [expr {1.0 + $gain * $step * (1.0 + $error / 100.0)}]
        }
        set tx [expr {($s >= $transfer && $s < $amplify_start) || $s >= $release || $s < 0 ? 3.3
                      : $s >= $amplify_start && $s < $amplify_start + 330
                      ? 3.3 * ($amplify_start + 330 - $s) / 330.0 : 0.0}]
        set shs [expr {$s >= $release - $clock && $s < $release ? 1.2 : 0.0}]
        set sel [expr {$s >= 0 && $s < $release ? 1.2 : 0.0}]
        set rst [expr {$s < 2000 || $s >= $release ? 3.3 : [ramp $s 2000 330 3.3 0.0]}]
        set dcg 3.0
        if {$hcg && $s >= 0 && $s < $release} {
            set dcg [ramp $s [expr {round($dcg_fall * 1e9)}] 300 3.0 0.0]
        } elseif {$dip ne {} && $s >= 3000 && $s < 3100} {
            set dcg [expr {3.0 - $dip}]
        }
        set charge [expr {$s >= [lindex $window 0] && $s < [lindex $window 1] ? 1e-6 : 0.0}]
        puts $channel [join [list [expr {$t * 1e-9}] $out $fd $tx $shs $rst $dcg $sel $charge] " "]
    }
    close $channel
}

# Runs chain.tcl on a written record; rows as for chain::record.
proc chain::post {rows} {
    global root env
    set folder [makeDirectory chain_[clock clicks]]
    record [file join $folder chain.txt] $rows
    set env(SIGNOFF_DIR) $folder
    set status [catch {exec tclsh [file join $root benches chain.tcl] 2>@1} output]
    removeDirectory [file tail $folder]
    return [list $status $output]
}

namespace eval chain {
    variable known {
        {1 0 0.76 0.5  {} {}}
        {2 0 0.38 -1.0 {} {}}
        {4 0 0.19 0.75 {} {}}
        {1 0 0.76 0.25 {} {}}
        {4 1 0.15 -2.5 1.9e-6 {}}
        {4 0 0.19 1.5  {} {}}
    }
}

test chain-1 {errors, dcg lead, row starts and the worst row of a known record} -body {
    set output [lindex [chain::post $chain::known] 1]
    lmap name {row1_error_pct row2_error_pct row5_hcg row5_dcg_lead_ns row5_fd_step_v
               row6_error_pct row5_start_us row6_start_us row5_sample_us row6_sample_us
               hcg_gain_error_pct gain_error_pct} {figure $output $name}
} -result {0.500 1.000 1 115.0 0.1500 1.500 36.245 45.045 7.275 6.475 2.500 2.500}

test chain-2 {the worst row is found in the first row as in the last} -body {
    set first [lreplace $chain::known 0 0 {1 0 0.76 -3.25 {} {}}]
    set last [lreplace $chain::known 5 5 {4 0 0.19 3.75 {} {}}]
    list [figure [lindex [chain::post $first] 1] gain_error_pct] \
         [figure [lindex [chain::post $last] 1] gain_error_pct]
} -result {3.250 3.750}

test chain-3 {dcg falling after rst in the HCG row prints no figure} -body {
    lassign [chain::post [lreplace $chain::known 4 4 {4 1 0.15 -2.5 2.1e-6 {}}]] status output
    list $status [regexp {gain_error_pct =} $output] [string match "*dcg falling*after rst*" $output]
} -result {1 0 1}

test chain-4 {dcg dipping through half its swing in an LCG row prints no figure} -body {
    lassign [chain::post [lreplace $chain::known 5 5 {4 0 0.19 1.5 {} 2.0}]] status output
    list $status [regexp {gain_error_pct =} $output] [string match "*row 6 (LCG) has dcg low*" $output]
} -result {1 0 1}

test chain-5 {a dip that stays above half the swing is not an edge} -body {
    figure [lindex [chain::post [lreplace $chain::known 5 5 {4 0 0.19 1.5 {} 1.0}]] 1] gain_error_pct
} -result 2.500

test chain-6 {a dcg that never falls prints no figure} -body {
    lassign [chain::post [lreplace $chain::known 4 4 {4 0 0.15 -2.5 {} {} {} 2.3e-6}]] status output
    lassign [chain::post [lreplace $chain::known 4 4 {4 1 0.15 -2.5 1.9e-6 {}}]] good
    list $status [regexp {gain_error_pct =} $output] $good
} -result {1 0 0}

test chain-7 {a record without the dcg line fails} -body {
    set folder [makeDirectory chain_short]
    chain::record [file join $folder full.txt] $chain::known
    set lines [split [string trim [tcltest::viewFile full.txt $folder]] "\n"]
    set channel [open [file join $folder chain.txt] w]
    foreach line $lines {
        puts $channel [join [lreplace [regexp -all -inline {\S+} $line] 6 6] " "]
    }
    close $channel
    set env(SIGNOFF_DIR) $folder
    set status [catch {exec tclsh [file join $root benches chain.tcl] 2>@1} output]
    removeDirectory chain_short
    list $status [regexp {gain_error_pct =} $output] [string match "*no column 'v(xdut.dcg)'*" $output]
} -result {1 0 1}

test chain-8 {the HCG figure is the HCG row's alone, the other the worst of all rows} -body {
    set output [lindex [chain::post [lreplace $chain::known 5 5 {4 0 0.19 -3.75 {} {}}]] 1]
    list [figure $output hcg_gain_error_pct] [figure $output gain_error_pct]
} -result {2.500 3.750}

test chain-9 {a charge window that opens before tx rises prints no figure} -body {
    lassign [chain::post [lreplace $chain::known 1 1 {2 0 0.38 -1.0 {} {} {3.95e-6 4.9e-6}}]] status output
    list $status [regexp {gain_error_pct =} $output] [string match "*row 2 charge window lies outside*" $output]
} -result {1 0 1}

test chain-10 {a charge window that closes after tx falls prints no figure} -body {
    lassign [chain::post [lreplace $chain::known 4 4 {4 1 0.15 -2.5 1.9e-6 {} {4.1e-6 5.2e-6}}]] status output
    list $status [regexp {gain_error_pct =} $output] [string match "*row 5 charge window lies outside*" $output]
} -result {1 0 1}

test chain-11 {an HCG row no longer than an LCG row prints no figure} -body {
    lassign [chain::post [lreplace $chain::known 4 4 {4 1 0.15 -2.5 1.9e-6 {} {} 1.5e-6}]] status output
    list $status [regexp {gain_error_pct =} $output] [string match "*row 5 lasts 8.000 us*" $output]
} -result {1 0 1}

test chain-12 {a record of five rows prints no figure} -body {
    lassign [chain::post [lrange $chain::known 0 4]] status output
    list $status [regexp {gain_error_pct =} $output] [string match "*rises 5 times*" $output]
} -result {1 0 1}

test chain-13 {a row without photodiode charge prints no figure} -body {
    lassign [chain::post [lreplace $chain::known 2 2 {4 0 0.19 0.75 {} {} {0 0}}]] status output
    list $status [regexp {gain_error_pct =} $output] [string match "*row 3 gets no photodiode charge*" $output]
} -result {1 0 1}

# -----------------------------------------------------------------------------
# cfd
# -----------------------------------------------------------------------------

test cfd-1 {each mode's C_FD at its highest level, and its spread} -body {
    set output [lindex [post cfd.tcl {cfd_descending.txt cfd.txt}] 1]
    lmap name {cfd_lcg_ff cfd_lcg_reset_v cfd_lcg_spread_pct cfd_hcg_ff cfd_hcg_reset_v
               cfd_hcg_min_ff cfd_hcg_max_ff cfd_hcg_spread_pct} {figure $output $name}
} -result {5.7000 1.470 0.702 1.2000 1.370 1.0000 1.2000 16.667}

test cfd-2 {the post-reset level is the highest wherever it comes in the record} -body {
    set output [lindex [post cfd.tcl {cfd_ascending.txt cfd.txt}] 1]
    lmap name {cfd_lcg_ff cfd_hcg_ff cfd_hcg_min_ff} {figure $output $name}
} -result {5.7000 1.2000 1.0000}

test cfd-3 {a record without HCG prints no HCG figure} -body {
    lassign [post cfd.tcl {cfd_lcg_only.txt cfd.txt}] status output
    list $status [regexp {cfd_hcg_ff =} $output]
} -result {1 0}

test cfd-4 {a value that is not a number fails} -body {
    lindex [post cfd.tcl {cfd_garbled.txt cfd.txt}] 0
} -result 1

test cfd-5 {a failed value fails} -body {
    lassign [post cfd.tcl {cfd_failed.txt cfd.txt}] status output
    list $status [regexp {cfd_hcg_ff =} $output]
} -result {1 0}

test cfd-6 {a negative capacitance fails} -body {
    lindex [post cfd.tcl {cfd_negative.txt cfd.txt}] 0
} -result 1

test cfd-7 {a mode of neither gain fails} -body {
    lindex [post cfd.tcl {cfd_odd_mode.txt cfd.txt}] 0
} -result 1

test cfd-8 {no record fails} -body {
    lindex [post cfd.tcl {}] 0
} -result 1

# -----------------------------------------------------------------------------
# supply_step
# -----------------------------------------------------------------------------

# The cases hold a dark, a vdd, a vrst, a vdcg and a known-charge run at
# gains 1 and 4: 27.5 uV per electron at the output at gain 1, 110 uV at
# gain 4, and 27.5 uV at FD at both.

test supply-step-1 {each rail through each gain's own conversion; vdd and vdcg worse at gain 1, vrst at gain 4} -body {
    set output [lindex [post supply_step.tcl {supply_step_gain1_worse.txt supply_step.txt}] 1]
    lmap name {out_uv_per_e_gain1 error_gain1_e fd_error_gain1_e vrst_error_gain1_e vrst_fd_error_gain1_e
               vdcg_error_gain1_e vdcg_fd_error_gain1_e out_uv_per_e_gain4 error_gain4_e fd_error_gain4_e
               vrst_error_gain4_e vrst_fd_error_gain4_e vdcg_error_gain4_e vdcg_fd_error_gain4_e
               error_e vrst_error_e vdcg_error_e} {figure $output $name}
} -result {27.5000 -7.2727 -0.3636 3.0000 2.0000 12.0000 12.0000 110.0000 -2.0000 -0.3636 -5.0000 0.0000 8.0000 8.0000 7.2727 5.0000 12.0000}

test supply-step-2 {vdd and vdcg worse at gain 4, vrst at gain 1, with gain 4's runs first and in another order} -body {
    set output [lindex [post supply_step.tcl {supply_step_gain4_worse.txt supply_step.txt}] 1]
    lmap name {error_gain1_e error_gain4_e error_e vrst_error_gain1_e vrst_error_gain4_e vrst_error_e
               vdcg_error_gain1_e vdcg_error_gain4_e vdcg_error_e} {figure $output $name}
} -result {-7.2727 -8.0000 8.0000 -6.0000 4.0000 6.0000 2.0000 -3.0000 3.0000}

test supply-step-3 {a step that reads as signal is positive} -body {
    set output [lindex [post supply_step.tcl {supply_step_vrst.txt supply_step.txt}] 1]
    lmap name {vrst_error_gain1_e vrst_error_gain4_e vrst_error_e} {figure $output $name}
} -result {1.0000 1.0000 1.0000}

test supply-step-4 {a failed value prints no error} -body {
    lassign [post supply_step.tcl {supply_step_failed.txt supply_step.txt}] status output
    list $status [regexp {error_e =} $output]
} -result {1 0}

test supply-step-5 {a missing stepped run fails} -body {
    lassign [post supply_step.tcl {supply_step_no_step.txt supply_step.txt}] status output
    list $status [string match "*no vdd run at gain 4*" $output]
} -result {1 1}

test supply-step-6 {an output that falls with charge fails} -body {
    lindex [post supply_step.tcl {supply_step_sign.txt supply_step.txt}] 0
} -result 1

test supply-step-7 {a value the deck never set fails} -body {
    lindex [post supply_step.tcl {supply_step_garbled.txt supply_step.txt}] 0
} -result 1

test supply-step-8 {a record without one rail's runs fails} -body {
    lassign [post supply_step.tcl {supply_step_no_rail.txt supply_step.txt}] status output
    list $status [regexp {error_e =} $output] [string match "*no vdcg run at gain 1*" $output]
} -result {1 0 1}

test supply-step-9 {no record fails} -body {
    lindex [post supply_step.tcl {}] 0
} -result 1

test supply-step-10 {a run that steps two rails at once fails} -body {
    lassign [post supply_step.tcl {supply_step_two_rails.txt supply_step.txt}] status output
    list $status [regexp {error_e =} $output]
} -result {1 0}

test supply-step-11 {two runs of one rail at one gain fail} -body {
    lassign [post supply_step.tcl {supply_step_twice.txt supply_step.txt}] status output
    list $status [string match "*two vrst runs at gain 1*" $output]
} -result {1 1}

test supply-step-12 {a record whose last run lacks its FD value fails} -body {
    lassign [post supply_step.tcl {supply_step_truncated.txt supply_step.txt}] status output
    list $status [regexp {error_e =} $output]
} -result {1 0}

test supply-step-13 {a step other than 10 mV fails} -body {
    lassign [post supply_step.tcl {supply_step_odd_step.txt supply_step.txt}] status output
    list $status [string match "*steps vrst by 0.02*" $output]
} -result {1 1}

# -----------------------------------------------------------------------------
# uncorrected: a deck run without the correction junction
# -----------------------------------------------------------------------------

# Runs benches/uncorrected.tcl on the known-answer deck with the cells and
# parameters given. Returns the status, the output and the netlist it wrote.
proc uncorrected {cells parameters} {
    global root cases env
    set folder [makeDirectory uncorrected_[clock clicks]]
    set saved [array get env SIGNOFF_*]
    array set env [list SIGNOFF_HEADER [file join $cases uncorrected_header.spice] \
                       SIGNOFF_NETLIST [file join $cases $cells] SIGNOFF_DIR $folder]
    array set env $parameters
    set status [catch {exec tclsh [file join $root benches uncorrected.tcl] \
                           [file join $cases uncorrected_deck.sp] \
                           [file join $cases uncorrected_post.tcl] 2>@1} output]
    set written {}
    if {[file exists [file join $folder cells_uncorrected.spice]]} {
        set channel [open [file join $folder cells_uncorrected.spice] r]
        set written [read $channel]
        close $channel
    }
    array unset env SIGNOFF_*
    array set env $saved
    removeDirectory [file tail $folder]
    return [list $status $output $written]
}

test uncorrected-1 {correction 0 drops the pixel's junction and nothing else} -body {
    lassign [uncorrected uncorrected_cells.spice {SIGNOFF_CORRECTION 0 SIGNOFF_HCG 1}] status output written
    list $status [regexp {XDCOR} $written] [regexp {XD1 fd vdcg dpantenna} $written] \
        [regexp {XMTX fd tx pd} $written] [regexp {XMSF drain fd col} $written]
} -result {0 0 1 1 1}

test uncorrected-2 {the row's mode reaches the deck's own .param, the rest stays} -body {
    lassign [uncorrected uncorrected_cells.spice {SIGNOFF_CORRECTION 0 SIGNOFF_HCG 1}] status output
    list [figure $output mode] [figure $output span]
} -result {1.000000e+00 8.000000e-01}

test uncorrected-3 {correction 1 runs the cells as simulated} -body {
    lassign [uncorrected uncorrected_cells.spice {SIGNOFF_CORRECTION 1 SIGNOFF_HCG 0}] status output written
    list $status $written [figure $output mode]
} -result {0 {} 0.000000e+00}

test uncorrected-4 {two junctions from fd to vdcg fail} -body {
    lassign [uncorrected uncorrected_two.spice {SIGNOFF_CORRECTION 0}] status output
    list $status [string match "*2 dpantenna*" $output]
} -result {1 1}

test uncorrected-5 {a junction facing the other way is not dropped, so the run fails} -body {
    lassign [uncorrected uncorrected_none.spice {SIGNOFF_CORRECTION 0}] status output
    list $status [string match "*0 dpantenna*" $output]
} -result {1 1}

test uncorrected-6 {a correction of neither 0 nor 1 fails} -body {
    lindex [uncorrected uncorrected_cells.spice {SIGNOFF_CORRECTION 0.5}] 0
} -result 1

# -----------------------------------------------------------------------------
# pixel_wiring
# -----------------------------------------------------------------------------

# Runs the pixel wiring bench on a case netlist.
proc wiring {case} {
    global root cases env
    set env(SIGNOFF_NETLIST) [file join $cases $case]
    set status [catch {exec tclsh [file join $root benches pixel_wiring.tcl] 2>@1} output]
    unset env(SIGNOFF_NETLIST)
    return [list $status $output]
}

test wiring-1 {couplings in either net order, continued lines and other cells} -body {
    lassign [wiring pixel_wiring_known.spice] status output
    concat $status [lmap name {fd_rst_ff fd_dcg_ff fd_sel_ff fd_col_ff fd_wiring_ff
                               fdx_sel_ff fdx_wiring_ff lcg_sel_ff} {
        figure $output $name
    }]
} -result {0 0.0100 0.0200 0.0040 0.2000 0.7840 0.0040 1.0540 0.0080}

test wiring-2 {a capacitor that is not a number fails} -body {
    lassign [wiring pixel_wiring_garbled.spice] status output
    list $status [regexp {fd_rst_ff =} $output]
} -result {1 0}

test wiring-3 {a netlist without the pixel fails} -body {
    lindex [wiring pixel_wiring_no_pixel.spice] 0
} -result 1

test wiring-4 {a pixel without fdx fails} -body {
    lassign [wiring pixel_wiring_no_fdx.spice] status output
    list $status [string match "*no wiring on fdx*" $output]
} -result {1 1}

test wiring-5 {a missing netlist fails} -body {
    lindex [wiring pixel_wiring_absent.spice] 0
} -result 1

# -----------------------------------------------------------------------------
# amp_step: the column's record under its own name and source
# -----------------------------------------------------------------------------

source [file join $root benches measure.tcl]

# A falling source step at 100 ns; col falls 0.2 V and out rises 0.79 V,
# each with a 100 ns time constant, so out settles to 0.1 % in
# 100 ns x ln 1000 = 690.8 ns and the gain-4 error is -1.25 %.
proc step_record {path source_name} {
    set times {}
    set source {}
    set column {}
    set output {}
    for {set index 0} {$index <= 3000} {incr index} {
        set t [expr {$index / 1e9}]
        set settled [expr {$t <= 100e-9 ? 0.0 : 1.0 - exp(-($t - 100e-9) / 100e-9)}]
        lappend times $t
        lappend source [expr {$t < 100e-9 ? 1.5 : ($t > 100e-9 ? 1.3 : 1.4)}]
        lappend column [expr {2.3 - 0.2 * $settled}]
        lappend output [expr {1.0 + 0.79 * $settled}]
    }
    measure::write_table $path [list time $times $source_name $source \
                                    v(col) $column v(out) $output]
}

proc step_post {record source_name arguments} {
    global root env
    set folder [makeDirectory step_[clock clicks]]
    step_record [file join $folder $record.txt] $source_name
    set env(SIGNOFF_DIR) $folder
    set status [catch {exec tclsh [file join $root benches amp_step.tcl] {*}$arguments 2>@1} output]
    removeDirectory [file tail $folder]
    return [list $status $output]
}

test step-1 {the column record settles in tau ln 1000, from its vrst source} -body {
    lassign [step_post column_step v(vrst_src) {column_step v(vrst_src)}] status output
    list $status [figure $output settle_ns] [figure $output error_pct]
} -result {0 690.8 -1.2500}

test step-2 {the amplifier's record keeps its default name and source} -body {
    lassign [step_post amp_step v(col_src) {}] status output
    list $status [figure $output settle_ns]
} -result {0 690.8}

test step-3 {a record name without its source fails} -body {
    lindex [step_post column_step v(vrst_src) column_step] 0
} -result 1

test step-4 {a source the record does not hold fails} -body {
    lassign [step_post column_step v(vrst_src) {column_step v(col_src)}] status output
    list $status [regexp {settle_ns =} $output]
} -result {1 0}

# -----------------------------------------------------------------------------
# Benches that read tables: a failed run leaves none, or a broken one
# -----------------------------------------------------------------------------

foreach {script table} {
    chain.tcl      chain.txt
    amp_step.tcl   amp_step.txt
    sf_twin.tcl    sf_pmos.txt
    startup.tcl    startup.txt
    ota_loop.tcl   ota_loop.txt
    small_step.tcl small_step.txt
} {
    test missing-$script "$script fails without its table" -body {
        lindex [post $script {}] 0
    } -result 1

    test garbled-$script "$script fails on a table with a failed value" -body {
        lindex [post $script [list table_garbled.txt $table]] 0
    } -result 1
}

# -----------------------------------------------------------------------------
# Sequencer bench
# -----------------------------------------------------------------------------

test sequencer-1 {without its parameter file the sequencer bench prints no figure} -body {
    set env(SIGNOFF_DIR) [makeDirectory sequencer_run]
    set status [catch {exec bash [file join $root tb run.sh] [file join $cases no_such.params] \
                           2>/dev/null} output]
    removeDirectory sequencer_run
    list $status [regexp {failures =} $output]
} -result {1 0}

cleanupTests
