# =============================================================================
# sweep.gp  model against transistors, residual curves at tt
# =============================================================================
# Called by make sweep with curves set to the sweep's table and picture to
# the file it writes.

set terminal pngcairo size 640,400 font "sans,9" enhanced
set output picture
set grid
set autoscale xfix
set key bottom center
set title "Charge nonlinearity at gain 1, tt, 101 charges"
set xlabel "charge on FD (fC)"
set ylabel "residual from best-fit line (% of full scale)"
plot curves skip 1 using 1:3 with lines lw 1.5 lc rgb "navy" title "transistors (amplifier extracted)", \
     curves skip 1 using 1:2 with lines lw 1.5 dt 2 lc rgb "dark-red" title "real-number model"
