# =============================================================================
# measure.test  known-answer tests of the bench measurements
# =============================================================================

package require tcltest
namespace import ::tcltest::*
source [file join [file dirname [file normalize [info script]]] .. benches measure.tcl]

set cases [file join [file dirname [file normalize [info script]]] cases]

proc linspace {first last count} {
    set values {}
    for {set index 0} {$index < $count} {incr index} {
        lappend values [expr {$first + ($last - $first) * $index / double($count - 1)}]
    }
    return $values
}

# -----------------------------------------------------------------------------
# Tables
# -----------------------------------------------------------------------------

test table-1 {a wrdata table reads into columns} -body {
    set table [measure::read_table [file join $cases table_good.txt]]
    list [measure::column $table v(out)] [lindex [measure::column $table v(col)] end]
} -result {{1.000000e+00 1.100000e+00 1.200000e+00} 2.200000e+00}

test table-2 {a field that is no number fails} -body {
    measure::read_table [file join $cases table_garbled.txt]
} -returnCodes error -match glob -result {*'nan' is not a number}

test table-3 {a short row fails} -body {
    measure::read_table [file join $cases table_ragged.txt]
} -returnCodes error -match glob -result {*has 2 fields, expected 3}

test table-4 {a missing file fails} -body {
    measure::read_table [file join $cases no_such_table.txt]
} -returnCodes error -match glob -result {measure: no table at *}

test table-5 {a missing column fails} -body {
    measure::column [measure::read_table [file join $cases table_good.txt]] v(fd)
} -returnCodes error -match glob -result {measure: no column 'v(fd)'*}

test table-6 {a written table reads back} -body {
    set path [makeFile {} written_table.txt]
    measure::write_table $path {charge_fc {0 2.2 4.4} swing_v {0 0.4 0.79}}
    set table [measure::read_table $path]
    list [dict keys $table] [measure::column $table swing_v]
} -cleanup {
    removeFile written_table.txt
} -result {{charge_fc swing_v} {0.00000000e+00 4.00000000e-01 7.90000000e-01}}

test table-7 {columns of unequal length are not written} -body {
    measure::write_table [file join [temporaryDirectory] ragged_table.txt] {time {0 1} v(out) {0}}
} -returnCodes error -match glob -result {*'v(out)' has 1 values, expected 2}

# -----------------------------------------------------------------------------
# Nonlinearity
# -----------------------------------------------------------------------------

# y = x + 0.03 x^2 on 21 points over [-1, 1]: the line has slope 1 and
# intercept 0.03 * 0.3667, the worst residual is 0.03 * 0.6333 at the ends,
# over a span of 2, so 0.95 %.
test nonlinearity-1 {parabola of known nonlinearity} -body {
    set xs [linspace -1.0 1.0 21]
    set ys {}
    foreach x $xs { lappend ys [expr {$x + 0.03 * $x * $x}] }
    format %.6f [measure::nonlinearity_pct $xs $ys]
} -result 0.950000

test nonlinearity-2 {a falling line with the same bow gives the same figure} -body {
    set xs [linspace -1.0 1.0 21]
    set ys {}
    foreach x $xs { lappend ys [expr {-$x + 0.03 * $x * $x}] }
    format %.6f [measure::nonlinearity_pct $xs $ys]
} -result 0.950000

test nonlinearity-3 {a straight line has none} -body {
    set xs [linspace 0.0 0.8 11]
    set ys {}
    foreach x $xs { lappend ys [expr {1.2 - 0.9 * $x}] }
    expr {[measure::nonlinearity_pct $xs $ys] < 1e-9}
} -result 1

# y = x^2 on 11 points over [0, 1]: the best line has slope 1 and
# intercept -0.15, so the residual is +15 % at both ends and -10 % mid-way.
test residuals-1 {signed residuals of a known bow} -body {
    set xs [linspace 0.0 1.0 11]
    set ys {}
    foreach x $xs { lappend ys [expr {$x * $x}] }
    set residuals [measure::residuals_pct $xs $ys]
    lmap index {0 5 10} { format %.4f [lindex $residuals $index] }
} -result {15.0000 -10.0000 15.0000}

test nonlinearity-4 {too few points fail} -body {
    measure::nonlinearity_pct {0 1} {0 1}
} -returnCodes error -match glob -result {*at least 3 points*}

test nonlinearity-5 {unequal lists fail} -body {
    measure::nonlinearity_pct {0 1 2} {0 1}
} -returnCodes error -match glob -result {*fit over 3 x and 2 y*}

test nonlinearity-6 {a flat record fails} -body {
    measure::nonlinearity_pct {0 1 2 3} {1 1 1 1}
} -returnCodes error -match glob -result {*no span*}

# -----------------------------------------------------------------------------
# Crossings and settling
# -----------------------------------------------------------------------------

# First-order step at 100 ns with a 10 ns time constant settles to 0.1 %
# in 10 ns * ln(1000) = 69.08 ns.
proc first_order_step {} {
    set ts {}; set ys {}
    for {set index 0} {$index <= 4000} {incr index} {
        set t [expr {$index * 0.1e-9}]
        lappend ts $t
        lappend ys [expr {$t < 100e-9 ? 0.0 : 1.0 - exp(-($t - 100e-9) / 10e-9)}]
    }
    return [list $ts $ys]
}

test settle-1 {first-order step settles in tau ln 1000} -body {
    lassign [first_order_step] ts ys
    format %.2f [expr {1e9 * [measure::settle_time $ts $ys 100e-9 1e-3]}]
} -result 69.08

test settle-2 {ringing is timed to its last exit, not its first entry} -body {
    set ts {}; set ys {}
    for {set index 0} {$index <= 8000} {incr index} {
        set t [expr {$index * 0.1e-9}]
        lappend ts $t
        set x [expr {$t - 100e-9}]
        lappend ys [expr {$x < 0 ? 0.0 : 1.0 - exp(-$x / 40e-9) * cos(2 * acos(-1) * $x / 20e-9)}]
    }
    set settle [expr {1e9 * [measure::settle_time $ts $ys 100e-9 1e-3]}]
    expr {$settle > 250 && $settle < 280}
} -result 1

test settle-3 {a step time outside the record fails} -body {
    lassign [first_order_step] ts ys
    measure::settle_time $ts $ys 500e-9 1e-3
} -returnCodes error -match glob -result {*outside the record*}

test settle-4 {a band of zero fails} -body {
    lassign [first_order_step] ts ys
    measure::settle_time $ts $ys 100e-9 0
} -returnCodes error -match glob -result {*band must be positive*}

test cross-1 {rising crossing at the 50 % point} -body {
    lassign [first_order_step] ts ys
    format %.2f [expr {1e9 * [measure::cross_time $ts $ys 0.5 rise]}]
} -result 106.93

test cross-2 {a swapped edge finds no crossing} -body {
    lassign [first_order_step] ts ys
    measure::cross_time $ts $ys 0.5 fall
} -returnCodes error -match glob -result {*no fall crossing*}

test cross-3 {a falling edge is found on a falling record} -body {
    measure::cross_time {0 1 2 3} {2 2 1 1} 1.5 fall
} -result 1.5

# A row line from 3.0 V to 0.2 V over 0.1 to 0.4 s, back up at 0.8 s.
set line_times {0 0.1 0.4 0.8 0.9 1.0}
set line_levels {3.0 3.0 0.2 0.2 3.0 3.0}

test half-1 {a line falls through half its swing at the known time} -body {
    list [measure::half_swing $line_levels] \
         [format %.4f [measure::half_fall $line_times $line_levels 0]]
} -result {1.6 0.2500}

test half-2 {the fall is searched after start, so a later fall is not found} -body {
    measure::half_fall $line_times $line_levels 0.5
} -returnCodes error -result {measure: no fall crossing of 1.6}

test half-3 {a line that never falls below half its top has no swing} -body {
    measure::half_fall $line_times {3.0 3.0 2.0 2.0 3.0 3.0} 0
} -returnCodes error -result {measure: the line swings only from 2.0 to 3.0}

test half-4 {an empty record fails} -body {
    measure::half_swing {}
} -returnCodes error -result {measure: an empty record has no swing}

# Second-order step at 100 ns, 10 MHz natural frequency, damping 0.5:
# overshoot exp(-pi 0.5 / sqrt(0.75)) = 16.30 %. The first undershoot after
# the peak is 16.30 % squared, 2.66 %.
proc second_order_step {direction} {
    set pi [expr {acos(-1)}]
    set wn [expr {2 * $pi * 10e6}]
    set wd [expr {$wn * sqrt(0.75)}]
    set ts {}; set ys {}
    for {set index 0} {$index <= 11000} {incr index} {
        set t [expr {$index * 0.1e-9}]
        set x [expr {$t - 100e-9}]
        set y [expr {$x < 0 ? 0.0 : 1.0 - exp(-0.5 * $wn * $x)
            * (cos($wd * $x) + 0.5 / sqrt(0.75) * sin($wd * $x))}]
        lappend ts $t
        lappend ys [expr {2.0 + $direction * 0.01 * $y}]
    }
    return [list $ts $ys]
}

test overshoot-1 {damping 0.5 overshoots by 16.30 %} -body {
    lassign [second_order_step 1] ts ys
    format %.2f [measure::overshoot_pct $ts $ys 99e-9 1.09e-6]
} -result 16.30

test overshoot-2 {a falling step reads the same, not its undershoot} -body {
    lassign [second_order_step -1] ts ys
    format %.2f [measure::overshoot_pct $ts $ys 99e-9 1.09e-6]
} -result 16.30

test overshoot-3 {a first-order step has none} -body {
    lassign [first_order_step] ts ys
    measure::overshoot_pct $ts $ys 99e-9 390e-9
} -result 0.0

test overshoot-4 {a kick against the step is not overshoot} -body {
    measure::overshoot_pct {0 1 2 3 4 5} {1.0 1.0 0.95 1.5 2.0 2.0} 0.5 4.5
} -result 0.0

test overshoot-5 {unequal records fail} -body {
    measure::overshoot_pct {0 1 2 3} {0 1 1} 0.5 2.5
} -returnCodes error -match glob -result {*matching records*}

test overshoot-6 {a record with no step fails} -body {
    measure::overshoot_pct {0 1 2 3} {1 1 1 1} 0.5 2.5
} -returnCodes error -match glob -result {*no step*}

test overshoot-7 {a settled time before the step fails} -body {
    lassign [first_order_step] ts ys
    measure::overshoot_pct $ts $ys 300e-9 99e-9
} -returnCodes error -match glob -result {*not after step time*}

# -----------------------------------------------------------------------------
# Gain error
# -----------------------------------------------------------------------------

test gain-1 {gain -4.04 reads +1.00 %} -body {
    format %.2f [measure::gain_error_pct 1.5 1.3 1.0 1.808 4]
} -result 1.00

test gain-2 {gain -3.96 reads -1.00 %} -body {
    format %.2f [measure::gain_error_pct 1.5 1.3 1.0 1.792 4]
} -result -1.00

test gain-3 {a non-inverting record fails} -body {
    measure::gain_error_pct 1.5 1.3 1.808 1.0 4
} -returnCodes error -match glob -result {*not inverting*}

test gain-4 {a rising input step fails} -body {
    measure::gain_error_pct 1.3 1.5 1.0 1.808 4
} -returnCodes error -match glob -result {*does not fall*}

test row-1 {output 0.792 V for FD 0.2 V at gain 4 is 1.00 % short} -body {
    format %.2f [measure::row_error_pct 1.4 1.2 1.0 1.792 4]
} -result 1.00

test row-2 {output 0.808 V for FD 0.2 V at gain 4 is 1.00 % over} -body {
    format %.2f [measure::row_error_pct 1.4 1.2 1.0 1.808 4]
} -result 1.00

test row-3 {gain 2 read as gain 1 is 100 % off} -body {
    format %.1f [measure::row_error_pct 1.4 1.0 1.0 1.8 1]
} -result 100.0

test row-4 {an output that falls fails} -body {
    measure::row_error_pct 1.4 1.2 1.8 1.0 4
} -returnCodes error -match glob -result {*does not rise*}

test row-5 {an FD that rises fails} -body {
    measure::row_error_pct 1.2 1.4 1.0 1.8 4
} -returnCodes error -match glob -result {*FD does not fall*}

test value-1 {interpolates between samples} -body {
    measure::value_at {0 1 2} {0 10 30} 1.5
} -result 20.0

test value-2 {a time past the record fails} -body {
    measure::value_at {0 1 2} {0 10 30} 2.5
} -returnCodes error -match glob -result {*outside the record*}

test value-4 {the last sample is inside the record} -body {
    measure::value_at {0 1 2} {0 10 30} 2
} -result 30

test value-5 {the first sample is inside the record} -body {
    measure::value_at {0 1 2} {5 10 30} 0
} -result 5

test value-3 {a time before the record fails} -body {
    measure::value_at {0 1 2} {0 10 30} -0.5
} -returnCodes error -match glob -result {*outside the record*}

# -----------------------------------------------------------------------------
# Phase margin
# -----------------------------------------------------------------------------

# T = A0 / ((1 + jf/f1)(1 + jf/f2)) with f1 = 1 kHz, the crossing placed at
# 1 MHz and f2 chosen so that the phase there is -120 degrees.
proc two_pole_record {sign} {
    set pi [expr {acos(-1)}]
    set f1 1e3
    set fc 1e6
    set f2 [expr {$fc / tan($pi * 120.0 / 180.0 - atan($fc / $f1))}]
    set a0 [expr {$sign * hypot(1, $fc / $f1) * hypot(1, $fc / $f2)}]
    set freqs {}; set reals {}; set imaginaries {}
    for {set index 0} {$index <= 350} {incr index} {
        set f [expr {10.0 * pow(10, $index / 50.0)}]
        set a [expr {1.0}]; set b [expr {$f / $f1}]
        set c [expr {1.0}]; set d [expr {$f / $f2}]
        set re [expr {$a * $c - $b * $d}]
        set im [expr {$a * $d + $b * $c}]
        set magnitude [expr {$re * $re + $im * $im}]
        lappend freqs $f
        lappend reals [expr {$a0 * $re / $magnitude}]
        lappend imaginaries [expr {-$a0 * $im / $magnitude}]
    }
    return [list $freqs $reals $imaginaries]
}

test margin-1 {two-pole loop with a 60 degree margin} -body {
    lassign [two_pole_record 1] freqs reals imaginaries
    lassign [measure::phase_margin $freqs $reals $imaginaries] margin crossing
    list [format %.1f $margin] [format %.3f [expr {$crossing / 1e6}]]
} -result {60.0 1.000}

test margin-2 {a loop with positive feedback at DC fails} -body {
    lassign [two_pole_record -1] freqs reals imaginaries
    measure::phase_margin $freqs $reals $imaginaries
} -returnCodes error -match glob -result {*not positive*}

test margin-3 {a loop that never falls through 1 fails} -body {
    measure::phase_margin {1 10 100} {10 8 5} {0 -1 -2}
} -returnCodes error -match glob -result {*never falls through 1*}

test margin-4 {three poles past -180 degrees give a negative margin} -body {
    set freqs {}; set reals {}; set imaginaries {}
    for {set index 0} {$index <= 300} {incr index} {
        set f [expr {10.0 * pow(10, $index / 50.0)}]
        set x [expr {$f / 1e3}]
        set magnitude [expr {100.0 / pow(1 + $x * $x, 1.5)}]
        set phase [expr {-3 * atan($x)}]
        lappend freqs $f
        lappend reals [expr {$magnitude * cos($phase)}]
        lappend imaginaries [expr {$magnitude * sin($phase)}]
    }
    lassign [measure::phase_margin $freqs $reals $imaginaries] margin crossing
    # |T| = 1 where 1 + x^2 = 100^(2/3), so x = 4.533 and the phase is -232.7 deg
    format %.1f $margin
} -result -52.7

# -----------------------------------------------------------------------------
# Worst of several
# -----------------------------------------------------------------------------

test worst-1 {largest magnitude wins, negative first} -body {
    measure::worst_abs {-1.2 0.5 0.9}
} -result -1.2

test worst-2 {largest magnitude wins, negative last} -body {
    measure::worst_abs {0.9 0.5 -1.2}
} -result -1.2

test worst-3 {positive beats a smaller negative, both orders} -body {
    list [measure::worst_abs {1.2 -0.5}] [measure::worst_abs {-0.5 1.2}]
} -result {1.2 1.2}

test worst-4 {an empty list fails} -body {
    measure::worst_abs {}
} -returnCodes error -match glob -result {*no values*}

# -----------------------------------------------------------------------------
# Noise contributions
# -----------------------------------------------------------------------------

proc rounded {values} {
    set result {}
    foreach value $values {
        lappend result [format %.3g $value]
    }
    return $result
}

test noise-1 {leaf parts split by source, device totals left out} -body {
    set parts [measure::read_noise_parts [file join $cases noise_parts_good.txt]]
    rounded [measure::noise_split $parts *.xamp.*]
} -result {0.0005 0.0003 0.0004}

test noise-2 {the other pattern swaps the two groups} -body {
    set parts [measure::read_noise_parts [file join $cases noise_parts_good.txt]]
    rounded [measure::noise_split $parts *.xpix.*]
} -result {0.0005 0.0004 0.0003}

test noise-3 {parts that do not add up to the total fail} -body {
    set parts [measure::read_noise_parts [file join $cases noise_parts_excess.txt]]
    measure::noise_split $parts *.xamp.*
} -returnCodes error -match glob -result {*add up to*}

test noise-4 {a field that is no number fails} -body {
    measure::read_noise_parts [file join $cases noise_parts_garbled.txt]
} -returnCodes error -match glob -result {*is not 'name = number'*}

test noise-5 {a dump without its total fails} -body {
    measure::read_noise_parts [file join $cases noise_parts_no_total.txt]
} -returnCodes error -match glob -result {*no onoise_total}

test noise-6 {a missing dump fails} -body {
    measure::read_noise_parts [file join $cases no_such_dump.txt]
} -returnCodes error -match glob -result {measure: no noise dump at *}

cleanupTests
