#!/usr/bin/env tclsh
# =============================================================================
# small_step.tcl  overshoot and rise time of the two small steps
# =============================================================================

source [file join [file dirname [file normalize [info script]]] measure.tcl]

set table [measure::read_table [file join $env(SIGNOFF_DIR) small_step.txt]]
set times [measure::column $table time]

# step at 1.5 us, levels 10 ns before it and 0.8 us after
set step_time 1.5e-6
set before [expr {$step_time - 10e-9}]
set settled [expr {$step_time + 0.8e-6}]

proc step_figures {prefix times input output before settled} {

    # The summing node floats in the amplify phase, so leakage drifts the
    # output (about -0.05 mV/us at ff_hot, 85 C). The drift before the step
    # is fitted and taken out of the whole record; left in, it reads as a
    # few tenths of a percent of overshoot on a 10 mV step.
    set fit_times {}
    set fit_values {}
    foreach t $times y $output {
        if {$t <= $before} {
            lappend fit_times $t
            lappend fit_values $y
        }
    }
    set slope [lindex [measure::fit_line $fit_times $fit_values] 0]
    set level {}
    foreach t $times y $output {
        lappend level [expr {$y - $slope * ($t - $before)}]
    }
    set output $level

    set in_step [expr {[measure::value_at $times $input $settled]
                       - [measure::value_at $times $input $before]}]
    set initial [measure::value_at $times $output $before]
    set final [measure::value_at $times $output $settled]
    set out_step [expr {$final - $initial}]
    if {abs($out_step) < 0.5 * abs($in_step)} {
        error "small_step: $prefix output moves $out_step V for a $in_step V step"
    }

    # 10 to 90 % rise of the output, from the step onwards
    set direction [expr {$out_step > 0 ? "rise" : "fall"}]
    set t10 [measure::cross_time $times $output [expr {$initial + 0.1 * $out_step}] $direction $before]
    set t90 [measure::cross_time $times $output [expr {$initial + 0.9 * $out_step}] $direction $t10]

    puts [format "%sdrift_mv_per_us = %.4f" $prefix [expr {round(10.0 * $slope) / 1e4 + 0.0}]]
    puts [format "%sout_step_mv = %.4f" $prefix [expr {1e3 * $out_step}]]
    puts [format "%srise_ns = %.2f" $prefix [expr {1e9 * ($t90 - $t10)}]]
    puts [format "%sovershoot_pct = %.3f" $prefix \
              [measure::overshoot_pct $times $output $before $settled]]
}

step_figures "" $times [measure::column $table v(col)] \
    [measure::column $table v(out)] $before $settled
step_figures reset_ $times [measure::column $table v(inp_r)] \
    [measure::column $table v(out_r)] $before $settled
