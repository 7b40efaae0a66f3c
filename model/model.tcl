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

# FD level while RST is on, as the decks set vrst
set vrst 1.5

# -----------------------------------------------------------------------------
# Block runs
# -----------------------------------------------------------------------------

foreach deck {model_pixel model_follower model_amp charge_nl} {
    set folder [file join $dir $deck]
    if {[catch {
        deck::assemble [deck::slurp [file join $root benches $deck.sp]] $folder $root \
            [list $env(SIGNOFF_HEADER) $env(SIGNOFF_NETLIST)]
        deck::run $folder
    } message]} {
        puts stderr "model: $message"
        exit 1
    }
}

# -----------------------------------------------------------------------------
# Fit
# -----------------------------------------------------------------------------

set pixel_dir    [file join $dir model_pixel]
set follower_dir [file join $dir model_follower]
set amp_dir      [file join $dir model_amp]

set fd_reset [dict get [measure::read_values [file join $pixel_dir model_pixel.txt] "reset level"] fd_reset]
set c_table [measure::read_table [file join $pixel_dir model_cfd.txt]]
set f_table [measure::read_table [file join $follower_dir model_follower.txt]]
set col_deselected [dict get [measure::read_values \
    [file join $follower_dir model_deselected.txt] "deselected column"] col_deselected]
set a_table [measure::read_table [file join $amp_dir model_amp.txt]]

set fds [measure::column $f_table v(xpix.fd)]
set cols [measure::column $f_table v(col)]
set parameters [fit::follower $fds $cols [measure::column $f_table v(xpix.drain)]]
set parameters [dict merge $parameters [fit::capacitance \
    [measure::column $c_table fd] [measure::column $c_table c_follow] \
    [measure::column $c_table c_held] [measure::column $c_table gain_ac]]]
set parameters [dict merge $parameters [fit::amplifier \
    [measure::column $a_table gain] [measure::column $a_table col] \
    [measure::column $a_table out]]]
dict set parameters vrst $vrst
dict set parameters fd_reset $fd_reset
dict set parameters col_reset [measure::value_at $fds $cols $fd_reset]
dict set parameters col_deselected $col_deselected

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

set transistors [measure::read_table [file join $dir charge_nl charge_nl.txt]]
set charges [measure::column $transistors charge]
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
set model [measure::read_table $results_path]
set model_charges [measure::column $model charge]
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
        if {$reference == -999 || $signal == -999} {
            error "model: a measurement failed"
        }
        lappend result [expr {$signal - $reference}]
    }
    return $result
}
set model_swings [swings $model]
set transistor_swings [swings $transistors]

puts [format "model_cfd_top_ff = %.4f" [expr {1e15 * [fit::c_fd $parameters $fd_reset]}]]
puts [format "model_follower_gain = %.5f" [fit::follower_gain $parameters $fd_reset]]
puts [format "model_gain1 = %.5f" [dict get $parameters gain1]]
puts [format "model_full_scale_v = %.4f" [lindex $model_swings end]]
puts [format "transistor_full_scale_v = %.4f" [lindex $transistor_swings end]]
puts [format "model_nonlinearity_pct = %.4f" [measure::nonlinearity_pct $charges $model_swings]]
puts [format "transistor_nonlinearity_pct = %.4f" [measure::nonlinearity_pct $charges $transistor_swings]]
puts [format "agreement_pct = %.4f" [fit::agreement_pct $charges $model_swings $transistor_swings]]
