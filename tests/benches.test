# =============================================================================
# benches.test  post scripts on known and failed records
# =============================================================================

package require tcltest
namespace import ::tcltest::*

set root [file normalize [file join [file dirname [info script]] ..]]
set cases [file join $root tests cases]

# Runs a bench's post script on case files copied into a fresh run folder
# under the names the deck writes. Returns the exit status and the output.
proc post {script files} {
    global root cases env
    set folder [makeDirectory run_[clock clicks]]
    foreach {case name} $files {
        file copy [file join $cases $case] [file join $folder $name]
    }
    set env(SIGNOFF_DIR) $folder
    set status [catch {exec tclsh [file join $root benches $script] 2>@1} output]
    removeDirectory [file tail $folder]
    return [list $status $output]
}

# Value of one figure in a script's output, or an error if it is absent.
proc figure {output name} {
    if {![regexp -line "^$name = (\\S+)\$" $output -> value]} {
        error "no $name in: $output"
    }
    return $value
}

# -----------------------------------------------------------------------------
# supply
# -----------------------------------------------------------------------------

test supply-1 {a current of -71.144 uA reads 71.144 uA} -body {
    lassign [post supply.tcl {supply_good.txt supply.txt}] status output
    list $status [figure $output column_ua]
} -result {0 71.144}

test supply-2 {a failed meas prints no figure} -body {
    lassign [post supply.tcl {supply_failed.txt supply.txt}] status output
    list $status [regexp {column_ua =} $output]
} -result {1 0}

test supply-3 {a current into vdd fails} -body {
    lindex [post supply.tcl {supply_sign.txt supply.txt}] 0
} -result 1

test supply-4 {no record fails} -body {
    lindex [post supply.tcl {}] 0
} -result 1

# -----------------------------------------------------------------------------
# level_cross
# -----------------------------------------------------------------------------

test level-1 {the slowest edge is taken when it comes last} -body {
    figure [lindex [post level_cross.tcl {level_cross_last.txt level_cross.txt}] 1] delay_ns
} -result 2.5126

test level-2 {the slowest edge is taken when it comes first} -body {
    figure [lindex [post level_cross.tcl {level_cross_first.txt level_cross.txt}] 1] delay_ns
} -result 2.5126

test level-3 {a failed meas prints no delay} -body {
    lassign [post level_cross.tcl {level_cross_failed.txt level_cross.txt}] status output
    list $status [regexp {delay_ns =} $output]
} -result {1 0}

test level-4 {a missing edge fails} -body {
    lindex [post level_cross.tcl {level_cross_missing.txt level_cross.txt}] 0
} -result 1

# -----------------------------------------------------------------------------
# row_driver
# -----------------------------------------------------------------------------

test row-driver-1 {peak, rise, slope and turn-off of a known record} -body {
    set output [lindex [post row_driver.tcl {row_driver_good.txt row_driver.txt}] 1]
    lmap name {overshoot_v rise_ns fall_slope_v_per_us off_us} {figure $output $name}
} -result {0.0033 4.200 10.008 0.3271}

test row-driver-2 {a failed peak prints no figure} -body {
    lassign [post row_driver.tcl {row_driver_failed.txt row_driver.txt}] status output
    list $status [regexp {overshoot_v =} $output]
} -result {1 0}

test row-driver-3 {swapped fall crossings fail} -body {
    lindex [post row_driver.tcl {row_driver_swapped.txt row_driver.txt}] 0
} -result 1

# -----------------------------------------------------------------------------
# noise
# -----------------------------------------------------------------------------

test noise-post-1 {totals referred to FD add in quadrature} -body {
    set output [lindex [post noise.tcl {noise_values_good.txt noise_values.txt
        noise_parts_good.txt noise_reset_parts.txt noise_parts_good.txt noise_amplify_parts.txt}] 1]
    lmap name {reset_uv amplify_uv fd_noise_uv dynamic_range_db} {figure $output $name}
} -result {153.34 117.45 193.15 72.344}

test noise-post-2 {a total that was never set prints no figure} -body {
    lassign [post noise.tcl {noise_values_garbled.txt noise_values.txt
        noise_parts_good.txt noise_reset_parts.txt noise_parts_good.txt noise_amplify_parts.txt}] status output
    list $status [regexp {fd_noise_uv =} $output]
} -result {1 0}

test noise-post-3 {a gain of zero fails} -body {
    lindex [post noise.tcl {noise_values_no_gain.txt noise_values.txt
        noise_parts_good.txt noise_reset_parts.txt noise_parts_good.txt noise_amplify_parts.txt}] 0
} -result 1

# -----------------------------------------------------------------------------
# charge_nl
# -----------------------------------------------------------------------------

test charge-1 {a bow of 0.2 % of full scale reads 0.12 %, with C_FD and tx edges} -body {
    set output [lindex [post charge_nl.tcl {charge_nl_bowed.txt charge_nl.txt
        charge_nl_tx_good.txt charge_nl_tx.txt charge_nl_mode_lcg.txt charge_nl_mode.txt}] 1]
    lmap name {nonlinearity_pct cfd_ff fd_reset_v tx_rise_ns tx_fall_slope_v_per_us tx_off_us} {
        figure $output $name
    }
} -result {0.1200 5.500 1.4500 3.200 10.023 0.3271}

test charge-2 {a failed FD meas prints no nonlinearity} -body {
    lassign [post charge_nl.tcl {charge_nl_failed.txt charge_nl.txt
        charge_nl_tx_good.txt charge_nl_tx.txt charge_nl_mode_lcg.txt charge_nl_mode.txt}] status output
    list $status [regexp {nonlinearity_pct =} $output]
} -result {1 0}

test charge-3 {a failed tx meas fails the bench} -body {
    lindex [post charge_nl.tcl {charge_nl_bowed.txt charge_nl.txt
        charge_nl_tx_failed.txt charge_nl_tx.txt charge_nl_mode_lcg.txt charge_nl_mode.txt}] 0
} -result 1

test charge-4 {an LCG record read as HCG fails its 0.6 V swing} -body {
    lassign [post charge_nl.tcl {charge_nl_bowed.txt charge_nl.txt
        charge_nl_tx_good.txt charge_nl_tx.txt charge_nl_mode_hcg.txt charge_nl_mode.txt}] status output
    list $status [string match "*not 0.6 V*" $output]
} -result {1 1}

test charge-5 {a record without its mode fails} -body {
    lindex [post charge_nl.tcl {charge_nl_bowed.txt charge_nl.txt
        charge_nl_tx_good.txt charge_nl_tx.txt}] 0
} -result 1

test charge-6 {a swing of neither mode fails} -body {
    lassign [post charge_nl.tcl {charge_nl_bowed.txt charge_nl.txt
        charge_nl_tx_good.txt charge_nl_tx.txt charge_nl_mode_odd.txt charge_nl_mode.txt}] status output
    list $status [string match "*neither*" $output]
} -result {1 1}

# -----------------------------------------------------------------------------
# pixel_wiring
# -----------------------------------------------------------------------------

# Runs the pixel wiring bench on a case netlist.
proc wiring {case} {
    global root cases env
    set env(SIGNOFF_NETLIST) [file join $cases $case]
    set status [catch {exec tclsh [file join $root benches pixel_wiring.tcl] 2>@1} output]
    unset env(SIGNOFF_NETLIST)
    return [list $status $output]
}

test wiring-1 {couplings in either net order, continued lines and other cells} -body {
    lassign [wiring pixel_wiring_known.spice] status output
    concat $status [lmap name {fd_rst_ff fd_dcg_ff fd_sel_ff fd_col_ff fd_wiring_ff
                               fdx_sel_ff fdx_wiring_ff lcg_sel_ff} {
        figure $output $name
    }]
} -result {0 0.0100 0.0200 0.0040 0.2000 0.7840 0.0040 1.0540 0.0080}

test wiring-2 {a capacitor that is not a number fails} -body {
    lassign [wiring pixel_wiring_garbled.spice] status output
    list $status [regexp {fd_rst_ff =} $output]
} -result {1 0}

test wiring-3 {a netlist without the pixel fails} -body {
    lindex [wiring pixel_wiring_no_pixel.spice] 0
} -result 1

test wiring-4 {a pixel without fdx fails} -body {
    lassign [wiring pixel_wiring_no_fdx.spice] status output
    list $status [string match "*no wiring on fdx*" $output]
} -result {1 1}

test wiring-5 {a missing netlist fails} -body {
    lindex [wiring pixel_wiring_absent.spice] 0
} -result 1

# -----------------------------------------------------------------------------
# Benches that read tables: a failed run leaves none, or a broken one
# -----------------------------------------------------------------------------

foreach {script table} {
    chain.tcl      chain.txt
    amp_step.tcl   amp_step.txt
    sf_twin.tcl    sf_pmos.txt
    startup.tcl    startup.txt
    ota_loop.tcl   ota_loop.txt
    small_step.tcl small_step.txt
} {
    test missing-$script "$script fails without its table" -body {
        lindex [post $script {}] 0
    } -result 1

    test garbled-$script "$script fails on a table with a failed value" -body {
        lindex [post $script [list table_garbled.txt $table]] 0
    } -result 1
}

# -----------------------------------------------------------------------------
# Sequencer bench
# -----------------------------------------------------------------------------

test sequencer-1 {without its parameter file the sequencer bench prints no figure} -body {
    set env(SIGNOFF_DIR) [makeDirectory sequencer_run]
    set status [catch {exec bash [file join $root tb run.sh] [file join $cases no_such.params] \
                           2>/dev/null} output]
    removeDirectory sequencer_run
    list $status [regexp {failures =} $output]
} -result {1 0}

cleanupTests
