# =============================================================================
# plots.gp  datasheet curves from the benches' tables
# =============================================================================
# Called by plots.sh with charge_dir, step_dir, loop_dir, noise_dir, cfd_dir
# and bare_dir set to the run folders, and doc_dir to the folder the
# pictures go to.

set grid
set autoscale xfix
set key top left

charge_curve    = charge_dir."/charge_nl_curve.txt"
charge_residual = charge_dir."/charge_nl_residual.txt"
step_wave       = step_dir."/amp_step_wave.txt"
step_band       = step_dir."/amp_step_band.txt"
step_settled    = step_dir."/amp_step_settled.txt"
loop_table      = loop_dir."/loop_gain.txt"
noise_table     = noise_dir."/noise_density.txt"
cfd_table       = cfd_dir."/cfd.txt"
bare_table      = bare_dir."/cfd.txt"

# -----------------------------------------------------------------------------
# Charge transfer and residual, gain 1
# -----------------------------------------------------------------------------

set terminal pngcairo size 640,480 font "sans,9" enhanced
set output doc_dir."/charge_transfer.png"
set multiplot layout 2,1 title "Charge transfer at gain 1, tt"

set xlabel "charge on FD (fC)"
set ylabel "output swing (V)"
plot charge_curve skip 1 using 1:3 with lines lc rgb "gray50" title "least-squares line", \
     charge_curve skip 1 using 1:2 with points pt 7 ps 0.7 lc rgb "navy" title "output swing"

set ylabel "residual (% of fitted span)"
set key top right
plot charge_residual skip 1 using 1:2 with linespoints pt 7 ps 0.7 lc rgb "navy" title "residual"

unset multiplot
set key top left

# -----------------------------------------------------------------------------
# Gain-4 step and its settling band
# -----------------------------------------------------------------------------

stats step_band skip 1 using 1 nooutput
step_start = STATS_min
stats step_band skip 1 using (($3 - $2) / 2) nooutput
band = STATS_mean
stats step_band skip 1 using (($2 + $3) / 2) nooutput
final = STATS_mean
stats step_settled skip 1 using 1 nooutput
settled = STATS_min

set output doc_dir."/gain4_step.png"
set multiplot layout 2,1 title "Gain-4 step of the column amplifier from 20 kOhm, tt"

set xlabel "time (us)"
set ylabel "voltage (V)"
set key bottom right
plot step_wave skip 1 using ($1 * 1e6):2 with lines lw 1.5 lc rgb "gray40" title "column", \
     step_wave skip 1 using ($1 * 1e6):3 with lines lw 1.5 lc rgb "navy" title "output"

set ylabel "output less final value (mV)"
set yrange [-8 * band * 1e3 : 8 * band * 1e3]
set arrow 1 from settled * 1e6, graph 0 to settled * 1e6, graph 1 nohead dt 2 lc rgb "dark-red"
set label 1 sprintf("settled %.0f ns after the step", (settled - step_start) * 1e9) \
    at settled * 1e6, graph 0.9 offset 0.5,0 tc rgb "dark-red"
set key bottom right
plot step_band skip 1 using ($1 * 1e6):(($2 - final) * 1e3) with lines dt 2 lc rgb "dark-red" title "settling band", \
     step_band skip 1 using ($1 * 1e6):(($3 - final) * 1e3) with lines dt 2 lc rgb "dark-red" notitle, \
     step_wave skip 1 using ($1 * 1e6):(($3 - final) * 1e3) with lines lw 1.5 lc rgb "navy" title "output"

unset multiplot
unset arrow 1
unset label 1
set autoscale y
set key top left

# -----------------------------------------------------------------------------
# Loop gain, amplify phase at gain 1
# -----------------------------------------------------------------------------

set output doc_dir."/loop_gain.png"
set multiplot layout 2,1 title "OTA loop gain at gain 1, tt"

set logscale x
set format x "10^{%L}"
set xlabel "frequency (Hz)"
set ylabel "magnitude (dB)"
set key top right
plot loop_table skip 1 using 1:2 with lines lw 1.5 lc rgb "navy" title "|T|", \
     0 with lines dt 2 lc rgb "gray50" notitle

set ylabel "phase (deg)"
set yrange [-200:20]
set ytics 45
plot loop_table skip 1 using 1:3 with lines lw 1.5 lc rgb "navy" title "phase of T", \
     -180 with lines dt 2 lc rgb "gray50" notitle

unset multiplot
set autoscale y
set ytics autofreq

# -----------------------------------------------------------------------------
# Noise density referred to FD, gain 4
# -----------------------------------------------------------------------------

set terminal pngcairo size 640,400 font "sans,9" enhanced
set output doc_dir."/noise_density.png"
set title "Noise density referred to FD at gain 4, tt (.noise estimate)"
set logscale xy
set format y "10^{%L}"
set ylabel "noise density (nV/sqrt(Hz))"
set key top right
plot noise_table skip 1 using 1:($2 * 1e9) with lines lw 1.5 lc rgb "dark-red" title "reset, frozen on the summing node", \
     noise_table skip 1 using 1:($3 * 1e9) with lines lw 1.5 lc rgb "gray40" title "amplify, sampled output", \
     noise_table skip 1 using 1:($4 * 1e9) with lines lw 2 lc rgb "navy" title "sum of squares"

unset title
unset logscale
set format x "%g"
set format y "%g"
set autoscale x

# -----------------------------------------------------------------------------
# C_FD against the FD level in each mode, with and without the correction
# -----------------------------------------------------------------------------

set terminal pngcairo size 640,480 font "sans,9" enhanced
set output doc_dir."/cfd_modes.png"
set multiplot layout 2,1 title "C_{FD} over each mode's swing, follower working, tt"
set xlabel "FD level (V)"
set ylabel "C_{FD} (fF)"
set key right center
set title "LCG (DG on)"
plot cfd_table skip 1 using ($1 == 0 ? $2 : 1/0):($3 * 1e15) with points pt 7 ps 0.7 lc rgb "navy" title "with the correction", \
     bare_table skip 1 using ($1 == 0 ? $2 : 1/0):($3 * 1e15) with points pt 6 ps 0.7 lc rgb "gray40" title "without"
set title "HCG (DG off)"
plot cfd_table skip 1 using ($1 == 1 ? $2 : 1/0):($3 * 1e15) with points pt 7 ps 0.7 lc rgb "navy" title "with the correction", \
     bare_table skip 1 using ($1 == 1 ? $2 : 1/0):($3 * 1e15) with points pt 6 ps 0.7 lc rgb "gray40" title "without"
unset multiplot

unset output
