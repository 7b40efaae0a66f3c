gain, offset, lag and output limits of the column amplifier for the model
* =============================================================================
* model_amp.sp  column staircase at gains 1, 2 and 4, then overdrive
* =============================================================================
* Released from reset at 1 us, the column falls in four equal steps of a
* quarter of the full-scale input at that gain, one each microsecond. out is
* read before each step and at the end, and each record is kept for the
* amplifier's lag. A last run at gain 4 drives out into both of its limits:
* the column rises 0.4 V at 1.5 us and falls to 0.9 V below its start at
* 2.5 us.

.include $ROOT/spice/column_amp.spice

.param g2 = 0
.param g4 = 0
.param step = 0.2
.param rise = 0
.param fall = 0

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

* control, 500 Ohm drivers with 2 ns edges
* amp_rst swings to vdcg (3.0 V), as its level shifter in the column does
vrst    rst_src  vss  pwl(0 3.0 1u 3.0 1.002u 0)
vrstb   rstb_src vss  pwl(0 0 1u 0 1.002u 3.0)
vg2     g2_src   vss  {g2 * vdd}
vg2b    g2b_src  vss  {(1 - g2) * vdd}
vg4     g4_src   vss  {g4 * vdd}
vg4b    g4b_src  vss  {(1 - g4) * vdd}
rrst    rst_src  amp_rst   500
rrstb   rstb_src amp_rst_b 500
rg2     g2_src   en_g2     500
rg2b    g2b_src  en_g2_b   500
rg4     g4_src   en_g4     500
rg4b    g4b_src  en_g4_b   500

* column staircase and overdrive in series, through 20 kOhm into 2 pF
vcol    stair    vss  pwl(0 2.3 1.5u 2.3 1.501u {2.3 - step} 2.5u {2.3 - step}
+                         2.501u {2.3 - 2 * step} 3.5u {2.3 - 2 * step}
+                         3.501u {2.3 - 3 * step} 4.5u {2.3 - 3 * step}
+                         4.501u {2.3 - 4 * step})
vover   col_src  stair pwl(0 0 1.5u 0 1.501u {rise} 2.5u {rise} 2.501u {-fall})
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
save v(col) v(out)
echo "gain col out" > model_amp.txt
foreach setting 1 2 4
  if $setting = 1
    alterparam g2 = 0
    alterparam g4 = 0
    alterparam step = 0.2
  end
  if $setting = 2
    alterparam g2 = 1
    alterparam g4 = 0
    alterparam step = 0.1
  end
  if $setting = 4
    alterparam g2 = 1
    alterparam g4 = 1
    alterparam step = 0.05
  end
  reset
  tran 2n 5.5u 0 10n
  foreach time 0.95u 1.45u 2.45u 3.45u 4.45u 5.45u
    let col_at = -999
    let out_at = -999
    meas tran col_at find v(col) at=$time
    meas tran out_at find v(out) at=$time
    echo "$setting $&col_at $&out_at" >> model_amp.txt
  end
  set file = model_amp_{$setting}.txt
  wrdata $file v(col) v(out)
  destroy all
end

* output limits at gain 4
alterparam g2 = 1
alterparam g4 = 1
alterparam step = 0
alterparam rise = 0.4
alterparam fall = 0.9
reset
tran 2n 3.5u 0 10n
let out_low = -999
let out_high = -999
meas tran out_low find v(out) at=2.45u
meas tran out_high find v(out) at=3.45u
echo "out_low = $&out_low" > model_amp_limits.txt
echo "out_high = $&out_high" >> model_amp_limits.txt
.endc
.end
