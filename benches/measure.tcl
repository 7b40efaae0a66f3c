# =============================================================================
# measure.tcl  shared waveform measurements of the saslin benches
# =============================================================================

package provide saslin::measure 1.0

namespace eval measure {
    namespace export *

    # a plain decimal or exponent, never nan or inf
    variable number {[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?}

    # what the decks preset before each meas, so a failed one leaves it
    variable failed -999
}

# -----------------------------------------------------------------------------
# Tables written by ngspice wrdata
# -----------------------------------------------------------------------------

# Lines of a file written by a run; what names the file in errors.
proc measure::read_lines {path what} {
    if {![file readable $path]} {
        error "measure: no $what at $path"
    }
    set channel [open $path r]
    set lines [split [string trim [read $channel]] "\n"]
    close $channel
    return $lines
}

# Reads a file written with wr_singlescale and wr_vecnames set. Returns a dict
# of column name to list of values; every row must have every column.
proc measure::read_table {path} {
    set lines [read_lines $path table]
    if {[llength $lines] < 2} {
        error "measure: $path holds no data rows"
    }
    set names [regexp -all -inline {\S+} [lindex $lines 0]]
    if {[llength $names] == 0} {
        error "measure: $path has no header"
    }
    set table [dict create]
    foreach name $names {
        dict set table $name {}
    }
    set row 1
    foreach line [lrange $lines 1 end] {
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] != [llength $names]} {
            error "measure: $path row $row has [llength $fields] fields, expected [llength $names]"
        }
        foreach name $names value $fields {
            if {![regexp "^${measure::number}\$" $value]} {
                error "measure: $path row $row: '$value' is not a number"
            }
            dict lappend table $name $value
        }
        incr row
    }
    return $table
}

# Writes columns in the layout read_table reads: a header of names, then one
# row per value. columns is a list of name and value-list pairs.
proc measure::write_table {path columns} {
    if {[llength $columns] == 0 || [llength $columns] % 2 != 0} {
        error "measure: write_table needs name and values pairs"
    }
    set names [dict keys $columns]
    set count [llength [lindex $columns 1]]
    if {$count == 0} {
        error "measure: no rows to write to $path"
    }
    foreach name $names {
        if {[llength [dict get $columns $name]] != $count} {
            error "measure: column '$name' has [llength [dict get $columns $name]] values, expected $count"
        }
    }
    set channel [open $path w]
    puts $channel [join $names " "]
    for {set row 0} {$row < $count} {incr row} {
        set fields {}
        foreach name $names {
            lappend fields [format %.8e [lindex [dict get $columns $name] $row]]
        }
        puts $channel [join $fields " "]
    }
    close $channel
}

proc measure::column {table name} {
    if {![dict exists $table $name]} {
        error "measure: no column '$name' (have [dict keys $table])"
    }
    return [dict get $table $name]
}

# -----------------------------------------------------------------------------
# Straight-line fit and nonlinearity
# -----------------------------------------------------------------------------

proc measure::fit_line {xs ys} {
    set count [llength $xs]
    if {$count != [llength $ys]} {
        error "measure: fit over $count x and [llength $ys] y values"
    }
    if {$count < 3} {
        error "measure: fit needs at least 3 points, got $count"
    }
    set sx 0.0; set sy 0.0; set sxx 0.0; set sxy 0.0
    foreach x $xs y $ys {
        set sx  [expr {$sx + $x}]
        set sy  [expr {$sy + $y}]
        set sxx [expr {$sxx + $x * $x}]
        set sxy [expr {$sxy + $x * $y}]
    }
    set denominator [expr {$count * $sxx - $sx * $sx}]
    if {$denominator == 0} {
        error "measure: fit over a single x value"
    }
    set slope [expr {($count * $sxy - $sx * $sy) / $denominator}]
    set intercept [expr {($sy - $slope * $sx) / $count}]
    return [list $slope $intercept]
}

# Residual of each point from the least-squares line, in % of the span of
# the line over the xs.
proc measure::residuals_pct {xs ys} {
    lassign [fit_line $xs $ys] slope intercept
    set xmin [tcl::mathfunc::min {*}$xs]
    set xmax [tcl::mathfunc::max {*}$xs]
    set span [expr {abs($slope * ($xmax - $xmin))}]
    if {$span == 0} {
        error "measure: the fitted line has no span"
    }
    set residuals {}
    foreach x $xs y $ys {
        lappend residuals [expr {100.0 * ($y - ($slope * $x + $intercept)) / $span}]
    }
    return $residuals
}

# Largest residual from the least-squares line, in % of the fitted span.
proc measure::nonlinearity_pct {xs ys} {
    set worst 0.0
    foreach residual [residuals_pct $xs $ys] {
        if {abs($residual) > $worst} {
            set worst [expr {abs($residual)}]
        }
    }
    return $worst
}

# -----------------------------------------------------------------------------
# Crossings and settling
# -----------------------------------------------------------------------------

# First time after start where ys crosses level in the given direction
# (rise or fall), linearly interpolated.
proc measure::cross_time {ts ys level direction {start -1e99}} {
    if {$direction ni {rise fall}} {
        error "measure: direction must be rise or fall, not '$direction'"
    }
    set previous_t {}
    foreach t $ts y $ys {
        if {$t < $start} {
            continue
        }
        if {$previous_t ne {}} {
            set crossed [expr {$direction eq "rise"
                ? ($previous_y < $level && $y >= $level)
                : ($previous_y > $level && $y <= $level)}]
            if {$crossed} {
                return [expr {$previous_t + ($level - $previous_y)
                    * ($t - $previous_t) / ($y - $previous_y)}]
            }
        }
        set previous_t $t
        set previous_y $y
    }
    error "measure: no $direction crossing of $level"
}

# Half the swing of a row line over its record, the midpoint of its
# highest and lowest levels. A line that never falls below half its highest
# level has no swing to cross, so noise can't pass for an edge.
proc measure::half_swing {ys} {
    if {[llength $ys] == 0} {
        error "measure: an empty record has no swing"
    }
    set high [tcl::mathfunc::max {*}$ys]
    set low [tcl::mathfunc::min {*}$ys]
    if {$high <= 0 || $high - $low < 0.5 * $high} {
        error "measure: the line swings only from $low to $high"
    }
    return [expr {0.5 * ($high + $low)}]
}

# First time after start where a line falls through half its swing.
proc measure::half_fall {ts ys start} {
    return [cross_time $ts $ys [half_swing $ys] fall $start]
}

# Time from t0 to the last exit from a band of +/- band around the final
# value (the last sample), interpolated between the samples either side.
proc measure::settle_time {ts ys t0 band} {
    set count [llength $ts]
    if {$count != [llength $ys] || $count < 2} {
        error "measure: settling needs matching records of two or more points"
    }
    if {$band <= 0} {
        error "measure: settling band must be positive"
    }
    if {$t0 < [lindex $ts 0] || $t0 >= [lindex $ts end]} {
        error "measure: step time $t0 lies outside the record"
    }
    set final [lindex $ys end]
    set last_outside -1
    for {set index 0} {$index < $count} {incr index} {
        if {[lindex $ts $index] >= $t0 && abs([lindex $ys $index] - $final) > $band} {
            set last_outside $index
        }
    }
    if {$last_outside < 0} {
        return 0.0
    }
    if {$last_outside == $count - 1} {
        error "measure: the record ends outside the band"
    }
    set t1 [lindex $ts $last_outside]
    set t2 [lindex $ts [expr {$last_outside + 1}]]
    set e1 [expr {abs([lindex $ys $last_outside] - $final)}]
    set e2 [expr {abs([lindex $ys [expr {$last_outside + 1}]] - $final)}]
    set exit_time [expr {$t1 + ($e1 - $band) * ($t2 - $t1) / ($e1 - $e2)}]
    return [expr {$exit_time - $t0}]
}

# Value at a time, linearly interpolated between the samples either side.
proc measure::value_at {ts ys time} {
    set index [lsearch -bisect -real $ts $time]
    set last [expr {[llength $ts] - 1}]
    if {$index == $last && $last > 0 && $time == [lindex $ts end]} {
        return [lindex $ys end]
    }
    if {$index < 0 || $index >= $last} {
        error "measure: $time lies outside the record"
    }
    set t1 [lindex $ts $index]
    set t2 [lindex $ts [expr {$index + 1}]]
    set y1 [lindex $ys $index]
    set y2 [lindex $ys [expr {$index + 1}]]
    return [expr {$y1 + ($y2 - $y1) * ($time - $t1) / ($t2 - $t1)}]
}

# Overshoot in % of a step, from the value at t0 (before the step) to the
# value at t1 (settled): the largest excursion beyond the t1 value, in the
# direction of the step, between the two. A response that never passes its
# final value gives 0.
proc measure::overshoot_pct {ts ys t0 t1} {
    set count [llength $ts]
    if {$count != [llength $ys] || $count < 2} {
        error "measure: overshoot needs matching records of two or more points"
    }
    if {$t1 <= $t0} {
        error "measure: settled time $t1 is not after step time $t0"
    }
    set initial [value_at $ts $ys $t0]
    set final [value_at $ts $ys $t1]
    set step [expr {$final - $initial}]
    if {$step == 0} {
        error "measure: no step between $t0 and $t1"
    }
    set direction [expr {$step > 0 ? 1.0 : -1.0}]
    set worst 0.0
    foreach t $ts y $ys {
        if {$t >= $t0 && $t <= $t1} {
            set beyond [expr {$direction * ($y - $final)}]
            if {$beyond > $worst} {
                set worst $beyond
            }
        }
    }
    return [expr {100.0 * $worst / abs($step)}]
}

# -----------------------------------------------------------------------------
# Gain error of an inverting stage
# -----------------------------------------------------------------------------

# Signed error in % of the output step against gain times the input step.
# The input must fall and the output rise.
proc measure::gain_error_pct {in_before in_after out_before out_after gain} {
    set input_step [expr {$in_before - $in_after}]
    set output_step [expr {$out_after - $out_before}]
    if {$input_step <= 0} {
        error "measure: the input step does not fall ($in_before to $in_after)"
    }
    if {$output_step <= 0} {
        error "measure: the output does not rise ($out_before to $out_after), stage not inverting"
    }
    return [expr {100.0 * ($output_step / ($gain * $input_step) - 1.0)}]
}

# Size of the error in % of a readout row: the output rises by gain times
# the FD fall.
proc measure::row_error_pct {fd_reference fd_signal out_reference out_signal gain} {
    if {$fd_reference <= $fd_signal} {
        error "measure: FD does not fall ($fd_reference to $fd_signal)"
    }
    return [expr {abs([gain_error_pct $fd_reference $fd_signal \
                           $out_reference $out_signal $gain])}]
}

# -----------------------------------------------------------------------------
# Loop gain
# -----------------------------------------------------------------------------

# Phase margin in degrees from a loop-gain record T(f) (real and imaginary
# parts), taken where |T| first falls through 1. The phase is unwrapped from
# the lowest frequency, where a negative-feedback loop has T near +A0.
proc measure::phase_margin {freqs reals imaginaries} {
    set count [llength $freqs]
    if {$count < 2 || $count != [llength $reals] || $count != [llength $imaginaries]} {
        error "measure: loop record needs matching f, re and im lists"
    }
    set pi [expr {acos(-1)}]
    set previous {}
    foreach f $freqs re $reals im $imaginaries {
        set magnitude [expr {hypot($re, $im)}]
        set phase [expr {atan2($im, $re) * 180.0 / $pi}]
        if {$previous eq {}} {
            if {$magnitude <= 1.0} {
                error "measure: loop gain is not above 1 at the first frequency"
            }
            if {abs($phase) > 90.0} {
                error "measure: loop gain at the first frequency is not positive (phase $phase deg)"
            }
        } else {
            lassign $previous f0 m0 p0
            while {$phase - $p0 > 180.0} { set phase [expr {$phase - 360.0}] }
            while {$phase - $p0 < -180.0} { set phase [expr {$phase + 360.0}] }
            if {$m0 > 1.0 && $magnitude <= 1.0} {
                set share [expr {log10($m0) / (log10($m0) - log10($magnitude))}]
                set crossing_phase [expr {$p0 + $share * ($phase - $p0)}]
                set crossing_f [expr {pow(10, log10($f0) + $share * (log10($f) - log10($f0)))}]
                return [list [expr {180.0 + $crossing_phase}] $crossing_f]
            }
        }
        set previous [list $f $magnitude $phase]
    }
    error "measure: loop gain never falls through 1"
}

# -----------------------------------------------------------------------------
# Worst of several
# -----------------------------------------------------------------------------

proc measure::worst_abs {values} {
    if {[llength $values] == 0} {
        error "measure: no values to pick the worst from"
    }
    set worst [lindex $values 0]
    foreach value $values {
        if {abs($value) > abs($worst)} {
            set worst $value
        }
    }
    return $worst
}

# -----------------------------------------------------------------------------
# Noise contributions
# -----------------------------------------------------------------------------

# Reads 'name = number' lines, as ngspice's print writes them to a file.
# Returns a dict of name to its list of values, since a name may come twice.
proc measure::read_values {path what} {
    set values [dict create]
    set row 0
    foreach line [read_lines $path $what] {
        incr row
        if {[string trim $line] eq ""} {
            continue
        }
        if {![regexp "^\\s*(\\S+)\\s*=\\s*(${measure::number})\\s*\$" $line -> name value]} {
            error "measure: $path line $row is not 'name = number': $line"
        }
        dict lappend values $name $value
    }
    return $values
}

# Reads the figures a run printed to a file, one 'name = number' line each,
# and returns a dict of the names asked for. A name that is missing, given
# twice or still at the preset failure value fails, whatever side of a
# limit -999 lies on. what names the file in errors.
proc measure::read_figures {path names {what "figure record"}} {
    set values [read_values $path $what]
    set figures [dict create]
    foreach name $names {
        if {![dict exists $values $name]} {
            error "measure: $path holds no $name"
        }
        set found [dict get $values $name]
        if {[llength $found] != 1} {
            error "measure: $path gives $name [llength $found] times"
        }
        if {[lindex $found 0] == $measure::failed} {
            error "measure: $path holds a failed measurement of $name"
        }
        dict set figures $name [lindex $found 0]
    }
    return $figures
}

# Reads an ngspice 'print all' dump of an integrated-noise plot. The MOS
# models print some names twice.
proc measure::read_noise_parts {path} {
    set parts [read_values $path "noise dump"]
    if {![dict exists $parts onoise_total]} {
        error "measure: $path holds no onoise_total"
    }
    return $parts
}

# Splits the output noise between the sources whose name matches pattern
# and all others. Only leaf entries are summed, because a device's own total
# is printed beside its components and does not always agree with them. The
# parts must add up to onoise_total within 2 %. Returns {total in out}, rms.
proc measure::noise_split {parts pattern} {
    set total [lindex [dict get $parts onoise_total] 0]
    set names {}
    foreach name [dict keys $parts] {
        if {[string match onoise_total_* $name]} {
            lappend names $name
        }
    }
    if {[llength $names] == 0} {
        error "measure: no noise contributions beside onoise_total"
    }
    set inside 0.0
    set outside 0.0
    foreach name $names {
        set children [lsearch -all -glob $names "${name}_*"]
        if {[llength $children] > 0} {
            continue
        }
        set square 0.0
        foreach value [dict get $parts $name] {
            set square [expr {$square + $value * $value}]
        }
        if {[string match $pattern [string range $name 13 end]]} {
            set inside [expr {$inside + $square}]
        } else {
            set outside [expr {$outside + $square}]
        }
    }
    set sum [expr {sqrt($inside + $outside)}]
    if {$total <= 0 || abs($sum / $total - 1.0) > 0.02} {
        error "measure: noise parts add up to $sum, total is $total"
    }
    return [list $total [expr {sqrt($inside)}] [expr {sqrt($outside)}]]
}
