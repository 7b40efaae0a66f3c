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

    # built-in potential of the correction junction, from the kit's dpantenna
    # area card (dparea vj); its grading is fitted
    variable phi_correction 0.6628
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

# The correction junction from its own current, against FD:
#   C_cor(V) = cj_cor (1 + (vdcg - V) / phi_cor) ^ -m_cor
# Over a volt or so of reverse bias phi and m trade off against each other,
# so phi_cor is the kit's and ln C_cor is fitted as a line in
# ln(1 + (vdcg - V) / phi_cor).
proc fit::correction {levels c_cors vdcg} {
    variable phi_correction
    set count [check_lengths correction $levels $c_cors]
    if {$count < 5} {
        error "fit: correction sweep has $count points, needs 5"
    }
    set rows {}
    set logs {}
    foreach level $levels c_cor $c_cors {
        set bias [expr {1.0 + ($vdcg - $level) / $phi_correction}]
        if {$c_cor <= 0 || $bias <= 1.0} {
            error "fit: correction point ($level V, $c_cor F) is not a reverse-biased junction"
        }
        lappend rows [list 1.0 [expr {-log($bias)}]]
        lappend logs [expr {log($c_cor)}]
    }
    lassign [least_squares $rows $logs] log_cj m_cor
    if {$m_cor <= 0 || $m_cor >= 1} {
        error "fit: correction grading $m_cor lies outside 0 to 1"
    }
    return [dict create cj_cor [expr {exp($log_cj)}] phi_cor $phi_correction \
                m_cor $m_cor vdcg $vdcg]
}

proc fit::c_correction {parameters v_fd} {
    dict with parameters {
        return [expr {$cj_cor * (1.0 + ($vdcg - $v_fd) / $phi_cor) ** (-$m_cor)}]
    }
}

# The follower's gate-source capacitance, from C_FD with the follower
# working (c_follow), with its column held quiet (c_held) and the
# follower's AC gain: (c_held - c_follow) / gain, the mean over the sweep.
proc fit::gate {c_follows c_helds gains} {
    check_lengths gate $c_follows $c_helds $gains
    set gates {}
    foreach c_follow $c_follows c_held $c_helds gain $gains {
        if {$c_follow <= 0 || $c_held <= $c_follow || $gain <= 0 || $gain >= 1} {
            error "fit: capacitance point ($c_follow, $c_held, $gain) is not physical"
        }
        lappend gates [expr {($c_held - $c_follow) / $gain}]
    }
    return [mean $gates]
}

# C_FD with the follower working, less the follower's bootstrapped share
# c_sf_gate (1 - gain) and the correction junction, fitted as a constant
# plus bottom and sidewall junction terms. The working reading is fitted,
# not the held one, because the gate-source capacitance moves a little with
# FD and the follower takes that movement away with the rest of it.
# Returns c_const, cj_bottom and cj_side.
proc fit::capacitance {levels c_follows gains c_sf_gate correction} {
    variable junctions
    set count [check_lengths capacitance $levels $c_follows $gains]
    if {$count < 5} {
        error "fit: capacitance sweep has $count points, needs 5"
    }
    set rows {}
    set rests {}
    dict with junctions {}
    foreach level $levels c_follow $c_follows gain $gains {
        lappend rows [list 1.0 \
            [expr {(1.0 + $level / $phi_bottom) ** (-$m_bottom)}] \
            [expr {(1.0 + $level / $phi_side) ** (-$m_side)}]]
        lappend rests [expr {$c_follow - $c_sf_gate * (1.0 - $gain)
                             - [c_correction $correction $level]}]
    }
    lassign [least_squares $rows $rests] c_const cj_bottom cj_side
    return [dict create c_const $c_const cj_bottom $cj_bottom cj_side $cj_side]
}

# Both modes from model_pixel's two sweeps, each a table with the columns
# fd, c_follow, c_held, gain_ac and c_cor. HCG is FD alone; what LCG adds
# is fdx, joined to FD through DG. fdx's junction terms also take up the
# small voltage dependence of DG's channel and of the capacitor, so they
# need not match the sizes of its diffusions. The correction is FD's
# capacitance to vdcg read in HCG, where fdx sits at vrst behind DG, so
# that fdx's own wiring to vdcg stays in fdx's terms.
proc fit::pixel_capacitance {lcg hcg vdcg} {
    variable junctions
    set correction [correction [measure::column $hcg fd] [measure::column $hcg c_cor] $vdcg]
    set c_sf_gate [gate \
        [concat [measure::column $lcg c_follow] [measure::column $hcg c_follow]] \
        [concat [measure::column $lcg c_held] [measure::column $hcg c_held]] \
        [concat [measure::column $lcg gain_ac] [measure::column $hcg gain_ac]]]
    set joined [capacitance [measure::column $lcg fd] [measure::column $lcg c_follow] \
                    [measure::column $lcg gain_ac] $c_sf_gate $correction]
    set alone [capacitance [measure::column $hcg fd] [measure::column $hcg c_follow] \
                   [measure::column $hcg gain_ac] $c_sf_gate $correction]
    set result [dict merge $junctions $correction [dict create c_sf_gate $c_sf_gate]]
    foreach {name fd_name fdx_name} {
        c_const   c_fd         c_fdx
        cj_bottom cj_fd_bottom cj_fdx_bottom
        cj_side   cj_fd_side   cj_fdx_side
    } {
        dict set result $fd_name [dict get $alone $name]
        dict set result $fdx_name [expr {[dict get $joined $name] - [dict get $alone $name]}]
    }
    return $result
}

# C_FD at a level, with fdx joined (LCG) or not (HCG).
proc fit::c_fd {parameters v_fd {joined 1}} {
    set gain [follower_gain $parameters $v_fd]
    set correction [c_correction $parameters $v_fd]
    dict with parameters {
        set bottom [expr {(1.0 + $v_fd / $phi_bottom) ** (-$m_bottom)}]
        set side [expr {(1.0 + $v_fd / $phi_side) ** (-$m_side)}]
        set c [expr {$c_fd + $cj_fd_bottom * $bottom + $cj_fd_side * $side
                     + $correction + $c_sf_gate * (1.0 - $gain)}]
        if {$joined} {
            set c [expr {$c + $c_fdx + $cj_fdx_bottom * $bottom + $cj_fdx_side * $side}]
        }
        return $c
    }
}

# Charge that takes FD from v_high down to v_low, Simpson's rule on 64
# steps as the model takes it.
proc fit::fd_charge {parameters v_low v_high {joined 1}} {
    set steps 64
    set step [expr {($v_high - $v_low) / $steps}]
    set sum [expr {[c_fd $parameters $v_low $joined] + [c_fd $parameters $v_high $joined]}]
    for {set k 1} {$k < $steps} {incr k} {
        set weight [expr {$k % 2 ? 4.0 : 2.0}]
        set sum [expr {$sum + $weight * [c_fd $parameters [expr {$v_low + $k * $step}] $joined]}]
    }
    return [expr {$sum * $step / 3.0}]
}

# -----------------------------------------------------------------------------
# Charge transfer
# -----------------------------------------------------------------------------

# From model_transfer's rows of one mode, a table with the columns charge,
# fd_start and fd_end: the charge that a transfer leaves off FD, on pd and
# in TX's channel, against FD's level after it. FD's own charge is read
# through the model's C_FD, so that the model moves FD exactly as far as
# the rows do. With x = reference - fd_end,
#   kept = kept_offset + kept_slope x + kept_curve x^2
# In a dark row pd gives FD some of its own charge, which makes kept_offset
# negative.
# Each step must leave a share of its charge off FD that lies between 0
# and 1, or the rows are not a transfer.
proc fit::transfer {table parameters joined reference} {
    set charges [measure::column $table charge]
    set starts [measure::column $table fd_start]
    set ends [measure::column $table fd_end]
    set count [check_lengths transfer $charges $starts $ends]
    if {$count < 4} {
        error "fit: transfer has $count rows, needs 4"
    }
    set rows {}
    set kepts {}
    foreach charge $charges start $starts end $ends {
        set kept [expr {$charge - [fd_charge $parameters $end $start $joined]}]
        set x [expr {$reference - $end}]
        lappend rows [list 1.0 $x [expr {$x * $x}]]
        lappend kepts $kept
    }
    set order [lsort -real -indices $charges]
    foreach previous [lrange $order 0 end-1] next [lrange $order 1 end] {
        set added [expr {[lindex $charges $next] - [lindex $charges $previous]}]
        if {$added <= 0} {
            error "fit: transfer gives the charge [lindex $charges $next] twice"
        }
        set share [expr {([lindex $kepts $next] - [lindex $kepts $previous]) / $added}]
        if {$share <= 0 || $share >= 1} {
            error [format "fit: transfer leaves %.3g of the charge between %.4g and %.4g fC off FD" \
                       $share [expr {1e15 * [lindex $charges $previous]}] [expr {1e15 * [lindex $charges $next]}]]
        }
    }
    lassign [least_squares $rows $kepts] offset slope curve
    return [dict create kept_offset $offset kept_slope $slope kept_curve $curve]
}

# Charge left off FD by a transfer that ends at v_fd, in LCG or HCG.
proc fit::kept_charge {parameters v_fd {joined 1}} {
    set suffix [expr {$joined ? "" : "_hcg"}]
    set x [expr {[dict get $parameters fd_reset$suffix] - $v_fd}]
    return [expr {[dict get $parameters kept_offset$suffix] + [dict get $parameters kept_slope$suffix] * $x
                  + [dict get $parameters kept_curve$suffix] * $x * $x}]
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
# Block-run files
# -----------------------------------------------------------------------------

# A deck leaves -999 where its meas failed, and -999 is a number to
# measure::read_table, so every block-run table goes through run_table.
# Figure files go through measure::read_figures, which refuses it itself.
proc fit::refuse_failed {path values} {
    foreach value $values {
        if {$value == $measure::failed} {
            error "fit: $path holds a failed measurement"
        }
    }
}

proc fit::run_table {path} {
    set table [measure::read_table $path]
    dict for {name values} $table {
        refuse_failed $path $values
    }
    return $table
}

# -----------------------------------------------------------------------------
# Settling
# -----------------------------------------------------------------------------

# Mean delay of the response to a step at t_step: the area between the
# record and its value at t_end, over the size of the step. A first-order
# response gives its time constant, and the delays of stages in cascade add.
proc fit::mean_delay {ts ys t_step t_end} {
    check_lengths "settling record" $ts $ys
    if {$t_end <= $t_step} {
        error "fit: settling window ends at $t_end, before its step at $t_step"
    }
    set start [measure::value_at $ts $ys $t_step]
    set final [measure::value_at $ts $ys $t_end]
    set size [expr {$final - $start}]
    if {$size == 0} {
        error "fit: no step at $t_step"
    }
    set area 0.0
    set previous_t $t_step
    set previous_y $start
    foreach t $ts y $ys {
        if {$t <= $t_step} {
            continue
        }
        if {$t >= $t_end} {
            set t $t_end
            set y $final
        }
        set area [expr {$area + 0.5 * ($t - $previous_t)
                        * (2.0 * $final - $y - $previous_y)}]
        set previous_t $t
        set previous_y $y
        if {$t == $t_end} {
            break
        }
    }
    return [expr {$area / $size}]
}

# The amplifier's first-order lag: for each column step, the mean delay of
# out less that of the column, which takes out the bench's 20 kOhm source.
# records holds one table per gain. Every step starts at one of steps and
# is settled window later, and the slowest step sets the lag.
proc fit::amplifier_lag {records steps window} {
    if {[llength $records] == 0 || [llength $steps] == 0} {
        error "fit: amplifier lag needs records and steps"
    }
    set worst {}
    foreach record $records {
        set ts [measure::column $record time]
        set cols [measure::column $record v(col)]
        set outs [measure::column $record v(out)]
        foreach step $steps {
            set t_end [expr {$step + $window}]
            set lag [expr {[mean_delay $ts $outs $step $t_end]
                           - [mean_delay $ts $cols $step $t_end]}]
            if {$lag <= 0} {
                error "fit: out leads the column at the step at $step"
            }
            if {$worst eq {} || $lag > $worst} {
                set worst $lag
            }
        }
    }
    return $worst
}

# -----------------------------------------------------------------------------
# Row timing and overexposure
# -----------------------------------------------------------------------------

# Row lines count as off below this level.
namespace eval fit {
    variable line_off 0.05
}

# Time of a command edge: the first crossing of half the record's highest
# level, in the given direction, after start.
proc fit::command_edge {ts levels direction {start -1e99}} {
    set half [expr {0.5 * [tcl::mathfunc::max {*}$levels]}]
    return [measure::cross_time $ts $levels $half $direction $start]
}

# From the row run: rows with no charge (dark), about full scale (full) and
# far beyond it (over), each a table with the commands v(rst_l), v(tx_l) and
# v(amp_rst_l), the row lines v(xdut.rst) and v(xdut.tx), v(xdut.xpix.fd)
# and v(col). The records end long after the column has settled. Every
# time is counted from its command:
#   rst_off, tx_off    row line below line_off after its fall command
#   fd_reset           FD when amp_rst falls
#   rst_lag            column at rst_off less its level when amp_rst falls
#   tx_lag             column at tx_off less its final level, no charge
#   tx_lag_slope       change of tx_lag per volt of column swing
#   tau_column         mean delay of the column after tx_off, slower row
#   fd_floor,
#   col_floor          FD and column of the overexposed row, sample_delay
#                      after the tx fall command
proc fit::row_timing {dark full over sample_delay} {
    variable line_off
    set result [dict create]
    set lags {}
    set finals {}
    set taus {}
    foreach name {dark full over} {
        set table [set $name]
        set ts [measure::column $table time]
        set cols [measure::column $table v(col)]
        set fds [measure::column $table v(xdut.xpix.fd)]
        set tx_commands [measure::column $table v(tx_l)]
        set transfer [command_edge $ts $tx_commands rise]
        set tx_command [command_edge $ts $tx_commands fall $transfer]
        set tx_line_off [measure::cross_time $ts [measure::column $table v(xdut.tx)]                              $line_off fall $tx_command]
        set t_end [lindex $ts end-1]

        if {$name eq "dark"} {
            set rst_command [command_edge $ts [measure::column $table v(rst_l)] fall]
            set rst_line_off [measure::cross_time $ts [measure::column $table v(xdut.rst)]                                   $line_off fall $rst_command]
            set release [command_edge $ts [measure::column $table v(amp_rst_l)] fall]
            if {$release <= $rst_line_off} {
                error "fit: amp_rst falls before the rst line is off in the row run"
            }
            dict set result rst_off [expr {$rst_line_off - $rst_command}]
            dict set result fd_reset [measure::value_at $ts $fds $release]
            dict set result rst_lag [expr {[measure::value_at $ts $cols $rst_line_off]
                                           - [measure::value_at $ts $cols $release]}]
            dict set result tx_off [expr {$tx_line_off - $tx_command}]
        }
        if {$name eq "over"} {
            set sample [expr {$tx_command + $sample_delay}]
            dict set result fd_floor [measure::value_at $ts $fds $sample]
            dict set result col_floor [measure::value_at $ts $cols $sample]
            continue
        }
        set final [measure::value_at $ts $cols $t_end]
        lappend lags [expr {[measure::value_at $ts $cols $tx_line_off] - $final}]
        lappend finals $final
        lappend taus [mean_delay $ts $cols $tx_line_off $t_end]
    }

    lassign $lags dark_lag full_lag
    lassign $finals dark_final full_final
    set swing [expr {$dark_final - $full_final}]
    if {$swing <= 0} {
        error "fit: the full row's column does not fall below the dark row's"
    }
    if {[dict get $result col_floor] >= $full_final} {
        error "fit: the overexposed row's column does not fall below the full row's"
    }
    dict set result tx_lag $dark_lag
    dict set result tx_lag_slope [expr {($full_lag - $dark_lag) / $swing}]
    dict set result tau_column [tcl::mathfunc::max {*}$taus]
    return $result
}

# From the HCG dark row: the time from each of the rst and dcg fall
# commands to its row line's half swing. The model holds a row where dcg's
# line does not get there first as one whose DG leaves its channel charge
# on FD.
proc fit::line_halves {dark} {
    set ts [measure::column $dark time]
    set result [dict create]
    foreach line {rst dcg} {
        set command [command_edge $ts [measure::column $dark v(${line}_l)] fall]
        set crossing [measure::half_fall $ts [measure::column $dark v(xdut.$line)] $command]
        dict set result ${line}_half [expr {$crossing - $command}]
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

# Full scale of the model against the transistors', in % of theirs: the
# swings at the grid's largest charge.
proc fit::full_scale_pct {charges model_swings transistor_swings} {
    set count [check_lengths "full scale" $charges $model_swings $transistor_swings]
    if {$count == 0} {
        error "fit: full scale of an empty grid"
    }
    set top [lindex [lsort -real -decreasing -indices $charges] 0]
    set model [lindex $model_swings $top]
    set transistor [lindex $transistor_swings $top]
    if {$transistor <= 0} {
        error "fit: the transistors' full scale is $transistor V"
    }
    return [expr {100.0 * abs($model - $transistor) / $transistor}]
}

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
