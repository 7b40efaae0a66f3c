small-step response of the column amplifier at gain 1 and in reset
* =============================================================================
* small_step.sp  10 mV steps for overshoot against phase margin
* =============================================================================
* Amplify phase: column_amp at gain 1, released from reset at 1 us, as in the
* gain-4 step bench. The column falls by 10 mV at 1.5 us through 100 Ohm
* into the 2 pF row line; the 20 kOhm column source would low-pass the step
* with a 40 ns pole and hide the overshoot of a 6 MHz loop.
* Reset phase: run through probe.tcl, whose column_amp_probe brings the
* OTA's non-inverting gates out as inp, so that the OTA input alone steps
* up by 10 mV while the parking switches stay on vref. Stepping vref itself
* would also kick the summing node through the parked units.
* Both steps keep the OTA input within a few mV, far from slewing.

.include $ROOT/spice/column_amp.spice

* supplies and bench levels
vdd     vdd      0    {vdd}
vss     vss      0    0
vhi     hi       vss  {vdd}
vvref   vref_src vss  1.0
rvref   vref_src vref 1k
cvref   vref     vss  10p
vvdcg   vdcg_src vss  3.0
rvdcg   vdcg_src vdcg 1k
cvdcg   vdcg     vss  10p

* amplify phase: released from reset at 1 us, en_g2 and en_g4 low
iref_a  iref_a   vss  5u
* amp_rst swings to vdcg (3.0 V), as its level shifter in the column does
vrst    rst_src  vss  pwl(0 3.0 1u 3.0 1.002u 0)
vrstb   rstb_src vss  pwl(0 0 1u 0 1.002u 3.0)
rrst    rst_src  amp_rst   500
rrstb   rstb_src amp_rst_b 500
rg2     vss      en_g2     500
rg2b    hi       en_g2_b   500
rg4     vss      en_g4     500
rg4b    hi       en_g4_b   500
vcol    col_src  vss  pwl(0 2.3 1.5u 2.3 1.501u 2.29)
rcol    col_src  col  100
ccol    col      vss  2p
xbias_a iref_a vbp_a vbpc_a vbn_a vbnc_a vdd vss bias_tree
xamp    col out vref amp_rst amp_rst_b en_g2 en_g2_b en_g4 en_g4_b
+       vbp_a vbpc_a vbn_a vbnc_a vdd vss vdcg column_amp
cload   out      vss  1p

* reset phase: unity feedback through the reset switch, OTA input stepped
iref_r  iref_r   vss  5u
vstep   step_src vss  pwl(0 1.0 1.5u 1.0 1.501u 1.01)
rstep   step_src inp_r 100
vcol_r  colr_src vss  2.3
rcol_r  colr_src col_r 20k
ccol_r  col_r    vss  2p
xbias_r iref_r vbp_r vbpc_r vbn_r vbnc_r vdd vss bias_tree
xamp_r  col_r out_r vref vdcg vss vss hi vss hi vbp_r vbpc_r vbn_r vbnc_r vdd vss vdcg
+       sum_r sum_r inp_r column_amp_probe
cload_r out_r    vss  1p

.option method=gear reltol=1e-4
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(col) v(out) v(inp_r) v(out_r)
tran 0.2n 2.5u 1.3u 0.2n
wrdata small_step.txt v(col) v(out) v(inp_r) v(out_r)
.endc
.end
