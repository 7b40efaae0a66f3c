#!/usr/bin/env tclsh
# =============================================================================
# chain.tcl  FD-to-output gain error of each row, dcg against rst
# =============================================================================
# Each row is found in the record from the rises of the sel command, which
# the sequencer raises at row start and drops at Release. A row lasts until
# the next row starts, which must come one row length of its mode later, as
# the row timing sets it; the last row lasts its mode's row length. The
# photodiode's charge window is read from its current in the record.

set here [file dirname [file normalize [info script]]]
source [file join $here measure.tcl]
source [file join $here row_timing.tcl]

# rows of the bench in order: gain and HCG
set rows {
    {1 0}
    {2 0}
    {4 0}
    {1 0}
    {4 1}
    {4 0}
}

set timing [row_timing::read [file join $here .. rtl row_timing.svh]]
set clock [expr {1e-9 * [row_timing::get $timing CLOCK_NS]}]
set transfer_start [expr {$clock * ([row_timing::get $timing FD_RESET_CLOCKS]
    + [row_timing::get $timing SETTLE_CLOCKS] + [row_timing::get $timing SAMPLE_CLOCKS])}]

set table [measure::read_table [file join $env(SIGNOFF_DIR) chain.txt]]
set times  [measure::column $table time]
set output [measure::column $table v(out)]
set fd     [measure::column $table v(xdut.xpix.fd)]
set tx     [measure::column $table v(xdut.tx)]
set shs    [measure::column $table v(shs_l)]
set rst    [measure::column $table v(xdut.rst)]
set dcg    [measure::column $table v(xdut.dcg)]
set sel    [measure::column $table v(sel_l)]
set charge [measure::column $table @isig\[current\]]

# Every crossing of level in the given direction, in order.
proc crossings {ts ys level direction} {
    set found {}
    set after -1e99
    while {![catch {measure::cross_time $ts $ys $level $direction $after} time]} {
        lappend found $time
        set index [lsearch -bisect -real $ts $time]
        if {$index + 1 >= [llength $ts]} {
            break
        }
        set after [lindex $ts [expr {$index + 1}]]
    }
    return $found
}

# Largest value of ys from start to end.
proc peak {ts ys start end} {
    set highest -1e99
    foreach t $ts y $ys {
        if {$t >= $start && $t <= $end && $y > $highest} {
            set highest $y
        }
    }
    return $highest
}

# row starts
set starts [crossings $times $sel [measure::half_swing $sel] rise]
if {[llength $starts] != [llength $rows]} {
    error "chain: the sel command rises [llength $starts] times, expected [llength $rows] rows"
}

set tx_half  [expr {[tcl::mathfunc::max {*}$tx] / 2.0}]
set shs_half [expr {[tcl::mathfunc::max {*}$shs] / 2.0}]
set dcg_half [measure::half_swing $dcg]
set errors {}
set hcg_errors {}
set slopes {}
set number 0
foreach row $rows start $starts next [lrange $starts 1 end] {
    lassign $row gain hcg
    incr number

    # the row lasts its mode's length, until the next row starts
    set length [row_timing::row_length $timing $hcg]
    if {$next ne {}} {
        if {abs($next - $start - $length) > $clock / 2.0} {
            error [format "chain: row %d lasts %.3f us, not the %.3f us of its mode" \
                       $number [expr {1e6 * ($next - $start)}] [expr {1e6 * $length}]]
        }
        set end $next
    } else {
        set end [expr {$start + $length}]
        if {$end > [lindex $times end]} {
            error "chain: the record ends before row $number does"
        }
    }

    # sequencer edges of this row
    set tx_rise [measure::cross_time $times $tx $tx_half rise $start]

    # tx must stay low from row start until the transfer step, or the
    # photodiode is drained before it is read
    if {$tx_rise - $start < $transfer_start - 2 * $clock} {
        error "chain: row $number raises tx [expr {($tx_rise - $start) * 1e6}] us after start, before Transfer"
    }
    set tx_fall [measure::cross_time $times $tx $tx_half fall $tx_rise]
    set shs_rise [measure::cross_time $times $shs $shs_half rise $tx_fall]
    set shs_fall [measure::cross_time $times $shs $shs_half fall $shs_rise]
    if {$shs_fall >= $end} {
        error "chain: row $number has no shs pulse before it ends"
    }

    # the photodiode's charge, from the first to the last point of its
    # current above 1 % of the row's peak, once and inside the tx pulse
    set charge_peak [peak $times $charge $start $end]
    if {$charge_peak <= 0} {
        error "chain: row $number gets no photodiode charge"
    }
    set charge_level [expr {0.01 * $charge_peak}]
    set charge_on [measure::cross_time $times $charge $charge_level rise $start]
    set charge_off [measure::cross_time $times $charge $charge_level fall $charge_on]
    if {$charge_on < $tx_rise || $charge_off > $tx_fall} {
        error "chain: row $number charge window lies outside the tx pulse"
    }
    if {![catch {measure::cross_time $times $charge $charge_level rise $charge_off} again]
        && $again < $end} {
        error "chain: row $number gets its charge in two windows"
    }

    # reference 50 ns before tx rises, signal in the middle of shs
    set reference [expr {$tx_rise - 50e-9}]
    set sample [expr {($shs_rise + $shs_fall) / 2.0}]

    # In an HCG row the dcg line must fall through half its swing before
    # the rst line does, and stay low until the sample. In an LCG row it
    # must stay high.
    set rst_fall [measure::half_fall $times $rst $start]
    if {$rst_fall >= $end} {
        error "chain: row $number has no rst fall"
    }
    if {$hcg} {
        set dcg_fall [measure::half_fall $times $dcg $start]
        if {$dcg_fall >= $rst_fall} {
            error "chain: row $number (HCG) has dcg falling [expr {1e9 * ($dcg_fall - $rst_fall)}] ns after rst"
        }
        if {![catch {measure::cross_time $times $dcg $dcg_half rise $dcg_fall} dcg_rise]
            && $dcg_rise < $sample} {
            error "chain: row $number (HCG) has dcg rising before the sample"
        }
    } else {
        foreach t $times level $dcg {
            if {$t >= $start && $t <= $end && $level <= $dcg_half} {
                error "chain: row $number (LCG) has dcg low at [expr {1e6 * $t}] us"
            }
        }
    }

    set fd_ref  [measure::value_at $times $fd $reference]
    set fd_sig  [measure::value_at $times $fd $sample]
    set out_ref [measure::value_at $times $output $reference]
    set out_sig [measure::value_at $times $output $sample]
    set fd_step [expr {$fd_ref - $fd_sig}]
    if {$fd_step < 0.05} {
        error "chain: row $number moves FD by only $fd_step V"
    }
    set error [measure::row_error_pct $fd_ref $fd_sig $out_ref $out_sig $gain]
    set slope [expr {($out_ref - [measure::value_at $times $output [expr {$reference - 50e-9}]]) / 50e-9}]
    lappend errors $error
    if {$hcg} {
        lappend hcg_errors $error
    }
    lappend slopes $slope
    puts [format "row%d_gain = %d" $number $gain]
    puts [format "row%d_hcg = %d" $number $hcg]
    puts [format "row%d_start_us = %.3f" $number [expr {1e6 * $start}]]
    puts [format "row%d_sample_us = %.3f" $number [expr {1e6 * ($sample - $start)}]]
    if {$hcg} {
        puts [format "row%d_dcg_lead_ns = %.1f" $number [expr {1e9 * ($rst_fall - $dcg_fall)}]]
    }
    puts [format "row%d_fd_step_v = %.4f" $number $fd_step]
    puts [format "row%d_out_step_v = %.4f" $number [expr {$out_sig - $out_ref}]]
    puts [format "row%d_error_pct = %.3f" $number $error]
    puts [format "row%d_ref_slope_mv_per_us = %.3f" $number [expr {$slope * 1e-3}]]
}

puts [format "ref_slope_mv_per_us = %.3f" [expr {[measure::worst_abs $slopes] * 1e-3}]]
puts [format "hcg_gain_error_pct = %.3f" [measure::worst_abs $hcg_errors]]
puts [format "gain_error_pct = %.3f" [measure::worst_abs $errors]]
