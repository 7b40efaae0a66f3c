charge nonlinearity of the column at gain 1
* =============================================================================
* charge_nl.sp  output against injected charge over the FD swing of its mode
* =============================================================================
* One row per charge. The full-scale charge is found first at this corner,
* as the one that moves FD by the mode's swing from its post-reset level
* (0.8 V in LCG, 0.6 V in HCG); then eleven rows run from zero to full scale.
* In HCG (hcg = 1) dcg falls 0.1 us before rst, as the sequencer drives it,
* and the sample comes later, at the end of the mode's Amplify step, which
* the sequencer's row timing sets.
* A failed meas leaves -999 behind, which the post script refuses. The tx
* edges of the last row are timed from the bench's command edges, so they
* include the shifter and driver delays.

.include $ROOT/spice/column_amp.spice
.include $ROOT/spice/saslin_column.spice

* Leaf netlists for the configurations that draw one block alone; signoff
* drops each one that its configuration lists as a cell.
.include $ROOT/build/xschem/sim/pixel.spice
.include $ROOT/build/xschem/sim/column_source.spice
.include $ROOT/build/xschem/sim/bias_tree.spice
.include $ROOT/build/xschem/sim/level_shifter.spice
.include $ROOT/build/xschem/sim/tx_driver.spice
.include $ROOT/build/xschem/sim/ota.spice
.include $ROOT/build/xschem/sim/cap_array.spice
.include $ROOT/build/xschem/sim/amp_switches.spice

.include $ROOT/build/rtl/row_timing.spice

.param qsig = 0
.param row_load = 100f
.param hcg = 0
.csparam swing = {0.8 - 0.2 * hcg}

* Amplify starts at the tx fall command (6 us), and shs pulses in its last
* clock.
.csparam sample_time = {6u + clock * ((1 - hcg) * amplify_clocks + hcg * amplify_hcg_clocks - 1)}
.csparam stop_time   = {6u + clock * ((1 - hcg) * amplify_clocks + hcg * amplify_hcg_clocks)}

* HCG runs take steps of at most 2 ns, LCG runs 10 ns. Over the whole grid,
* sampled at each mode's shs: HCG at 2 ns reads the nonlinearity within
* 0.003 % of full scale and the full-scale charge within 0.16 % of a 1 ns
* run (tt). At 10 ns HCG moves the post-reset FD level by 1.4 mV (tt) and
* the full-scale charge by 0.4 %; at 5 ns (tt) and 3 ns (ss_hot) it moves
* the nonlinearity by about 0.02 %. LCG at 10 ns agrees with 2 ns within
* 0.004 % and 0.7 mV at tt and ss_hot.
.csparam step_limit = {10n - 8n * hcg}

* supplies and bench levels
vdd     vdd      0    {vdd}
vddl    vddl     0    {vddl}
vss     vss      0    0
iref    iref     vss  5u
vvrst   vrst_src vss  1.5
rvrst   vrst_src vrst 1k
cvrst   vrst     vss  10p
vvref   vref_src vss  1.0
rvref   vref_src vref 1k
cvref   vref     vss  10p
vvdcg   vdcg_src vss  3.0
rvdcg   vdcg_src vdcg 1k
cvdcg   vdcg     vss  10p

* row controls in the 1.2 V domain, 1 ns edges, 2 kOhm drivers
* held in reset until 1 us (photodiode reset), row from 1 us:
* FD reset to 3 us, column settles to 4.5 us, reference at 4.95 us,
* transfer 5 to 6 us, sample at 7.45 us in LCG
vrst    rst_s    vss  pwl(0 {vddl} 3u {vddl} 3.001u 0)
vtx     tx_s     vss  pwl(0 {vddl} 0.5u {vddl} 0.501u 0 5u 0 5.001u {vddl} 6u {vddl} 6.001u 0)
vsel    sel_s    vss  pwl(0 0 1u 0 1.001u {vddl})
vdcg    dcg_s    vss  pwl(0 {vddl} 2.9u {vddl} 2.901u {vddl * (1 - hcg)})
vamp    amp_s    vss  pwl(0 {vddl} 4.5u {vddl} 4.501u 0)
rrst    rst_s    rst_l     2k
rtx     tx_s     tx_l      2k
rsel    sel_s    sel_l     2k
ramp    amp_s    amp_rst_l 2k
rg2     vss      en_g2_l   2k
rg4     vss      en_g4_l   2k
rdcg    dcg_s    dcg_l     2k

* photodiode: sinks the row's charge inside the transfer pulse
isig    pd       vss  pwl(0 0 5.1u 0 5.11u {qsig / 0.79u} 5.89u {qsig / 0.79u} 5.9u 0)

xdut    pd col out rst_l tx_l sel_l dcg_l amp_rst_l en_g2_l en_g4_l vrst vref vdcg iref vddl vdd vss
+       saslin_column row_load={row_load}
ccol    col      vss  2p
cout    out      vss  1p

.option method=gear reltol=1e-4
.control
set num_threads=1
save v(out) v(xdut.xpix.fd) v(xdut.tx) v(tx_s) v(vddl)

* full-scale charge from a first guess of the charge per volt of FD
* (8.0 fF in LCG, 1.14 fF in HCG, the typical values within a few percent
* at every corner). A pass whose FD step misses the mode's swing by more
* than a tenth, as without the correction junction, is followed by another
* from its own figure, at most three in all. The post script holds the
* full-scale row to the swing within 10 mV.
let guess = swing * (8.0e-15 - 6.86e-15 * (0.8 - swing) / 0.2)
echo "swing_v = $&swing" > charge_nl_mode.txt
set charge = "$&guess"
set passes = 0
set miss = 1
while $passes < 3 and abs($miss) > 0.1
  alterparam qsig = $charge
  reset
  tran 2n $&stop_time 0 $&step_limit
  let fd_ref = -999
  let fd_sig = -999
  meas tran fd_ref find v(xdut.xpix.fd) at=4.95u
  meas tran fd_sig find v(xdut.xpix.fd) at=$&sample_time
  let next = $charge * swing / (fd_ref - fd_sig)
  let step_miss = (fd_ref - fd_sig) / swing - 1
  let count = $passes + 1
  echo "full-scale search: $charge C moves FD from $&fd_ref to $&fd_sig"
  set charge = "$&next"
  set miss = "$&step_miss"
  set passes = "$&count"
  destroy all
end

* eleven rows, zero to full scale
set full_scale = "$charge"
echo "charge fd_ref fd_sig out_ref out_sig" > charge_nl.txt
foreach fraction 0 0.1 0.2 0.3 0.4 0.5 0.6 0.7 0.8 0.9 1.0
  let row_charge = $full_scale * $fraction
  set charge = "$&row_charge"
  alterparam qsig = $charge
  reset
  tran 2n $&stop_time 0 $&step_limit
  let fd_ref = -999
  let fd_sig = -999
  let out_ref = -999
  let out_sig = -999
  meas tran fd_ref find v(xdut.xpix.fd) at=4.95u
  meas tran fd_sig find v(xdut.xpix.fd) at=$&sample_time
  meas tran out_ref find v(out) at=4.95u
  meas tran out_sig find v(out) at=$&sample_time
  echo "$charge $&fd_ref $&fd_sig $&out_ref $&out_sig" >> charge_nl.txt

  * tx edges; the file keeps those of the last row
  let half_command = v(vddl)[0] / 2
  let command_rise = -999
  let command_fall = -999
  let tx_high = -999
  let tx_rise90 = -999
  let tx_fall90 = -999
  let tx_fall10 = -999
  let tx_low = -999
  meas tran command_rise when v(tx_s)=half_command rise=1
  meas tran command_fall when v(tx_s)=half_command fall=2
  meas tran tx_high find v(xdut.tx) at=5.95u
  let tx_90 = 0.9 * tx_high
  let tx_10 = 0.1 * tx_high
  meas tran tx_rise90 when v(xdut.tx)=tx_90 rise=1 from=5u
  meas tran tx_fall90 when v(xdut.tx)=tx_90 fall=1 from=6u
  meas tran tx_fall10 when v(xdut.tx)=tx_10 fall=1 from=6u
  meas tran tx_low when v(xdut.tx)=0.05 fall=1 from=6u
  print command_rise command_fall tx_high tx_rise90 tx_fall90 tx_fall10 tx_low > charge_nl_tx.txt
  destroy all
end
.endc
.end
