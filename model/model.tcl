#!/usr/bin/env tclsh
# =============================================================================
# model.tcl  model bench, block runs to model against transistors
# =============================================================================
# usage: tclsh model/model.tcl
# Run by signoff as a command bench from the project's root. Every deck runs
# in its own folder under $SIGNOFF_DIR with the corner's header and cells.

set here [file dirname [file normalize [info script]]]
set root [pwd]
source [file join $root benches measure.tcl]
source [file join $root benches deck.tcl]
source [file join $root benches row_timing.tcl]
source [file join $here fit.tcl]

foreach name {SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_DIR PDK_ROOT} {
    if {![info exists env($name)]} {
        puts stderr "model: $name is not set"
        exit 1
    }
}
set dir $env(SIGNOFF_DIR)

# bench levels of vrst, vref and vdcg in every deck
set vrst 1.5
set vref 1.0
set vdcg 3.0

# model_amp's column steps and the time each is given to settle
set amp_steps {1.5e-6 2.5e-6 3.5e-6 4.5e-6}
set amp_window 0.95e-6

# shs after the tx fall command in each mode, as the sequencer and
# charge_nl time it
set timing_path [file join $root rtl row_timing.svh]
if {[catch {
    set timing [row_timing::read $timing_path]
    foreach mode {0 1} {
        set sample_delay($mode) [row_timing::sample_delay $timing $mode]
    }
} message]} {
    puts stderr "model: $message"
    exit 1
}

# the row timing fits that each mode keeps for itself
set hcg_names {fd_reset rst_lag tx_lag tx_lag_slope tau_column fd_floor col_floor}

# -----------------------------------------------------------------------------
# Block runs
# -----------------------------------------------------------------------------

# The decks run side by side, so that the bench takes about as long as
# its transistor grid. The HCG grid is charge_nl with hcg set after the
# deck's own value. model_transfer starts once the three short decks have
# ended, so that no more than six run at once.
proc start_deck {deck folder_name settings} {
    global dir root env
    set folder [file join $dir $folder_name]
    deck::assemble [deck::slurp [file join $root benches $deck.sp]] $folder $root \
        [list $env(SIGNOFF_HEADER) $env(SIGNOFF_NETLIST)] $settings
    return [list $folder [deck::start $folder]]
}

set failures {}
if {[catch {
    set long_runs {}
    foreach {deck folder_name settings} {
        charge_nl      charge_nl      {}
        charge_nl      charge_nl_hcg  {{.param hcg = 1}}
        model_row      model_row      {}
    } {
        lappend long_runs {*}[start_deck $deck $folder_name $settings]
    }
    set short_runs {}
    foreach deck {model_amp model_pixel model_follower} {
        lappend short_runs {*}[start_deck $deck $deck {}]
    }
    foreach {folder channel} $short_runs {
        if {[catch {deck::finish $folder $channel} message]} {
            lappend failures $message
        }
    }
    lappend long_runs {*}[start_deck model_transfer model_transfer {}]
} message]} {
    lappend failures $message
}
if {[info exists long_runs]} {
    foreach {folder channel} $long_runs {
        if {[catch {deck::finish $folder $channel} message]} {
            lappend failures $message
        }
    }
}
if {[llength $failures] > 0} {
    puts stderr "model: [join $failures "\nmodel: "]"
    exit 1
}

# -----------------------------------------------------------------------------
# Fit
# -----------------------------------------------------------------------------
# Every table a deck wrote is read through fit::run_table and every figure
# file through measure::read_figures, which both refuse a failed
# measurement, and any error ends the bench with exit status 1 before an
# agreement is printed.

proc run_file {deck name} {
    return [file join $::dir $deck $name]
}

if {[catch {
    set lcg_pixel [fit::run_table [run_file model_pixel model_cfd_0.txt]]
    set hcg_pixel [fit::run_table [run_file model_pixel model_cfd_1.txt]]
    set f_table [fit::run_table [run_file model_follower model_follower.txt]]
    set deselected [measure::read_figures [run_file model_follower model_deselected.txt] \
                        col_deselected "deselected column"]
    set a_table [fit::run_table [run_file model_amp model_amp.txt]]
    set a_records {}
    foreach setting {1 2 4} {
        lappend a_records [fit::run_table [run_file model_amp model_amp_$setting.txt]]
    }
    set limits [measure::read_figures [run_file model_amp model_amp_limits.txt] \
                    {out_low out_high} "output limits"]
    foreach mode {0 1} {
        set rows($mode) {}
        foreach row {0 1 2} {
            lappend rows($mode) [fit::run_table [run_file model_row model_row_${mode}_$row.txt]]
        }
        set transfers($mode) [fit::run_table [run_file model_transfer model_transfer_$mode.txt]]
    }

    set fds [measure::column $f_table v(xpix.fd)]
    set cols [measure::column $f_table v(col)]
    set parameters [fit::follower $fds $cols [measure::column $f_table v(xpix.drain)]]
    set parameters [dict merge $parameters [fit::pixel_capacitance $lcg_pixel $hcg_pixel $vdcg]]
    set parameters [dict merge $parameters [fit::amplifier \
        [measure::column $a_table gain] [measure::column $a_table col] \
        [measure::column $a_table out]]]
    set parameters [dict merge $parameters [fit::row_timing {*}$rows(0) $sample_delay(0)] \
                        [fit::line_halves [lindex $rows(1) 0]]]
    set hcg_timing [fit::row_timing {*}$rows(1) $sample_delay(1)]
    foreach name $hcg_names {
        dict set parameters ${name}_hcg [dict get $hcg_timing $name]
    }
    dict set parameters tau_amp [fit::amplifier_lag $a_records $amp_steps $amp_window]
    set parameters [dict merge $parameters $limits $deselected]
    dict set parameters vrst $vrst
    dict set parameters vref $vref
    dict set parameters col_reset [measure::value_at $fds $cols [dict get $parameters fd_reset]]
    foreach mode {0 1} suffix {"" _hcg} {
        set kept [fit::transfer $transfers($mode) $parameters [expr {!$mode}] \
                      [dict get $parameters fd_reset$suffix]]
        dict for {name value} $kept {
            dict set parameters $name$suffix $value
        }
    }
} message]} {
    puts stderr "model: $message"
    exit 1
}

set params_path [file join $dir saslin_column.params]
set channel [open $params_path w]
puts $channel "# saslin_column parameters, written by model/model.tcl from the block runs beside it"
dict for {name value} [lsort -stride 2 -index 0 $parameters] {
    puts $channel [format "%-17s = %.9e" $name $value]
}
close $channel

# -----------------------------------------------------------------------------
# Model on the transistors' charge grid, each mode
# -----------------------------------------------------------------------------

set binary [file join $dir model_tb.vvp]
if {[catch {exec iverilog -g2012 -I [file dirname $timing_path] -o $binary [file join $here model_tb.sv] \
                [file join $here saslin_column.sv] 2>@1} message]} {
    puts stderr "model: iverilog failed: $message"
    exit 1
}

proc swings {table} {
    set result {}
    foreach reference [measure::column $table out_ref] signal [measure::column $table out_sig] {
        lappend result [expr {$signal - $reference}]
    }
    return $result
}

# Runs the model on the grid of one charge_nl run and returns the charges,
# the swings of model and transistors and the model's report count.
proc compare {deck hcg} {
    global dir binary params_path
    set transistors [fit::run_table [run_file $deck charge_nl.txt]]
    set charges [measure::column $transistors charge]
    set grid_path [file join $dir ${deck}_grid.txt]
    set channel [open $grid_path w]
    puts $channel [join $charges "\n"]
    close $channel

    set results_path [file join $dir ${deck}_model.txt]
    set log_path [file join $dir ${deck}_model.log]
    if {[catch {exec vvp -n $binary +saslin_column=$params_path +grid=$grid_path \
                    +results=$results_path +hcg=$hcg > $log_path 2>@1} message]} {
        error "the model run on the $deck grid failed: $message"
    }
    set model [fit::run_table $results_path]
    set model_charges [measure::column $model charge]
    if {![regexp {model reports = (\d+)} [deck::slurp $log_path] -> reports]} {
        error "the model run on the $deck grid printed no report count"
    }
    if {[llength $model_charges] != [llength $charges]} {
        error "the model ran [llength $model_charges] charges, the transistors [llength $charges]"
    }
    foreach transistor_charge $charges model_charge $model_charges {
        if {abs($transistor_charge - $model_charge) > 1e-6 * abs([lindex $charges end])} {
            error "the model ran $model_charge C where the transistors ran $transistor_charge C"
        }
    }
    return [list $charges [swings $model] [swings $transistors] $reports]
}

if {[catch {
    lassign [compare charge_nl 0] charges model_swings transistor_swings reports
    lassign [compare charge_nl_hcg 1] hcg_charges hcg_model_swings hcg_transistor_swings hcg_reports
} message]} {
    puts stderr "model: $message"
    exit 1
}

# -----------------------------------------------------------------------------
# Comparison
# -----------------------------------------------------------------------------

set fd_reset [dict get $parameters fd_reset]
set fd_reset_hcg [dict get $parameters fd_reset_hcg]
puts [format "model_cfd_top_ff = %.4f" [expr {1e15 * [fit::c_fd $parameters $fd_reset]}]]
puts [format "model_cfd_top_hcg_ff = %.4f" [expr {1e15 * [fit::c_fd $parameters $fd_reset_hcg 0]}]]
puts [format "model_correction_ff = %.4f" [expr {1e15 * [fit::c_correction $parameters $fd_reset_hcg]}]]
puts [format "model_kept_slope_ff = %.4f" [expr {1e15 * [dict get $parameters kept_slope]}]]
puts [format "model_kept_slope_hcg_ff = %.4f" [expr {1e15 * [dict get $parameters kept_slope_hcg]}]]
puts [format "model_follower_gain = %.5f" [fit::follower_gain $parameters $fd_reset]]
puts [format "model_gain1 = %.5f" [dict get $parameters gain1]]
puts [format "model_fd_reset_hcg_v = %.4f" $fd_reset_hcg]
puts [format "model_tx_off_ns = %.1f" [expr {1e9 * [dict get $parameters tx_off]}]]
puts [format "model_rst_half_ns = %.1f" [expr {1e9 * [dict get $parameters rst_half]}]]
puts [format "model_dcg_half_ns = %.1f" [expr {1e9 * [dict get $parameters dcg_half]}]]
puts [format "model_tau_column_ns = %.1f" [expr {1e9 * [dict get $parameters tau_column]}]]
puts [format "model_tau_column_hcg_ns = %.1f" [expr {1e9 * [dict get $parameters tau_column_hcg]}]]
puts [format "model_tau_amp_ns = %.1f" [expr {1e9 * [dict get $parameters tau_amp]}]]
puts [format "model_fd_floor_v = %.4f" [dict get $parameters fd_floor]]
puts [format "model_out_high_v = %.4f" [dict get $parameters out_high]]
puts "model_reports = $reports"
puts "model_reports_hcg = $hcg_reports"
puts [format "model_full_scale_v = %.4f" [lindex $model_swings end]]
puts [format "transistor_full_scale_v = %.4f" [lindex $transistor_swings end]]
puts [format "model_nonlinearity_pct = %.4f" [measure::nonlinearity_pct $charges $model_swings]]
puts [format "transistor_nonlinearity_pct = %.4f" [measure::nonlinearity_pct $charges $transistor_swings]]
puts [format "model_full_scale_hcg_v = %.4f" [lindex $hcg_model_swings end]]
puts [format "transistor_full_scale_hcg_v = %.4f" [lindex $hcg_transistor_swings end]]
puts [format "model_nonlinearity_hcg_pct = %.4f" [measure::nonlinearity_pct $hcg_charges $hcg_model_swings]]
puts [format "transistor_nonlinearity_hcg_pct = %.4f" [measure::nonlinearity_pct $hcg_charges $hcg_transistor_swings]]
if {[catch {
    set figures [list \
        agreement_pct      [fit::agreement_pct $charges $model_swings $transistor_swings] \
        agreement_hcg_pct  [fit::agreement_pct $hcg_charges $hcg_model_swings $hcg_transistor_swings] \
        full_scale_pct     [fit::full_scale_pct $charges $model_swings $transistor_swings] \
        full_scale_hcg_pct [fit::full_scale_pct $hcg_charges $hcg_model_swings $hcg_transistor_swings]]
} message]} {
    puts stderr "model: $message"
    exit 1
}
foreach {name value} $figures {
    puts [format "%s = %.4f" $name $value]
}
