#!/usr/bin/env tclsh
# =============================================================================
# sweep.tcl  full linearity through the model, transistors at typical
# =============================================================================
# usage: tclsh model/sweep.tcl OUT REPORT
# Runs the model bench at every corner for its parameters, then 101 charges
# from zero to each corner's full scale through the model. At tt the same
# 101 charges also run on the transistors, with the header and cells of the
# tt model run. Writes REPORT (markdown) and OUT/curves_tt.txt; a corner
# that fails is written down with its reason, and the script then exits 1.

if {[llength $argv] != 2} {
    puts stderr "usage: tclsh model/sweep.tcl OUT REPORT"
    exit 2
}
lassign $argv out report
set here [file dirname [file normalize [info script]]]
set root [pwd]
source [file join $root benches measure.tcl]
source [file join $root benches deck.tcl]
source [file join $here fit.tcl]

# the commit the sweep starts from, for the record
set commit [string trim [exec git rev-parse --short HEAD]]
set dirty [expr {[string trim [exec git status --porcelain --untracked-files=no]] eq "" ? "" : " with local changes"}]

set corners {tt ss_cold ss_hot ff_hot}
set points 101
file mkdir $out
set out [file normalize $out]

proc write_lines {path lines} {
    set channel [open $path w]
    puts $channel [join $lines "\n"]
    close $channel
}

proc fractions {} {
    set values {}
    for {set k 0} {$k < $::points} {incr k} {
        lappend values [format %.2f [expr {$k / double($::points - 1)}]]
    }
    return $values
}

# The model on a charge grid with one corner's parameters.
proc run_model {folder params charges} {
    set grid [file join $folder sweep_grid.txt]
    set results [file join $folder sweep_model.txt]
    write_lines $grid $charges
    set binary [file join $folder sweep_tb.vvp]
    exec iverilog -g2012 -I [file join $::here .. rtl] -o $binary [file join $::here model_tb.sv] \
        [file join $::here saslin_column.sv] 2>@1
    exec vvp -n $binary +saslin_column=$params +grid=$grid +results=$results \
        > [file join $folder sweep_tb.log] 2>@1
    set table [measure::read_table $results]
    set swings {}
    foreach reference [measure::column $table out_ref] signal [measure::column $table out_sig] {
        lappend swings [expr {$signal - $reference}]
    }
    return $swings
}

# -----------------------------------------------------------------------------
# Model at every corner
# -----------------------------------------------------------------------------

set rows {}
set failures {}
foreach corner $corners {
    set folder [file join $out $corner]
    file delete -force $folder
    set status [catch {exec signoff sim signoff/saslin.toml model --corner $corner \
                           --out $folder 2>@1} log]
    set run [file join $folder spec model $corner]
    set params [file join $run saslin_column.params]
    if {$status || ![file exists $params]} {
        lappend failures "$corner: the model bench failed: [lindex [split $log \n] end]"
        continue
    }
    if {[catch {
        set transistors [measure::read_table [file join $run charge_nl charge_nl.txt]]
        set full_scale [lindex [measure::column $transistors charge] end]
        set charges [lmap fraction [fractions] {expr {$full_scale * $fraction}}]
        set swings [run_model $run $params $charges]
        set parameters [fit::read_parameters $params]
        set fd_reset [dict get $parameters fd_reset]
        lappend rows [list $corner [format %.3f [expr {1e15 * $full_scale}]] \
            [format %.3f [expr {1e15 * [fit::c_fd $parameters $fd_reset]}]] \
            [format %.4f [lindex $swings end]] \
            [format %.4f [measure::nonlinearity_pct $charges $swings]]]
    } message]} {
        lappend failures "$corner: $message"
    }
}

# -----------------------------------------------------------------------------
# Transistors at typical
# -----------------------------------------------------------------------------

set typical {}
set tt_run [file join $out tt spec model tt]
set folder [file join $out transistors]
file delete -force $folder
file mkdir $folder
if {[catch {
    set lines {}
    set found 0
    foreach line [split [deck::slurp [file join $root benches charge_nl.sp]] "\n"] {
        if {[regexp {^foreach fraction } $line]} {
            set line "foreach fraction [join [fractions] { }]"
            incr found
        }
        lappend lines $line
    }
    if {$found != 1} {
        error "charge_nl.sp has $found charge loops, expected 1"
    }
    deck::assemble [join $lines "\n"] $folder $root \
        [list [file join $tt_run header.spice] [file join $tt_run cells.spice]]
    deck::run $folder
    set transistors [measure::read_table [file join $folder charge_nl.txt]]
    set charges [measure::column $transistors charge]
    if {[llength $charges] != $points} {
        error "[llength $charges] transistor rows, expected $points"
    }
    set transistor_swings {}
    foreach reference [measure::column $transistors out_ref] signal [measure::column $transistors out_sig] {
        if {$reference == $measure::failed || $signal == $measure::failed} {
            error "a transistor measurement failed"
        }
        lappend transistor_swings [expr {$signal - $reference}]
    }
    set model_swings [run_model $folder [file join $tt_run saslin_column.params] $charges]
    set typical [list [format %.4f [measure::nonlinearity_pct $charges $transistor_swings]] \
                     [format %.4f [measure::nonlinearity_pct $charges $model_swings]] \
                     [format %.4f [fit::agreement_pct $charges $model_swings $transistor_swings]]]

    # residual curves for the datasheet
    set curve [list "charge_fc model_pct transistor_pct"]
    foreach charge $charges model [measure::residuals_pct $charges $model_swings] \
            transistor [measure::residuals_pct $charges $transistor_swings] {
        lappend curve [format "%.5f %.5f %.5f" [expr {1e15 * $charge}] $model $transistor]
    }
    write_lines [file join $out curves_tt.txt] $curve
} message]} {
    lappend failures "transistors at tt: $message"
}

# -----------------------------------------------------------------------------
# Report
# -----------------------------------------------------------------------------

set text {}
lappend text "# Model sweep" ""
lappend text "Generated by model/sweep.tcl (\`make sweep\`) on commit $commit$dirty. Do not edit by hand." ""
lappend text "The model ran $points charges from zero to each corner's full scale, the charge that moves FD by 0.8 V in that corner's transistor run. Its parameters came from the model bench at the same corner, with the pixel, the column source and the column amplifier extracted." ""
lappend text "| Corner | Full scale (fC) | Model C_FD at reset (fF) | Model output swing (V) | Model nonlinearity (%) |"
lappend text "|---|---|---|---|---|"
foreach row $rows {
    lappend text "| [join $row { | }] |"
}
lappend text ""
if {$typical ne {}} {
    lassign $typical transistor model agreement
    lappend text "At tt the same $points charges ran on the transistors (pixel, column source and column amplifier extracted, every other block schematic)." ""
    lappend text "| Figure | Value |"
    lappend text "|---|---|"
    lappend text "| Transistor nonlinearity | $transistor % |"
    lappend text "| Model nonlinearity | $model % |"
    lappend text "| Largest difference of the two curves | $agreement % of full scale |"
    lappend text ""
    lappend text "doc/model_residual.png shows both residual curves, drawn by doc/sweep.gp from the table curves_tt.txt of the same run." ""
}
if {[llength $failures] > 0} {
    lappend text "Failures of this run:" ""
    foreach failure $failures {
        lappend text "- $failure"
    }
} else {
    lappend text "Every run of this sweep gave its figures."
}
write_lines $report $text
puts [join $text "\n"]
exit [expr {[llength $failures] > 0}]
