# =============================================================================
# fit.tcl  model parameters from block runs, model against transistors
# =============================================================================

package provide saslin::fit 1.0

namespace eval fit {
    namespace export *

    # junction potential and grading of the hv NMOS diffusions, from the kit's
    # model card (vbirbot, pbot and vbirsti, psti)
    variable junctions {
        phi_bottom 0.74373
        m_bottom   0.27424
        phi_side   1.597
        m_side     0.16571
    }
}

# -----------------------------------------------------------------------------
# Linear least squares
# -----------------------------------------------------------------------------

# Coefficients c that minimise |A c - y|, where rows holds one list of
# basis values per point. Normal equations, solved by Gaussian elimination
# with partial pivoting.
proc fit::least_squares {rows ys} {
    set count [llength $rows]
    if {$count != [llength $ys]} {
        error "fit: $count rows against [llength $ys] values"
    }
    set size [llength [lindex $rows 0]]
    if {$size == 0 || $count < $size + 1} {
        error "fit: $count points can't fit $size coefficients with a residual"
    }
    for {set i 0} {$i < $size} {incr i} {
        for {set j 0} {$j <= $size} {incr j} {
            set normal($i,$j) 0.0
        }
    }
    foreach row $rows y $ys {
        if {[llength $row] != $size} {
            error "fit: a row has [llength $row] basis values, expected $size"
        }
        for {set i 0} {$i < $size} {incr i} {
            set a [lindex $row $i]
            for {set j 0} {$j < $size} {incr j} {
                set normal($i,$j) [expr {$normal($i,$j) + $a * [lindex $row $j]}]
            }
            set normal($i,$size) [expr {$normal($i,$size) + $a * $y}]
        }
    }

    # elimination
    for {set k 0} {$k < $size} {incr k} {
        set pivot $k
        for {set i [expr {$k + 1}]} {$i < $size} {incr i} {
            if {abs($normal($i,$k)) > abs($normal($pivot,$k))} {
                set pivot $i
            }
        }
        if {$normal($pivot,$k) == 0} {
            error "fit: the basis functions are not independent"
        }
        if {$pivot != $k} {
            for {set j 0} {$j <= $size} {incr j} {
                set swap $normal($k,$j)
                set normal($k,$j) $normal($pivot,$j)
                set normal($pivot,$j) $swap
            }
        }
        for {set i [expr {$k + 1}]} {$i < $size} {incr i} {
            set factor [expr {$normal($i,$k) / $normal($k,$k)}]
            for {set j $k} {$j <= $size} {incr j} {
                set normal($i,$j) [expr {$normal($i,$j) - $factor * $normal($k,$j)}]
            }
        }
    }

    # back substitution
    set coefficients [lrepeat $size 0.0]
    for {set i [expr {$size - 1}]} {$i >= 0} {incr i -1} {
        set sum $normal($i,$size)
        for {set j [expr {$i + 1}]} {$j < $size} {incr j} {
            set sum [expr {$sum - $normal($i,$j) * [lindex $coefficients $j]}]
        }
        lset coefficients $i [expr {$sum / $normal($i,$i)}]
    }
    return $coefficients
}

proc fit::check_lengths {what args} {
    set count [llength [lindex $args 0]]
    foreach list $args {
        if {[llength $list] != $count} {
            error "fit: $what lists differ in length"
        }
    }
    return $count
}

proc fit::mean {values} {
    if {[llength $values] == 0} {
        error "fit: mean of nothing"
    }
    return [expr {[tcl::mathop::+ {*}$values] / double([llength $values])}]
}

# -----------------------------------------------------------------------------
# Follower
# -----------------------------------------------------------------------------

# From a DC sweep of FD with the column and the follower's drain, the terms
# of G = 1 / (1 + a / sqrt(1 + lambda v_sd)), where v_sd = vsd0 + vsd1 v_fd.
# The gain at each inner point is the central difference; 1 / (1/G - 1)^2
# is then a straight line in v_sd.
proc fit::follower {fds cols drains} {
    set count [check_lengths follower $fds $cols $drains]
    if {$count < 5} {
        error "fit: follower sweep has $count points, needs 5"
    }
    set rows {}
    set inverse_squares {}
    set levels {}
    set source_drains {}
    for {set i 1} {$i < $count - 1} {incr i} {
        set run [expr {[lindex $fds [expr {$i + 1}]] - [lindex $fds [expr {$i - 1}]]}]
        if {$run <= 0} {
            error "fit: follower sweep does not rise in FD at point $i"
        }
        set gain [expr {([lindex $cols [expr {$i + 1}]] - [lindex $cols [expr {$i - 1}]]) / $run}]
        if {$gain <= 0 || $gain >= 1} {
            error "fit: follower gain $gain at point $i is outside 0 to 1"
        }
        set v_sd [expr {[lindex $cols $i] - [lindex $drains $i]}]
        lappend rows [list 1.0 $v_sd]
        lappend inverse_squares [expr {1.0 / (1.0 / $gain - 1.0) ** 2}]
        lappend levels [lindex $fds $i]
        lappend source_drains $v_sd
    }
    lassign [least_squares $rows $inverse_squares] p q
    if {$p <= 0 || 1 + $q / $p * [tcl::mathfunc::min {*}$source_drains] <= 0} {
        error "fit: follower gain does not follow the channel-length term (p $p, q $q)"
    }
    set line_rows {}
    foreach level $levels {
        lappend line_rows [list 1.0 $level]
    }
    lassign [least_squares $line_rows $source_drains] vsd0 vsd1
    return [dict create sf_a [expr {1.0 / sqrt($p)}] sf_lambda [expr {$q / $p}] \
                sf_vsd0 $vsd0 sf_vsd1 $vsd1]
}

proc fit::follower_gain {parameters v_fd} {
    dict with parameters {
        set v_sd [expr {$sf_vsd0 + $sf_vsd1 * $v_fd}]
        return [expr {1.0 / (1.0 + $sf_a / sqrt(1.0 + $sf_lambda * $v_sd))}]
    }
}

# -----------------------------------------------------------------------------
# FD capacitance
# -----------------------------------------------------------------------------

# From C_FD with the follower working (c_follow), with its column held quiet
# (c_held) and the follower's AC gain, each against FD: the bootstrapped
# gate-source capacitance is (c_held - c_follow) / gain, and what is left
# is fitted as a constant plus bottom and sidewall junction terms.
proc fit::capacitance {levels c_follows c_helds gains} {
    variable junctions
    set count [check_lengths capacitance $levels $c_follows $c_helds $gains]
    if {$count < 5} {
        error "fit: capacitance sweep has $count points, needs 5"
    }
    set gates {}
    foreach c_follow $c_follows c_held $c_helds gain $gains {
        if {$c_follow <= 0 || $c_held <= $c_follow || $gain <= 0 || $gain >= 1} {
            error "fit: capacitance point ($c_follow, $c_held, $gain) is not physical"
        }
        lappend gates [expr {($c_held - $c_follow) / $gain}]
    }
    set c_sf_gate [mean $gates]

    set rows {}
    set rests {}
    dict with junctions {}
    foreach level $levels c_held $c_helds {
        lappend rows [list 1.0 \
            [expr {(1.0 + $level / $phi_bottom) ** (-$m_bottom)}] \
            [expr {(1.0 + $level / $phi_side) ** (-$m_side)}]]
        lappend rests [expr {$c_held - $c_sf_gate}]
    }
    lassign [least_squares $rows $rests] c_const cj_bottom cj_side
    return [dict merge $junctions [dict create c_sf_gate $c_sf_gate \
                c_const $c_const cj_bottom $cj_bottom cj_side $cj_side]]
}

proc fit::c_fd {parameters v_fd} {
    set gain [follower_gain $parameters $v_fd]
    dict with parameters {
        return [expr {$c_const
            + $cj_bottom * (1.0 + $v_fd / $phi_bottom) ** (-$m_bottom)
            + $cj_side * (1.0 + $v_fd / $phi_side) ** (-$m_side)
            + $c_sf_gate * (1.0 - $gain)}]
    }
}

# -----------------------------------------------------------------------------
# Amplifier
# -----------------------------------------------------------------------------

# From a staircase at each gain setting: the first point is read in reset,
# the rest after release, as the column falls. Returns out_reset and, per
# setting, the slope of out against the column's fall and the offset of the
# line's start from out_reset.
proc fit::amplifier {settings cols outs} {
    check_lengths amplifier $settings $cols $outs
    foreach setting $settings {
        if {$setting ni {1 2 4}} {
            error "fit: amplifier gain setting '$setting' is not 1, 2 or 4"
        }
    }
    set result [dict create]
    set resets {}
    foreach setting {1 2 4} {
        set points [lsearch -all $settings $setting]
        if {[llength $points] < 4} {
            error "fit: gain $setting has [llength $points] points, needs 4"
        }
        lappend resets [lindex $outs [lindex $points 0]]
        set start [lindex $cols [lindex $points 1]]
        set rows {}
        set ys {}
        foreach point [lrange $points 1 end] {
            lappend rows [list 1.0 [expr {$start - [lindex $cols $point]}]]
            lappend ys [lindex $outs $point]
        }
        lassign [least_squares $rows $ys] intercept slope
        if {$slope <= 0} {
            error "fit: gain $setting has slope $slope, the stage does not invert"
        }
        dict set result gain$setting $slope
        dict set result intercept$setting $intercept
    }
    set out_reset [mean $resets]
    dict set result out_reset $out_reset
    foreach setting {1 2 4} {
        dict set result offset$setting [expr {[dict get $result intercept$setting] - $out_reset}]
        dict unset result intercept$setting
    }
    return $result
}

# -----------------------------------------------------------------------------
# Parameter file
# -----------------------------------------------------------------------------

# Reads a parameter file as the model bench writes it: comment lines that
# start with '#', then 'name = number' lines, each name once.
proc fit::read_parameters {path} {
    set parameters [dict create]
    set row 0
    foreach line [measure::read_lines $path "parameter file"] {
        incr row
        if {[string match "#*" [string trim $line]]} {
            continue
        }
        if {![regexp "^\\s*(\\w+)\\s*=\\s*(${measure::number})\\s*\$" $line -> name value]} {
            error "fit: $path line $row is not 'name = number': $line"
        }
        if {[dict exists $parameters $name]} {
            error "fit: $path gives $name twice"
        }
        dict set parameters $name $value
    }
    if {[dict size $parameters] == 0} {
        error "fit: $path holds no parameter"
    }
    return $parameters
}

# -----------------------------------------------------------------------------
# Nonlinearity curves
# -----------------------------------------------------------------------------

# Largest difference of two nonlinearity curves on one charge grid.
proc fit::agreement_pct {charges model_swings transistor_swings} {
    check_lengths agreement $charges $model_swings $transistor_swings
    set worst 0.0
    foreach model [measure::residuals_pct $charges $model_swings] \
            transistor [measure::residuals_pct $charges $transistor_swings] {
        set difference [expr {abs($model - $transistor)}]
        if {$difference > $worst} {
            set worst $difference
        }
    }
    return $worst
}
