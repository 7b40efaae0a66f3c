#!/usr/bin/env tclsh
# =============================================================================
# noise.tcl  FD-referred noise, dynamic range and their split
# =============================================================================

source [file join [file dirname [file normalize [info script]]] measure.tcl]

# totals and gains the deck wrote
set values [measure::read_figures [file join $env(SIGNOFF_DIR) noise_values.txt] \
    {inv_beta gain_fd reset_total amplify_total cfd hcg}]
dict with values {}
foreach name {inv_beta gain_fd reset_total amplify_total cfd} {
    if {[set $name] <= 0} {
        error "noise: $name is [set $name], not positive"
    }
}
if {$hcg != 0 && $hcg != 1} {
    error "noise: mode $hcg is neither LCG (0) nor HCG (1)"
}

set reset_uv [expr {1e6 * $reset_total / $gain_fd}]
set amplify_uv [expr {1e6 * $amplify_total / $gain_fd}]
set fd_noise_uv [expr {hypot($reset_uv, $amplify_uv)}]
puts [format "inv_beta_gain4 = %.4f" $inv_beta]
puts [format "gain_fd_out = %.5f" $gain_fd]
puts [format "reset_uv = %.2f" $reset_uv]
puts [format "amplify_uv = %.2f" $amplify_uv]
puts [format "fd_noise_uv = %.2f" $fd_noise_uv]
puts [format "cfd_ff = %.4f" [expr {1e15 * $cfd}]]
puts [format "fd_noise_e = %.3f" [expr {1e-6 * $fd_noise_uv * $cfd / 1.602177e-19}]]

# dynamic range over LCG's 0.8 V swing only
if {$hcg == 0} {
    puts [format "dynamic_range_db = %.3f" [expr {20 * log10(0.8 / (1e-6 * $fd_noise_uv))}]]
}

# amplifier sources against the column, its bias and the rest
foreach term {reset amplify} {
    set parts [measure::read_noise_parts [file join $env(SIGNOFF_DIR) noise_${term}_parts.txt]]
    lassign [measure::noise_split $parts *.xamp.*] total amplifier column
    puts [format "%s_amplifier_uv = %.2f" $term [expr {1e6 * $amplifier / $gain_fd}]]
    puts [format "%s_column_uv = %.2f" $term [expr {1e6 * $column / $gain_fd}]]
}
