#!/usr/bin/env tclsh
# =============================================================================
# chain.tcl  FD-to-output gain error of each row, dcg against rst
# =============================================================================

source [file join [file dirname [file normalize [info script]]] measure.tcl]

# rows: start, gain, HCG, charge window inside the transfer step
set rows {
    {4.25e-6  1 0 8.35e-6  9.15e-6}
    {12.25e-6 2 0 16.35e-6 17.15e-6}
    {20.25e-6 4 0 24.35e-6 25.15e-6}
    {28.25e-6 1 0 32.35e-6 33.15e-6}
    {36.25e-6 4 1 40.35e-6 41.15e-6}
    {44.25e-6 4 0 48.35e-6 49.15e-6}
}
set row_length 8e-6

set table [measure::read_table [file join $env(SIGNOFF_DIR) chain.txt]]
set times  [measure::column $table time]
set output [measure::column $table v(out)]
set fd     [measure::column $table v(xdut.xpix.fd)]
set tx     [measure::column $table v(xdut.tx)]
set shs    [measure::column $table v(shs_l)]
set rst    [measure::column $table v(xdut.rst)]
set dcg    [measure::column $table v(xdut.dcg)]

set tx_half  [expr {[tcl::mathfunc::max {*}$tx] / 2.0}]
set shs_half [expr {[tcl::mathfunc::max {*}$shs] / 2.0}]
set dcg_half [measure::half_swing $dcg]
set errors {}
set slopes {}
set number 0
foreach row $rows {
    lassign $row start gain hcg charge_on charge_off
    set end [expr {$start + $row_length}]
    incr number

    # sequencer edges of this row
    set tx_rise [measure::cross_time $times $tx $tx_half rise $start]

    # tx must stay low from row start until the transfer step, 4 us in,
    # or the photodiode is drained before it is read
    if {$tx_rise - $start < 3.9e-6} {
        error "chain: row $number raises tx [expr {($tx_rise - $start) * 1e6}] us after start, before Transfer"
    }
    set tx_fall [measure::cross_time $times $tx $tx_half fall $tx_rise]
    set shs_rise [measure::cross_time $times $shs $shs_half rise $tx_fall]
    set shs_fall [measure::cross_time $times $shs $shs_half fall $shs_rise]
    if {$charge_on < $tx_rise || $charge_off > $tx_fall} {
        error "chain: row $number charge window lies outside the tx pulse"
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
    lappend slopes $slope
    puts [format "row%d_gain = %d" $number $gain]
    puts [format "row%d_hcg = %d" $number $hcg]
    if {$hcg} {
        puts [format "row%d_dcg_lead_ns = %.1f" $number [expr {1e9 * ($rst_fall - $dcg_fall)}]]
    }
    puts [format "row%d_fd_step_v = %.4f" $number $fd_step]
    puts [format "row%d_out_step_v = %.4f" $number [expr {$out_sig - $out_ref}]]
    puts [format "row%d_error_pct = %.3f" $number $error]
    puts [format "row%d_ref_slope_mv_per_us = %.3f" $number [expr {$slope * 1e-3}]]
}

puts [format "ref_slope_mv_per_us = %.3f" [expr {[measure::worst_abs $slopes] * 1e-3}]]
puts [format "gain_error_pct = %.3f" [measure::worst_abs $errors]]
