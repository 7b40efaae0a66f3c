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
# 0.995 at AC, and a correction of cj_cor graded 0.3 from 0.6628 V below
# vdcg = 3 V. Returns the columns of model_pixel's tables.
proc capacitance_sweep {c_const cj_bottom cj_side c_gate {cj_cor 0.0}} {
    set levels [linspace 0.55 1.5 20]
    set table [dict create fd $levels c_follow {} c_held {} gain_ac {} c_cor {}]
    foreach v $levels {
        set correction [expr {$cj_cor * (1.0 + (3.0 - $v) / 0.6628) ** -0.3}]
        set rest [expr {$c_const + $cj_bottom * (1.0 + $v / 0.74373) ** -0.27424
                        + $cj_side * (1.0 + $v / 1.597) ** -0.16571 + $correction}]
        dict lappend table c_held [expr {$rest + $c_gate}]
        dict lappend table c_follow [expr {$rest + $c_gate * (1.0 - 0.995)}]
        dict lappend table gain_ac 0.995
        dict lappend table c_cor $correction
    }
    return $table
}

proc in_ff {terms names} {
    lmap name $names { format %.4f [expr {1e15 * [dict get $terms $name]}] }
}

set no_correction {cj_cor 0.0 phi_cor 0.6628 m_cor 0.3 vdcg 3.0}

test capacitance-1 {terms of a known sweep} -body {
    set table [capacitance_sweep 4.6e-15 0.1e-15 0.7e-15 3.1e-15]
    dict with table {}
    set gate [fit::gate $c_follow $c_held $gain_ac]
    set terms [fit::capacitance $fd $c_follow $gain_ac $gate $no_correction]
    list [format %.4f [expr {1e15 * $gate}]] {*}[in_ff $terms {c_const cj_bottom cj_side}]
} -result {3.1000 4.6000 0.1000 0.7000}

test capacitance-2 {bottom and side swapped are told apart} -body {
    set table [capacitance_sweep 4.6e-15 0.7e-15 0.1e-15 3.1e-15]
    dict with table {}
    in_ff [fit::capacitance $fd $c_follow $gain_ac 3.1e-15 $no_correction] {cj_bottom cj_side}
} -result {0.7000 0.1000}

test capacitance-3 {a held reading below the following one fails} -body {
    set table [capacitance_sweep 4.6e-15 0.1e-15 0.7e-15 3.1e-15]
    fit::gate [dict get $table c_held] [dict get $table c_follow] [dict get $table gain_ac]
} -returnCodes error -match glob -result {fit: capacitance point * is not physical}

test capacitance-4 {a short sweep fails} -body {
    fit::capacitance {1.0 1.1} {5e-15 5e-15} {0.99 0.99} 3e-15 $no_correction
} -returnCodes error -result {fit: capacitance sweep has 2 points, needs 5}

test capacitance-5 {C_FD at a level adds the bootstrapped gate, and fdx in LCG alone} -body {
    set terms [dict merge $fit::junctions $no_correction {c_fd 1.0e-15 c_fdx 3.6e-15
        cj_fd_bottom 0 cj_fd_side 0 cj_fdx_bottom 0 cj_fdx_side 0
        c_sf_gate 3e-15 sf_a 0.01 sf_lambda 0 sf_vsd0 0.76 sf_vsd1 1.0}]
    list [format %.4f [expr {1e15 * [fit::c_fd $terms 1.0]}]] \
         [format %.4f [expr {1e15 * [fit::c_fd $terms 1.0 0]}]]
} -result {4.6297 1.0297}

test capacitance-6 {the correction comes off before the junction fit} -body {
    set table [capacitance_sweep 4.6e-15 0.1e-15 0.7e-15 3.1e-15 0.38e-15]
    dict with table {}
    set correction [fit::correction $fd $c_cor 3.0]
    in_ff [fit::capacitance $fd $c_follow $gain_ac 3.1e-15 $correction] {c_const cj_bottom cj_side}
} -result {4.6000 0.1000 0.7000}

# -----------------------------------------------------------------------------
# Correction junction
# -----------------------------------------------------------------------------

test correction-1 {size and grading of a known junction} -body {
    set table [capacitance_sweep 0 0 0 1e-15 0.38e-15]
    set terms [fit::correction [dict get $table fd] [dict get $table c_cor] 3.0]
    list {*}[in_ff $terms cj_cor] [format %.4f [dict get $terms m_cor]] \
         [dict get $terms phi_cor] [dict get $terms vdcg]
} -result {0.3800 0.3000 0.6628 3.0}

test correction-2 {twice the grading reads twice m} -body {
    set levels [linspace 0.55 1.5 20]
    set c_cors [lmap v $levels {expr {0.38e-15 * (1.0 + (3.0 - $v) / 0.6628) ** -0.6}}]
    format %.4f [dict get [fit::correction $levels $c_cors 3.0] m_cor]
} -result 0.6000

test correction-3 {a junction whose capacitance falls as FD rises fails} -body {
    set levels [linspace 0.55 1.5 20]
    set c_cors [lmap v $levels {expr {0.38e-15 * (1.0 + (3.0 - $v) / 0.6628) ** 0.3}}]
    fit::correction $levels $c_cors 3.0
} -returnCodes error -match glob -result {fit: correction grading -0.* lies outside 0 to 1}

test correction-4 {a level above vdcg fails} -body {
    fit::correction {1.0 1.5 2.0 2.5 3.1} {1e-16 1e-16 1e-16 1e-16 1e-16} 3.0
} -returnCodes error -match glob -result {fit: correction point (3.1 V, * is not a reverse-biased junction}

test correction-5 {a failed reading fails} -body {
    fit::correction {1.0 1.1 1.2 1.3 1.4} {1e-16 1e-16 -999 1e-16 1e-16} 3.0
} -returnCodes error -match glob -result {fit: correction point (1.2 V, -999 F) *}

# -----------------------------------------------------------------------------
# Both modes
# -----------------------------------------------------------------------------

test pixel-1 {FD's own terms from HCG, what LCG adds as fdx} -body {
    set hcg [capacitance_sweep 0.2e-15 0.05e-15 0.3e-15 3.1e-15 0.38e-15]
    set lcg [capacitance_sweep 4.7e-15 0.15e-15 0.5e-15 3.1e-15 0.38e-15]
    set terms [fit::pixel_capacitance $lcg $hcg 3.0]
    list {*}[in_ff $terms {c_fd cj_fd_bottom cj_fd_side c_fdx cj_fdx_bottom cj_fdx_side
                           c_sf_gate cj_cor}] [format %.4f [dict get $terms m_cor]]
} -result {0.2000 0.0500 0.3000 4.5000 0.1000 0.2000 3.1000 0.3800 0.3000}

test pixel-2 {the fit returns the sweeps' own C_FD in each mode} -body {
    set hcg [capacitance_sweep 0.2e-15 0.05e-15 0.3e-15 3.1e-15 0.38e-15]
    set lcg [capacitance_sweep 4.7e-15 0.15e-15 0.5e-15 3.1e-15 0.38e-15]
    set terms [dict merge [fit::pixel_capacitance $lcg $hcg 3.0] \
                   {sf_a 0.00503 sf_lambda 0 sf_vsd0 0.76 sf_vsd1 1.0}]
    set worst 0.0
    foreach table [list $lcg $hcg] joined {1 0} {
        foreach v [dict get $table fd] c [dict get $table c_follow] {
            set worst [expr {max($worst, abs([fit::c_fd $terms $v $joined] - $c))}]
        }
    }
    expr {$worst < 1e-19}
} -result 1

test pixel-3 {the modes swapped give a negative fdx} -body {
    set hcg [capacitance_sweep 0.2e-15 0.05e-15 0.3e-15 3.1e-15 0.38e-15]
    set lcg [capacitance_sweep 4.7e-15 0.15e-15 0.5e-15 3.1e-15 0.38e-15]
    in_ff [fit::pixel_capacitance $hcg $lcg 3.0] c_fdx
} -result -4.5000

test pixel-4 {an HCG sweep without its correction column fails} -body {
    set hcg [dict remove [capacitance_sweep 0.2e-15 0.05e-15 0.3e-15 3.1e-15 0.38e-15] c_cor]
    set lcg [capacitance_sweep 4.7e-15 0.15e-15 0.5e-15 3.1e-15 0.38e-15]
    fit::pixel_capacitance $lcg $hcg 3.0
} -returnCodes error -match glob -result {measure: no column 'c_cor'*}

test pixel-5 {the correction is read in HCG: 0.05 fF of fdx wiring to vdcg in LCG's column stays out} -body {
    set hcg [capacitance_sweep 0.2e-15 0.05e-15 0.3e-15 3.1e-15 0.38e-15]
    set lcg [capacitance_sweep 4.7e-15 0.15e-15 0.5e-15 3.1e-15 0.38e-15]
    dict set lcg c_cor [lmap c [dict get $lcg c_cor] {expr {$c + 0.05e-15}}]
    set terms [fit::pixel_capacitance $lcg $hcg 3.0]
    list {*}[in_ff $terms {c_fd c_fdx cj_cor}] [format %.4f [dict get $terms m_cor]]
} -result {0.2000 4.5000 0.3800 0.3000}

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
} -result {51 {}}

# -----------------------------------------------------------------------------
# Block-run files
# -----------------------------------------------------------------------------

test files-1 {a garbled value fails} -body {
    measure::read_figures [file join $cases model_limits_garbled.txt] {out_low out_high} "output limits"
} -returnCodes error -match glob -result {measure: * line 2 is not 'name = number'*}

test files-2 {a missing table fails} -body {
    fit::run_table [file join $cases no_such_model_cfd.txt]
} -returnCodes error -match glob -result {measure: no table at *}

test files-3 {a table with a failed measurement fails} -body {
    fit::run_table [file join $cases model_amp_failed.txt]
} -returnCodes error -match glob -result {fit: *model_amp_failed.txt holds a failed measurement}

test files-4 {a failed maximum fails, though -999 lies under any maximum} -body {
    measure::read_figures [file join $cases model_limits_failed.txt] {out_low out_high} "output limits"
} -returnCodes error -match glob -result {measure: *model_limits_failed.txt holds a failed measurement*}

test files-5 {a good table is read whole} -body {
    set table [fit::run_table [file join $cases table_good.txt]]
    list [llength [dict get $table v(out)]] [lindex [dict get $table v(col)] end]
} -result {3 2.200000e+00}

test files-6 {a value that is missing fails} -body {
    set path [file join $cases model_limits_short.txt]
    measure::read_figures $path {out_low out_high} "output limits"
} -returnCodes error -match glob -result {measure: * holds no out_high}

test files-7 {a value given twice fails} -body {
    set path [file join $cases model_limits_twice.txt]
    measure::read_figures $path {out_low out_high} "output limits"
} -returnCodes error -match glob -result {measure: * gives out_high 2 times}

test files-8 {the model bench reads every block-run file through the refusing readers} -body {
    set text [measure::read_lines [file join $here .. model model.tcl] "model bench"]
    list [llength [lsearch -all -regexp $text {measure::read_(table|values)}]] \
         [expr {[llength [lsearch -all -regexp $text {fit::run_table|measure::read_figures}]] >= 8}]
} -result {0 1}

test files-9 {a good figure file is read whole, names in any order} -body {
    set figures [measure::read_figures [file join $cases model_limits_twice.txt] out_low "output limits"]
    list [dict get $figures out_low] [dict size $figures]
} -result {0.0218 1}

test files-10 {a missing figure file fails and names what it held} -body {
    measure::read_figures [file join $cases no_such_limits.txt] out_high "output limits"
} -returnCodes error -match glob -result {measure: no output limits at *}

# -----------------------------------------------------------------------------
# Settling
# -----------------------------------------------------------------------------

# A step of size at t_step on a 1 ns grid to 3 us, through one lag or two in
# cascade.
proc step_record {t_step size taus} {
    set ts {}
    set ys {}
    lassign $taus first second
    for {set k 0} {$k <= 3000} {incr k} {
        set t [expr {$k * 1e-9}]
        set s [expr {$t - $t_step}]
        if {$s <= 0} {
            set response 0.0
        } elseif {$second eq {}} {
            set response [expr {1.0 - exp(-$s / $first)}]
        } else {
            set response [expr {1.0 - ($first * exp(-$s / $first) - $second * exp(-$s / $second))
                                / ($first - $second)}]
        }
        lappend ts $t
        lappend ys [expr {1.5 + $size * $response}]
    }
    list $ts $ys
}

test settle-1 {a first-order step gives its time constant} -body {
    lassign [step_record 1e-6 0.2 50e-9] ts ys
    format %.2f [expr {1e9 * [fit::mean_delay $ts $ys 1e-6 1.95e-6]}]
} -result 50.00

test settle-2 {a falling step gives the same time constant} -body {
    lassign [step_record 1e-6 -0.2 50e-9] ts ys
    format %.2f [expr {1e9 * [fit::mean_delay $ts $ys 1e-6 1.95e-6]}]
} -result 50.00

test settle-3 {two lags in cascade add} -body {
    lassign [step_record 1e-6 0.2 {40e-9 25e-9}] ts ys
    format %.2f [expr {1e9 * [fit::mean_delay $ts $ys 1e-6 1.95e-6]}]
} -result 65.00

test settle-4 {a flat record fails} -body {
    lassign [step_record 1e-6 0.0 50e-9] ts ys
    fit::mean_delay $ts $ys 1e-6 1.95e-6
} -returnCodes error -result {fit: no step at 1e-6}

test settle-5 {a window that ends before its step fails} -body {
    lassign [step_record 1e-6 0.2 50e-9] ts ys
    fit::mean_delay $ts $ys 1e-6 0.5e-6
} -returnCodes error -match glob -result {fit: settling window ends at 0.5e-6, before its step*}

# A gain record as model_amp writes it: the column falls through a 40 ns
# source, out rises through it and the amplifier's own lag.
proc amplifier_record {lag} {
    lassign [step_record 1e-6 -0.2 40e-9] ts cols
    lassign [step_record 1e-6 0.2 [list 40e-9 $lag]] ts outs
    dict create time $ts v(col) $cols v(out) $outs
}

test lag-1 {the amplifier's lag is out's mean delay less the column's} -body {
    format %.2f [expr {1e9 * [fit::amplifier_lag [list [amplifier_record 26.7e-9]] 1e-6 0.95e-6]}]
} -result 26.70

test lag-2 {the slower gain sets the lag, in either order} -body {
    set fast [amplifier_record 20e-9]
    set slow [amplifier_record 30e-9]
    list [format %.2f [expr {1e9 * [fit::amplifier_lag [list $fast $slow] 1e-6 0.95e-6]}]] \
         [format %.2f [expr {1e9 * [fit::amplifier_lag [list $slow $fast] 1e-6 0.95e-6]}]]
} -result {30.00 30.00}

test lag-3 {an output that leads its column fails} -body {
    set record [amplifier_record 26.7e-9]
    dict set record v(col) [lindex [step_record 1e-6 -0.2 {40e-9 30e-9}] 1]
    dict set record v(out) [lindex [step_record 1e-6 0.2 40e-9] 1]
    fit::amplifier_lag [list $record] 1e-6 0.95e-6
} -returnCodes error -result {fit: out leads the column at the step at 1e-6}

test lag-4 {no records fail} -body {
    fit::amplifier_lag {} 1e-6 0.95e-6
} -returnCodes error -result {fit: amplifier lag needs records and steps}

# -----------------------------------------------------------------------------
# Row timing and overexposure
# -----------------------------------------------------------------------------

# A row run record on a 1 ns grid to 9 us, with the edges of model_row.sp:
# rst falls at 3 us and its line reaches 0 V 100 ns later; amp_rst falls at
# 4.5 us; tx is high from 5 to 6 us and its line falls from 6.1 to 6.4 us;
# dcg falls at dcg_fall and its line from 3.0 V to 0 V over 300 ns.
# After each line is off the column settles with tau from final + lag. The
# overexposed row recovers from below its final level.
namespace eval row {
    variable rst_off [expr {100e-9 * (1.0 - 0.05 / 3.3)}]
    variable tx_off  [expr {0.4e-6 - 300e-9 * 0.05 / 3.3}]
}

proc row::command {t edges} {
    set level 1.2
    foreach {edge after} $edges {
        if {$t >= $edge + 1e-9} {
            set level $after
        } elseif {$t > $edge - 1e-9} {
            set level [expr {$level + ($after - $level) * ($t - $edge + 1e-9) / 2e-9}]
        }
    }
    return $level
}

proc row::line {t high start end} {
    if {$t <= $start} {
        return $high
    }
    if {$t >= $end} {
        return 0.0
    }
    expr {$high * ($end - $t) / ($end - $start)}
}

proc row::record {final lag tau {fd_end 1.43} {rst_ramp 100e-9} {dcg_fall 2.9e-6}} {
    variable tx_off
    set rst_line_off [expr {3e-6 + $rst_ramp * (1.0 - 0.05 / 3.3)}]
    set tx_line_off [expr {6e-6 + $tx_off}]
    set columns {time v(rst_l) v(tx_l) v(amp_rst_l) v(dcg_l) v(xdut.rst) v(xdut.tx) v(xdut.dcg)
                 v(xdut.xpix.fd) v(col)}
    foreach name $columns {
        set values($name) {}
    }
    for {set k 0} {$k <= 9000} {incr k} {
        set t [expr {$k * 1e-9}]
        if {$t < 3e-6} {
            set fd 1.5
            set col 2.2577
        } elseif {$t < $rst_line_off} {
            set fd 1.43
            set col 2.2577
        } elseif {$t < 5e-6} {
            set fd 1.43
            set col [expr {2.18555 + 0.07215 * exp(-($t - $rst_line_off) / 150e-9)}]
        } elseif {$t < $tx_line_off} {
            set fd $fd_end
            set col [expr {$final + $lag}]
        } else {
            set fd [expr {$fd_end < 0 ? $fd_end + 0.02 * (1.0 - exp(-($t - $tx_line_off) / 460e-9)) : $fd_end}]
            set col [expr {$final + $lag * exp(-($t - $tx_line_off) / $tau)}]
        }
        lappend values(time) $t
        lappend values(v(rst_l)) [command $t {3e-6 0}]
        lappend values(v(tx_l)) [command $t {0.5e-6 0 5e-6 1.2 6e-6 0}]
        lappend values(v(amp_rst_l)) [command $t {4.5e-6 0}]
        lappend values(v(dcg_l)) [command $t [list $dcg_fall 0]]
        lappend values(v(xdut.dcg)) [line $t 3.0 $dcg_fall [expr {$dcg_fall + 300e-9}]]
        lappend values(v(xdut.rst)) [line $t 3.3 3e-6 [expr {3e-6 + $rst_ramp}]]
        lappend values(v(xdut.tx)) [expr {$t < 0.5e-6 || ($t >= 5e-6) ? [line $t 3.3 6.1e-6 6.4e-6] : 0.0}]
        lappend values(v(xdut.xpix.fd)) $fd
        lappend values(v(col)) $col
    }
    set table [dict create]
    foreach name $columns {
        dict set table $name $values($name)
    }
    return $table
}

proc row::known {{dark_tau 150e-9} {full_tau 170e-9}} {
    list [record 2.18555 0.044 $dark_tau] [record 1.38875 0.0698 $full_tau 0.63] \
         [record 0.534 -0.11 460e-9 -0.25]
}

# The record is sampled every 1 ns, so a lag read between two samples is off
# by up to lag * 1 ns / tau; the tolerances below allow for that.
test row-1 {edges, lags and levels of a known row run} -body {
    set timing [fit::row_timing {*}[row::known] 1.45e-6]
    set rst_lag [expr {0.07215 * (1.0 - exp(-(1.5e-6 - $row::rst_off) / 150e-9))}]
    set sample_after [expr {1.45e-6 - $row::tx_off}]
    list [near [dict get $timing rst_off] $row::rst_off 0.01e-9] \
         [near [dict get $timing tx_off] $row::tx_off 0.01e-9] \
         [format %.4f [dict get $timing fd_reset]] \
         [near [dict get $timing rst_lag] $rst_lag 0.3e-3] \
         [near [dict get $timing tx_lag] 0.044 0.2e-3] \
         [near [dict get $timing tx_lag_slope] [expr {0.0258 / 0.7968}] 0.5e-3] \
         [near [dict get $timing tau_column] 170e-9 1e-9] \
         [near [dict get $timing fd_floor] [expr {-0.25 + 0.02 * (1.0 - exp(-$sample_after / 460e-9))}] 1e-6] \
         [near [dict get $timing col_floor] [expr {0.534 - 0.11 * exp(-$sample_after / 460e-9)}] 1e-6]
} -result {1 1 1.4300 1 1 1 1 1 1}

test row-2 {the slower row sets the column's lag, in either order} -body {
    set timing [fit::row_timing {*}[row::known 170e-9 150e-9] 1.45e-6]
    near [dict get $timing tau_column] 170e-9 1e-9
} -result 1

test row-3 {dark and full rows swapped fail} -body {
    lassign [row::known] dark full over
    fit::row_timing $full $dark $over 1.45e-6
} -returnCodes error -result {fit: the full row's column does not fall below the dark row's}

test row-4 {an overexposed row that stays above full scale fails} -body {
    lassign [row::known] dark full over
    fit::row_timing $dark $full $full 1.45e-6
} -returnCodes error -result {fit: the overexposed row's column does not fall below the full row's}

test row-5 {a tx line that never goes off fails} -body {
    lassign [row::known] dark full over
    dict set full v(xdut.tx) [lmap level [dict get $full v(xdut.tx)] {expr {$level + 0.1}}]
    fit::row_timing $dark $full $over 1.45e-6
} -returnCodes error -result {measure: no fall crossing of 0.05}

test row-6 {amp_rst falling before the rst line is off fails} -body {
    lassign [row::known] dark full over
    fit::row_timing [row::record 2.18555 0.044 150e-9 1.43 2e-6] $full $over 1.45e-6
} -returnCodes error -result {fit: amp_rst falls before the rst line is off in the row run}

# The rst line falls through 1.65 V 50 ns after its command, the dcg line
# through 1.5 V 150 ns after its own.
test halves-1 {line half times of a known row} -body {
    set halves [fit::line_halves [row::record 2.18555 0.044 150e-9]]
    list [format %.2f [expr {1e9 * [dict get $halves rst_half]}]] \
         [format %.2f [expr {1e9 * [dict get $halves dcg_half]}]]
} -result {50.00 150.00}

test halves-2 {each time is taken from its own command} -body {
    set halves [fit::line_halves [row::record 2.18555 0.044 150e-9 1.43 300e-9 3.05e-6]]
    list [format %.2f [expr {1e9 * [dict get $halves rst_half]}]] \
         [format %.2f [expr {1e9 * [dict get $halves dcg_half]}]]
} -result {150.00 150.00}

test halves-3 {a dcg line that never falls fails} -body {
    set record [row::record 2.18555 0.044 150e-9]
    dict set record v(xdut.dcg) [lrepeat [llength [dict get $record time]] 3.0]
    fit::line_halves $record
} -returnCodes error -result {measure: the line swings only from 3.0 to 3.0}

test halves-4 {a record without the dcg command fails} -body {
    fit::line_halves [dict remove [row::record 2.18555 0.044 150e-9] v(dcg_l)]
} -returnCodes error -match glob -result {measure: no column 'v(dcg_l)'*}

# -----------------------------------------------------------------------------
# Model in Icarus
# -----------------------------------------------------------------------------
# One row through model/row_tb.sv. model_known.params has 5 fF of linear
# C_FD (full scale 4 fC), a follower of gain 1 from 2.2 V at FD 1.4 V,
# gains of exactly 1, 2 and 4 with 20 mV of offset, tx_off 400 ns, a
# column lag of 0.04 V at tx_off and tau_column 150 ns, tau_amp 25 ns.

set model_dir [file join [makeDirectory model_runs] [pid]]
file mkdir $model_dir
set model_binary [file join $model_dir row_tb.vvp]
set compiled [expr {![catch {exec iverilog -g2012 -o $model_binary \
    [file join $here .. model row_tb.sv] [file join $here .. model saslin_column.sv] 2>@1} compile_log]}]

# Runs the row and returns its printed levels as a dict, or fails.
proc model_row {params args} {
    if {!$::compiled} {
        error "model: row_tb does not compile: $::compile_log"
    }
    set output [exec vvp -n $::model_binary +saslin_column=$params {*}$args 2>@1]
    set levels [dict create]
    foreach name {fd fdx col out sample settled reports} {
        if {![regexp "\n$name = (${measure::number})\n" "\n$output\n" -> value]} {
            error "model: no number for $name in:\n$output"
        }
        dict set levels $name $value
    }
    regexp {last report: ([^\n]*)} $output -> message
    dict set levels message $message
    dict set levels log $output
    return $levels
}

set known [file join $cases model_known.params]
set typical [file join $here .. model typical.params]

test model-1 {a sample 300 ns after the tx line is off carries the two lags} -body {
    set row [model_row $known +shs=6700]
    # 0.04 V of column lag through 150 ns and 25 ns in cascade
    set lag [expr {-0.04 * (150.0 * exp(-300.0 / 150.0) - 25.0 * exp(-300.0 / 25.0)) / 125.0}]
    list [near [expr {[dict get $row sample] - [dict get $row settled]}] $lag 10e-6] \
         [format %.6f [dict get $row settled]] [dict get $row reports]
} -result {1 1.020000 1}

test model-2 {the band is referred to the column: 2.4 mV at gain 4 is not reported} -body {
    set row [model_row $known +gain=4 +shs=7057]
    set lag [expr {-4 * 0.04 * 150.0 * exp(-657.0 / 150.0) / 125.0}]
    list [near [expr {[dict get $row sample] - [dict get $row settled]}] $lag 20e-6] \
         [dict get $row reports]
} -result {1 0}

test model-3 {a sample before the tx line is off is reported} -body {
    set row [model_row $known +shs=6300]
    list [dict get $row reports] [dict get $row message]
} -result {1 {sample taken 300.0 ns after the tx fall command, before the tx line is off (400.0 ns)}}

test model-4 {a sample at the row's own time is settled and not reported} -body {
    set row [model_row $known +charge=2e-15]
    list [format %.6f [dict get $row settled]] \
         [expr {abs([dict get $row sample] - [dict get $row settled]) < 0.1e-3}] \
         [dict get $row reports]
} -result {1.420000 1 0}

test model-5 {a sample 50 ns after amp_rst fell carries the offset's lag} -body {
    set row [model_row $known +release=7400 +tx_rise=9000 +tx_fall=9500]
    list [near [dict get $row sample] [expr {1.0 + 0.02 * (1.0 - exp(-50.0 / 25.0))}] 10e-6] \
         [dict get $row reports] [string match "sample -2.707 mV from its settled level*" \
                                       [dict get $row message]]
} -result {1 1 1}

test model-6 {three and nine times full scale stop at the floors} -body {
    set rows [list [model_row $known +charge=12e-15] [model_row $known +charge=36e-15]]
    lmap row $rows {
        list [format %.4f [dict get $row fd]] [format %.3f [dict get $row col]] \
             [format %.4f [dict get $row settled]] [dict get $row reports]
    }
} -result {{-0.2500 0.600 2.6200 0} {-0.2500 0.600 2.6200 0}}

test model-7 {full scale at gain 4 stops at the output limit} -body {
    set row [model_row $known +charge=4e-15 +gain=4]
    list [format %.4f [dict get $row sample]] [format %.4f [dict get $row out]]
} -result {3.3000 3.3000}

# The overexposed charges are taken from the typical parameters, not fixed:
# C_FD in the low conversion gain mode is what a 1 fC row shows at FD, and
# q_floor the charge that takes FD from its reset level to its floor.
proc typical_charges {params} {
    set parameters [fit::read_parameters $params]
    set small [model_row $params +charge=1e-15]
    set c_fd [expr {1e-15 / ([dict get $parameters fd_reset] - [dict get $small fd])}]
    set q_floor [expr {$c_fd * ([dict get $parameters fd_reset] - [dict get $parameters fd_floor])}]
    # the charge that swings the gain-4 output one and a half times its headroom
    set q_gain4 [expr {1.5 * $c_fd * ([dict get $parameters out_high] - [dict get $parameters out_reset])
                       / [dict get $parameters gain4]}]
    list $parameters $q_floor $q_gain4
}

test model-8 {three and nine times the floor charge at the typical corner are finite and clipped} -body {
    lassign [typical_charges $typical] parameters q_floor
    set results {}
    foreach multiple {3 9} gain {1 4} {
        set row [model_row $typical +charge=[expr {$multiple * $q_floor}] +gain=$gain]
        lappend results [expr {[dict get $row fd] == [format %.9f [dict get $parameters fd_floor]]}] \
            [expr {[dict get $row sample] >= [dict get $parameters out_low]
                   && [dict get $row sample] <= [dict get $parameters out_high]}]
    }
    set results
} -result {1 1 1 1}

test model-9 {past full scale at gain 4 the typical sample stops at the output limit, inside the rails} -body {
    lassign [typical_charges $typical] parameters q_floor q_gain4
    set row [model_row $typical +charge=$q_gain4 +gain=4]
    list [expr {$q_gain4 < $q_floor}] \
         [expr {[dict get $row sample] == [format %.9f [dict get $parameters out_high]]}] \
         [expr {[dict get $row sample] > 0.0 && [dict get $row sample] < 3.3 + 1e-3}]
} -result {1 1 1}

test model-10 {an enable that leaves in amplify moves out by C (col - vref) up} -body {
    set row [model_row $known +gain=2 +move=6500 +moved_gain=1]
    list [format %.4f [dict get $row settled]] [dict get $row reports] [dict get $row message]
} -result {2.2200 1 {en_g2 en_g4 moved to 00 with amp_rst low, out moves by 1.2000 V}}

test model-11 {an enable that joins in amplify moves out by C (vref - col) down} -body {
    set row [model_row $known +charge=2.5e-15 +move=6500 +moved_gain=2]
    list [format %.4f [dict get $row settled]] [dict get $row reports] [dict get $row message]
} -result {0.8200 1 {en_g2 en_g4 moved to 10 with amp_rst low, out moves by -0.7000 V}}

test model-12 {a photo current that is not a number is reported, levels stay finite} -body {
    set row [model_row $known +nan_current]
    list [format %.4f [dict get $row fd]] [dict get $row reports]
} -result {1.4000 1}

test model-13 {a missing parameter file fails} -body {
    model_row [file join $cases no_such.params]
} -returnCodes error -match glob -result {*cannot open*}

foreach {name case fault} {
    14 model_garbled.params {*gives fd_floor as*}
    15 model_twice.params   {*gives tau_amp twice*}
    16 model_missing.params {*holds no tau_amp*}
    17 model_floor.params   {*fd_floor -0.8 V lies outside the junction model*}
} {
    test model-$name "a bad parameter file fails: $case" -body {
        model_row [file join $cases $case]
    } -returnCodes error -match glob -result $fault
}

# -----------------------------------------------------------------------------
# Model in HCG
# -----------------------------------------------------------------------------
# model_known.params puts 1 fF of the 5 fF on FD alone, so 0.3 fC moves FD
# by 0.3 V from its HCG reset level of 1.3 V. tx_lag_hcg is 0.1 V plus 0.025
# of the swing and tau_column_hcg 300 ns. rst_half is 165 ns and dcg_half
# 200 ns, so dcg must fall more than 35 ns before rst.

test hcg-1 {an HCG row moves FD five times as far, its sample carries the HCG lag} -body {
    set lcg [model_row $known +charge=0.3e-15]
    set hcg [model_row $known +charge=0.3e-15 +hcg +dcg_fall=1900 +rst_fall=2000]
    set lag [expr {-(0.1 + 0.025 * 0.3) * (300.0 * exp(-1050.0 / 300.0) - 25.0 * exp(-1050.0 / 25.0)) / 275.0}]
    list [format %.4f [dict get $lcg fd]] [format %.4f [dict get $hcg fd]] \
         [format %.4f [dict get $lcg settled]] [format %.4f [dict get $hcg settled]] \
         [near [expr {[dict get $hcg sample] - [dict get $hcg settled]}] $lag 0.1e-3] \
         [dict get $hcg reports] [string match "sample -3.* mV from its settled level*" [dict get $hcg message]]
} -result {1.3400 1.0000 1.0800 1.3200 1 1 1}

test hcg-2 {dcg 20 ns before rst leaves RST off first and is reported, 100 ns is not} -body {
    set close [model_row $known +hcg +dcg_fall=1980 +rst_fall=2000]
    set apart [model_row $known +hcg +dcg_fall=1900 +rst_fall=2000]
    list [string match "*rst fell 20.0 ns after dcg, so RST went off before DG (35.0 ns needed)*" \
              [dict get $close log]] \
         [string match "*RST went off before DG*" [dict get $apart log]]
} -result {1 0}

test hcg-3 {dcg falling after rst is reported} -body {
    set row [model_row $known +hcg +dcg_fall=3050]
    string match "*dcg fell with rst low, so DG's channel charge stays on FD*" [dict get $row log]
} -result 1

test hcg-4 {an HCG reset leaves FD at its own level, an LCG one at the LCG level} -body {
    list [format %.4f [dict get [model_row $known +hcg] fd]] [format %.4f [dict get [model_row $known] fd]]
} -result {1.3000 1.4000}

test hcg-5 {dcg rising with rst low joins FD and fdx at their shared level} -body {
    set row [model_row $known +charge=0.3e-15 +hcg +dcg_rise=6500]
    list [format %.4f [dict get $row fd]] [format %.4f [dict get $row fdx]] \
         [string match "*dcg rose with rst low, FD and fdx share their charge at 1.3200 V*" [dict get $row log]]
} -result {1.3200 1.3200 1}

test hcg-6 {a full-scale HCG row at the typical corner stays inside the rails at gain 4} -body {
    set parameters [fit::read_parameters $typical]
    set row [model_row $typical +charge=0.6e-15 +gain=4 +hcg]
    list [expr {[dict get $row fd] < [dict get $parameters fd_reset_hcg] - 0.5}] \
         [expr {[dict get $row sample] >= [dict get $parameters out_low]
                && [dict get $row sample] <= [dict get $parameters out_high]}]
} -result {1 1}

test hcg-7 {an overexposed HCG row stops at the HCG floor} -body {
    set row [model_row $known +charge=3e-15 +hcg +shs=8450]
    list [format %.4f [dict get $row fd]] [format %.3f [dict get $row col]]
} -result {-0.2500 0.600}

cleanupTests
