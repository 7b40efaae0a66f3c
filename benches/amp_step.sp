gain-4 step response of the column amplifier
* =============================================================================
* amp_step.sp  gain-4 falling column step, gain error and settling
* =============================================================================

.include $ROOT/spice/column_amp.spice
* bias_tree is a cell of the full sign-off; for the drawn amplifier alone it
* is a fixture taken from its schematic netlist, since it is in no layout.
.include $ROOT/build/xschem/sim/bias_tree.spice

* supplies and bench levels
vdd     vdd      0    {vdd}
vss     vss      0    0
iref    iref     vss  5u
vvref   vref_src vss  1.0
rvref   vref_src vref 1k
cvref   vref     vss  10p
vvdcg   vdcg_src vss  3.0
rvdcg   vdcg_src vdcg 1k
cvdcg   vdcg     vss  10p

* control, released from reset at 1 us, gain 4 throughout
* amp_rst swings to vdcg (3.0 V), as its level shifter in the column does
vrst    rst_src  vss  pwl(0 3.0 1u 3.0 1.002u 0)
vrstb   rstb_src vss  pwl(0 0 1u 0 1.002u 3.0)
vg2     g2_src   vss  {vdd}
vg2b    g2b_src  vss  0
rrst    rst_src  amp_rst   500
rrstb   rstb_src amp_rst_b 500
rg2     g2_src   en_g2     500
rg2b    g2b_src  en_g2_b   500
rg4     g2_src   en_g4     500
rg4b    g2b_src  en_g4_b   500

* column: 0.2 V falling step at 1.5 us through 20 kOhm into 2 pF
vcol    col_src  vss  pwl(0 2.3 1.5u 2.3 1.501u 2.1)
rcol    col_src  col  20k
ccol    col      vss  2p

* amplifier, 1 pF load
xbias   iref vbp vbpc vbn vbnc vdd vss bias_tree
xamp    col out vref amp_rst amp_rst_b en_g2 en_g2_b en_g4 en_g4_b
+       vbp vbpc vbn vbnc vdd vss vdcg column_amp
cload   out      vss  1p

.option method=gear reltol=1e-4
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(col_src) v(col) v(out)
tran 1n 2.7u 0 1n
wrdata amp_step.txt v(col_src) v(col) v(out)

* step every 2 ns from 1.4 us for the datasheet
let col_wave = v(col)
let out_wave = v(out)
set step_plot = $curplot
setplot new
compose time start=1.4u stop=2.7u step=2n
setscale time
set polydegree = 1
let col = interpolate({$step_plot}.col_wave)
let out = interpolate({$step_plot}.out_wave)
wrdata amp_step_wave.txt col out
.endc
.end
