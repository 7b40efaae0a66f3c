# =============================================================================
# model.test  known-answer tests of the model's fits and comparison
# =============================================================================

package require tcltest
namespace import ::tcltest::*
set here [file dirname [file normalize [info script]]]
source [file join $here .. benches measure.tcl]
source [file join $here .. model fit.tcl]

set cases [file join $here cases]

proc linspace {first last count} {
    set values {}
    for {set index 0} {$index < $count} {incr index} {
        lappend values [expr {$first + ($last - $first) * $index / double($count - 1)}]
    }
    return $values
}

proc near {a b tolerance} {
    expr {abs($a - $b) <= $tolerance}
}

# -----------------------------------------------------------------------------
# Least squares
# -----------------------------------------------------------------------------

test squares-1 {a quadratic is recovered exactly} -body {
    set rows {}
    set ys {}
    foreach x [linspace -1.0 2.0 7] {
        lappend rows [list 1.0 $x [expr {$x * $x}]]
        lappend ys [expr {0.5 - 2.0 * $x + 0.25 * $x * $x}]
    }
    lmap c [fit::least_squares $rows $ys] { format %.9f $c }
} -result {0.500000000 -2.000000000 0.250000000}

test squares-2 {a pivot of zero in the first column is swapped out} -body {
    set rows {{0.0 1.0} {1.0 1.0} {2.0 1.0}}
    lmap c [fit::least_squares $rows {3.0 5.0 7.0}] { format %.6f $c }
} -result {2.000000 3.000000}

test squares-3 {two equal basis functions fail} -body {
    fit::least_squares {{1.0 1.0} {2.0 2.0} {3.0 3.0}} {1.0 2.0 3.0}
} -returnCodes error -result {fit: the basis functions are not independent}

test squares-4 {too few points fail} -body {
    fit::least_squares {{1.0 1.0} {1.0 2.0}} {1.0 2.0}
} -returnCodes error -match glob -result {fit: 2 points can't fit 2 coefficients*}

test squares-5 {unequal lists fail} -body {
    fit::least_squares {{1.0 1.0} {1.0 2.0} {1.0 3.0}} {1.0 2.0}
} -returnCodes error -match glob -result {fit: 3 rows against 2 values}

# -----------------------------------------------------------------------------
# Follower
# -----------------------------------------------------------------------------

# A sweep made from known terms: a = 0.006, lambda = 0.2, v_sd = 0.76 + 0.995
# v_fd, the drain at 3 mV. Integrating G by small steps gives the column.
proc follower_sweep {a lambda} {
    set fds [linspace 0.5 1.55 106]
    set cols {}
    set drains {}
    set col 1.26
    set previous {}
    foreach fd $fds {
        if {$previous ne {}} {
            # midpoint gain over the step
            set middle [expr {($fd + $previous) / 2.0}]
            set v_sd [expr {0.76 + 0.995 * $middle}]
            set gain [expr {1.0 / (1.0 + $a / sqrt(1.0 + $lambda * $v_sd))}]
            set col [expr {$col + $gain * ($fd - $previous)}]
        }
        lappend cols $col
        lappend drains [expr {$col - (0.76 + 0.995 * $fd)}]
        set previous $fd
    }
    list $fds $cols $drains
}

test follower-1 {channel-length terms of a known sweep} -body {
    lassign [follower_sweep 0.006 0.2] fds cols drains
    set terms [fit::follower $fds $cols $drains]
    list [format %.5f [dict get $terms sf_a]] [format %.3f [dict get $terms sf_lambda]] \
         [format %.4f [dict get $terms sf_vsd0]] [format %.4f [dict get $terms sf_vsd1]]
} -result {0.00600 0.200 0.7600 0.9950}

test follower-2 {twice the loss reads twice a} -body {
    lassign [follower_sweep 0.012 0.2] fds cols drains
    format %.5f [dict get [fit::follower $fds $cols $drains] sf_a]
} -result 0.01200

test follower-3 {the fitted gain matches the sweep's own} -body {
    lassign [follower_sweep 0.006 0.2] fds cols drains
    set terms [fit::follower $fds $cols $drains]
    set v_sd [expr {0.76 + 0.995 * 1.0}]
    near [fit::follower_gain $terms 1.0] [expr {1.0 / (1.0 + 0.006 / sqrt(1.0 + 0.2 * $v_sd))}] 1e-7
} -result 1

test follower-4 {a column that falls as FD rises fails} -body {
    lassign [follower_sweep 0.006 0.2] fds cols drains
    fit::follower $fds [lreverse $cols] $drains
} -returnCodes error -match glob -result {fit: follower gain * is outside 0 to 1}

test follower-5 {a sweep that runs down in FD fails} -body {
    lassign [follower_sweep 0.006 0.2] fds cols drains
    fit::follower [lreverse $fds] [lreverse $cols] [lreverse $drains]
} -returnCodes error -match glob -result {fit: follower sweep does not rise in FD*}

test follower-6 {unequal lists fail} -body {
    lassign [follower_sweep 0.006 0.2] fds cols drains
    fit::follower $fds [lrange $cols 1 end] $drains
} -returnCodes error -result {fit: follower lists differ in length}

# -----------------------------------------------------------------------------
# FD capacitance
# -----------------------------------------------------------------------------

# C_FD readings made from known terms with the kit's junction grading:
# c_const 4.6 fF, bottom 0.1 fF, side 0.7 fF, gate 3.1 fF, follower gain
# 0.995 at AC.
proc capacitance_sweep {c_const cj_bottom cj_side c_gate} {
    set levels [linspace 0.55 1.5 20]
    set c_follows {}
    set c_helds {}
    set gains {}
    foreach v $levels {
        set rest [expr {$c_const + $cj_bottom * (1.0 + $v / 0.74373) ** -0.27424
                        + $cj_side * (1.0 + $v / 1.597) ** -0.16571}]
        lappend c_helds [expr {$rest + $c_gate}]
        lappend c_follows [expr {$rest + $c_gate * (1.0 - 0.995)}]
        lappend gains 0.995
    }
    list $levels $c_follows $c_helds $gains
}

test capacitance-1 {terms of a known sweep} -body {
    lassign [capacitance_sweep 4.6e-15 0.1e-15 0.7e-15 3.1e-15] levels follows helds gains
    set terms [fit::capacitance $levels $follows $helds $gains]
    lmap name {c_const cj_bottom cj_side c_sf_gate} {
        format %.4f [expr {1e15 * [dict get $terms $name]}]
    }
} -result {4.6000 0.1000 0.7000 3.1000}

test capacitance-2 {bottom and side swapped are told apart} -body {
    lassign [capacitance_sweep 4.6e-15 0.7e-15 0.1e-15 3.1e-15] levels follows helds gains
    set terms [fit::capacitance $levels $follows $helds $gains]
    lmap name {cj_bottom cj_side} { format %.4f [expr {1e15 * [dict get $terms $name]}] }
} -result {0.7000 0.1000}

test capacitance-3 {a held reading below the following one fails} -body {
    lassign [capacitance_sweep 4.6e-15 0.1e-15 0.7e-15 3.1e-15] levels follows helds gains
    fit::capacitance $levels $helds $follows $gains
} -returnCodes error -match glob -result {fit: capacitance point * is not physical}

test capacitance-4 {a short sweep fails} -body {
    fit::capacitance {1.0 1.1} {5e-15 5e-15} {8e-15 8e-15} {0.99 0.99}
} -returnCodes error -result {fit: capacitance sweep has 2 points, needs 5}

test capacitance-5 {C_FD at a level adds the bootstrapped gate} -body {
    set terms [dict merge $fit::junctions {c_const 4.6e-15 cj_bottom 0 cj_side 0
        c_sf_gate 3e-15 sf_a 0.01 sf_lambda 0 sf_vsd0 0.76 sf_vsd1 1.0}]
    format %.4f [expr {1e15 * [fit::c_fd $terms 1.0]}]
} -result 4.6297

# -----------------------------------------------------------------------------
# Amplifier
# -----------------------------------------------------------------------------

# out_reset 1.000, then offset 20 mV and out rising by gain times the fall.
proc amplifier_record {order} {
    set settings {}
    set cols {}
    set outs {}
    foreach setting $order {
        set gain [expr {$setting == 4 ? 3.979 : 0.994 * $setting}]
        set step [expr {0.2 / $setting}]
        lappend settings $setting
        lappend cols 2.3
        lappend outs 1.000
        for {set k 0} {$k <= 4} {incr k} {
            lappend settings $setting
            lappend cols [expr {2.3 - $k * $step}]
            lappend outs [expr {1.020 + $gain * $k * $step}]
        }
    }
    list $settings $cols $outs
}

test amplifier-1 {gains and offsets of a known record} -body {
    set terms [fit::amplifier {*}[amplifier_record {1 2 4}]]
    lmap name {gain1 gain2 gain4 offset1 offset4 out_reset} {
        format %.4f [dict get $terms $name]
    }
} -result {0.9940 1.9880 3.9790 0.0200 0.0200 1.0000}

test amplifier-2 {the settings may come in any order} -body {
    set terms [fit::amplifier {*}[amplifier_record {4 1 2}]]
    lmap name {gain1 gain2 gain4} { format %.4f [dict get $terms $name] }
} -result {0.9940 1.9880 3.9790}

test amplifier-3 {a missing setting fails} -body {
    fit::amplifier {*}[amplifier_record {1 2}]
} -returnCodes error -result {fit: gain 4 has 0 points, needs 4}

test amplifier-4 {an unknown setting fails} -body {
    fit::amplifier {*}[amplifier_record {1 2 4 3}]
} -returnCodes error -result {fit: amplifier gain setting '3' is not 1, 2 or 4}

test amplifier-5 {a stage that does not invert fails} -body {
    lassign [amplifier_record {1 2 4}] settings cols outs
    fit::amplifier $settings [lmap c $cols {expr {4.6 - $c}}] $outs
} -returnCodes error -match glob -result {fit: gain 1 has slope * the stage does not invert}

# -----------------------------------------------------------------------------
# Agreement
# -----------------------------------------------------------------------------

# y = x + b x^2 on 11 points over [0, 1]: the best line through x^2 has
# slope 1 and intercept -0.15, so the residual is b times 0.15 at the ends
# and -0.10 at the middle, over a span of 1 + b. Bows of 0.03 and 0.01 then
# differ by 15 (0.03 / 1.03 - 0.01 / 1.01) = 0.2884 % at the ends.
proc bowed {bow} {
    lmap x [linspace 0.0 1.0 11] { expr {$x + $bow * $x * $x} }
}

test agreement-1 {two known bows differ by a known amount} -body {
    set charges [linspace 0.0 1.0 11]
    format %.4f [fit::agreement_pct $charges [bowed 0.03] [bowed 0.01]]
} -result 0.2884

test agreement-2 {either curve may be the worse one} -body {
    set charges [linspace 0.0 1.0 11]
    expr {[fit::agreement_pct $charges [bowed 0.03] [bowed 0.01]]
          == [fit::agreement_pct $charges [bowed 0.01] [bowed 0.03]]}
} -result 1

# 15 (0.01 / 1.01 + 0.01 / 0.99) = 0.3000 %
test agreement-3 {curves bowed opposite ways add} -body {
    set charges [linspace 0.0 1.0 11]
    format %.4f [fit::agreement_pct $charges [bowed 0.01] [bowed -0.01]]
} -result 0.3000

test agreement-4 {the same curve at another gain agrees exactly} -body {
    set charges [linspace 0.0 1.0 11]
    format %.6f [fit::agreement_pct $charges [bowed 0.02] [lmap y [bowed 0.02] {expr {2.0 * $y}}]]
} -result 0.000000

test agreement-5 {a flat curve fails} -body {
    set charges [linspace 0.0 1.0 11]
    fit::agreement_pct $charges [lrepeat 11 0.5] [bowed 0.01]
} -returnCodes error -result {measure: the fitted line has no span}

test agreement-6 {unequal lists fail} -body {
    fit::agreement_pct {0 1 2} {0 1 2} {0 1}
} -returnCodes error -result {fit: agreement lists differ in length}

# -----------------------------------------------------------------------------
# Parameter file
# -----------------------------------------------------------------------------

test parameters-1 {comments are skipped and values read} -body {
    set parameters [fit::read_parameters [file join $cases params_good.txt]]
    list [dict size $parameters] [dict get $parameters fd_reset] [dict get $parameters c_const]
} -result {3 1.4276 4.6e-15}

test parameters-2 {a garbled value fails} -body {
    fit::read_parameters [file join $cases params_garbled.txt]
} -returnCodes error -match glob -result {fit: * line 3 is not 'name = number'*}

test parameters-3 {a name given twice fails} -body {
    fit::read_parameters [file join $cases params_twice.txt]
} -returnCodes error -match glob -result {fit: * gives fd_reset twice}

test parameters-4 {a missing file fails} -body {
    fit::read_parameters [file join $cases no_such_params.txt]
} -returnCodes error -match glob -result {measure: no parameter file at *}

test parameters-5 {the typical file holds every name the model reads} -body {
    set names [regexp -all -inline {parameter_value\("(\w+)"\)} \
                   [measure::read_lines [file join $here .. model saslin_column.sv] model]]
    set parameters [fit::read_parameters [file join $here .. model typical.params]]
    set missing {}
    foreach {-> name} $names {
        if {![dict exists $parameters $name]} {
            lappend missing $name
        }
    }
    list [expr {[llength $names] / 2}] $missing
} -result {23 {}}

# -----------------------------------------------------------------------------
# Block-run files
# -----------------------------------------------------------------------------

test files-1 {a garbled reset level fails} -body {
    measure::read_values [file join $cases model_pixel_garbled.txt] "reset level"
} -returnCodes error -match glob -result {measure: * line 1 is not 'name = number'*}

test files-2 {a missing capacitance table fails} -body {
    measure::read_table [file join $cases no_such_model_cfd.txt]
} -returnCodes error -match glob -result {measure: no table at *}

cleanupTests
