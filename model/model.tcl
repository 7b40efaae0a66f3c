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
source [file join $here fit.tcl]

foreach name {SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_DIR PDK_ROOT} {
    if {![info exists env($name)]} {
        puts stderr "model: $name is not set"
        exit 1
    }
}
set dir $env(SIGNOFF_DIR)

# bench levels of vrst and vref in every deck
set vrst 1.5
set vref 1.0

# model_amp's column steps and the time each is given to settle
set amp_steps {1.5e-6 2.5e-6 3.5e-6 4.5e-6}
set amp_window 0.95e-6

# shs after the tx fall command, in charge_nl and in the sequencer's row
set sample_delay 1.45e-6

# -----------------------------------------------------------------------------
# Block runs
# -----------------------------------------------------------------------------

# The decks run side by side, so that the bench takes about as long as
# its transistor grid.
set runs {}
foreach deck {charge_nl model_row model_amp model_pixel model_follower} {
    set folder [file join $dir $deck]
    if {[catch {
        deck::assemble [deck::slurp [file join $root benches $deck.sp]] $folder $root \
            [list $env(SIGNOFF_HEADER) $env(SIGNOFF_NETLIST)]
        lappend runs $folder [deck::start $folder]
    } message]} {
        puts stderr "model: $message"
        exit 1
    }
}
set failures {}
foreach {folder channel} $runs {
    if {[catch {deck::finish $folder $channel} message]} {
        lappend failures $message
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
# measurement, and any error ends the bench with exit status 1 before
# agreement_pct is printed.

proc run_file {deck name} {
    return [file join $::dir $deck $name]
}

if {[catch {
    set c_table [fit::run_table [run_file model_pixel model_cfd.txt]]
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
    set rows {}
    foreach row {0 1 2} {
        lappend rows [fit::run_table [run_file model_row model_row_$row.txt]]
    }

    set fds [measure::column $f_table v(xpix.fd)]
    set cols [measure::column $f_table v(col)]
    set parameters [fit::follower $fds $cols [measure::column $f_table v(xpix.drain)]]
    set parameters [dict merge $parameters [fit::capacitance \
        [measure::column $c_table fd] [measure::column $c_table c_follow] \
        [measure::column $c_table c_held] [measure::column $c_table gain_ac]]]
    set parameters [dict merge $parameters [fit::amplifier \
        [measure::column $a_table gain] [measure::column $a_table col] \
        [measure::column $a_table out]]]
    set parameters [dict merge $parameters [fit::row_timing {*}$rows $sample_delay]]
    dict set parameters tau_amp [fit::amplifier_lag $a_records $amp_steps $amp_window]
    set parameters [dict merge $parameters $limits $deselected]
    dict set parameters vrst $vrst
    dict set parameters vref $vref
    dict set parameters col_reset [measure::value_at $fds $cols [dict get $parameters fd_reset]]
} message]} {
    puts stderr "model: $message"
    exit 1
}
set fd_reset [dict get $parameters fd_reset]

set params_path [file join $dir saslin_column.params]
set channel [open $params_path w]
puts $channel "# saslin_column parameters, written by model/model.tcl from the block runs beside it"
dict for {name value} [lsort -stride 2 -index 0 $parameters] {
    puts $channel [format "%-15s = %.9e" $name $value]
}
close $channel

# -----------------------------------------------------------------------------
# Model on the transistors' charge grid
# -----------------------------------------------------------------------------

if {[catch {
    set transistors [fit::run_table [run_file charge_nl charge_nl.txt]]
    set charges [measure::column $transistors charge]
} message]} {
    puts stderr "model: $message"
    exit 1
}
set grid_path [file join $dir model_grid.txt]
set channel [open $grid_path w]
puts $channel [join $charges "\n"]
close $channel

set results_path [file join $dir model_results.txt]
set binary [file join $dir model_tb.vvp]
if {[catch {exec iverilog -g2012 -o $binary [file join $here model_tb.sv] \
                [file join $here saslin_column.sv] 2>@1} message]} {
    puts stderr "model: iverilog failed: $message"
    exit 1
}
if {[catch {exec vvp -n $binary +saslin_column=$params_path +grid=$grid_path \
                +results=$results_path > [file join $dir model_tb.log] 2>@1} message]} {
    puts stderr "model: the model run failed: $message"
    exit 1
}
set model [fit::run_table $results_path]
set model_charges [measure::column $model charge]
set log [deck::slurp [file join $dir model_tb.log]]
if {![regexp {model reports = (\d+)} $log -> reports]} {
    puts stderr "model: the model run printed no report count"
    exit 1
}
if {[llength $model_charges] != [llength $charges]} {
    puts stderr "model: the model ran [llength $model_charges] charges, the transistors [llength $charges]"
    exit 1
}
foreach transistor_charge $charges model_charge $model_charges {
    if {abs($transistor_charge - $model_charge) > 1e-6 * abs([lindex $charges end])} {
        puts stderr "model: the model ran $model_charge C where the transistors ran $transistor_charge C"
        exit 1
    }
}

# -----------------------------------------------------------------------------
# Comparison
# -----------------------------------------------------------------------------

proc swings {table} {
    set result {}
    foreach reference [measure::column $table out_ref] signal [measure::column $table out_sig] {
        lappend result [expr {$signal - $reference}]
    }
    return $result
}
set model_swings [swings $model]
set transistor_swings [swings $transistors]

puts [format "model_cfd_top_ff = %.4f" [expr {1e15 * [fit::c_fd $parameters $fd_reset]}]]
puts [format "model_follower_gain = %.5f" [fit::follower_gain $parameters $fd_reset]]
puts [format "model_gain1 = %.5f" [dict get $parameters gain1]]
puts [format "model_tx_off_ns = %.1f" [expr {1e9 * [dict get $parameters tx_off]}]]
puts [format "model_tau_column_ns = %.1f" [expr {1e9 * [dict get $parameters tau_column]}]]
puts [format "model_tau_amp_ns = %.1f" [expr {1e9 * [dict get $parameters tau_amp]}]]
puts [format "model_fd_floor_v = %.4f" [dict get $parameters fd_floor]]
puts [format "model_out_high_v = %.4f" [dict get $parameters out_high]]
puts "model_reports = $reports"
puts [format "model_full_scale_v = %.4f" [lindex $model_swings end]]
puts [format "transistor_full_scale_v = %.4f" [lindex $transistor_swings end]]
puts [format "model_nonlinearity_pct = %.4f" [measure::nonlinearity_pct $charges $model_swings]]
puts [format "transistor_nonlinearity_pct = %.4f" [measure::nonlinearity_pct $charges $transistor_swings]]
puts [format "agreement_pct = %.4f" [fit::agreement_pct $charges $model_swings $transistor_swings]]
