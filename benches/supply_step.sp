supply step between the samples of a row
* =============================================================================
* supply_step.sp  FD-referred error of a 10 mV rail step
* =============================================================================
* Each gain takes five runs that differ in one thing: a dark row, the same
* row with vdd, vrst or vdcg stepped by 10 mV between the reference sample
* and shs, and a row with a known charge for the conversion. Every run ends
* at shs, which comes at the end of the mode's Amplify step as the
* sequencer's row timing sets it (as in charge_nl). The step starts 0.95 us
* before shs, once tx is off.

.include $ROOT/spice/column_amp.spice
.include $ROOT/spice/saslin_column.spice

.include $ROOT/build/rtl/row_timing.spice

.param hcg       = 0
.param row_load  = 100f
.param step_vdd  = 0
.param step_vrst = 0
.param step_vdcg = 0
.param charged   = 0
.param known_e   = 1000
.param gain4     = 0
.param qsig      = {charged * known_e * 1.602177e-19}
.csparam known_e = {known_e}

* Amplify starts at the tx fall command (6 us), and shs pulses in its last
* clock; the rail steps in 20 ns
.param shs_time  = {6u + clock * ((1 - hcg) * amplify_clocks + hcg * amplify_hcg_clocks - 1)}
.param step_time = {shs_time - 0.95u}
.csparam sample_time = {shs_time}

* supplies and bench levels, each with its step
vdd     vdd      0    pwl(0 {vdd} {step_time} {vdd} {step_time + 20n} {vdd + step_vdd})
vddl    vddl     0    {vddl}
vss     vss      0    0
iref    iref     vss  5u
vvrst   vrst_src vss  pwl(0 1.5 {step_time} 1.5 {step_time + 20n} {1.5 + step_vrst})
rvrst   vrst_src vrst 1k
cvrst   vrst     vss  10p
vvref   vref_src vss  1.0
rvref   vref_src vref 1k
cvref   vref     vss  10p
vvdcg   vdcg_src vss  pwl(0 3.0 {step_time} 3.0 {step_time + 20n} {3.0 + step_vdcg})
rvdcg   vdcg_src vdcg 1k
cvdcg   vdcg     vss  10p

* row controls in the 1.2 V domain, as in charge_nl: reference at 4.95 us,
* transfer 5 to 6 us, shs at 7.45 us in LCG; in HCG dcg falls 0.1 us
* before rst
vrst    rst_s    vss  pwl(0 {vddl} 3u {vddl} 3.001u 0)
vtx     tx_s     vss  pwl(0 {vddl} 0.5u {vddl} 0.501u 0 5u 0 5.001u {vddl} 6u {vddl} 6.001u 0)
vsel    sel_s    vss  pwl(0 0 1u 0 1.001u {vddl})
vdcg    dcg_s    vss  pwl(0 {vddl} 2.9u {vddl} 2.901u {vddl * (1 - hcg)})
vamp    amp_s    vss  pwl(0 {vddl} 4.5u {vddl} 4.501u 0)
vgain   gain_s   vss  {vddl * gain4}
rrst    rst_s    rst_l     2k
rtx     tx_s     tx_l      2k
rsel    sel_s    sel_l     2k
ramp    amp_s    amp_rst_l 2k
rg2     gain_s   en_g2_l   2k
rg4     gain_s   en_g4_l   2k
rdcg    dcg_s    dcg_l     2k

* photodiode: sinks the row's charge inside the transfer pulse
isig    pd       vss  pwl(0 0 5.1u 0 5.11u {qsig / 0.79u} 5.89u {qsig / 0.79u} 5.9u 0)

xdut    pd col out rst_l tx_l sel_l dcg_l amp_rst_l en_g2_l en_g4_l vrst vref vdcg iref vddl vdd vss
+       saslin_column row_load={row_load}
ccol    col      vss  2p
cout    out      vss  1p

* The error is a few tens of uV at the output, so the runs are held to a
* tighter tolerance than the other benches, and each ends at shs so that its
* last point is read at full precision (meas keeps seven digits).
.option method=gear reltol=1e-5
.control
set num_threads=1
set numdgt=10
save v(out) v(xdut.xpix.fd)

* dark (0), vdd (1), vrst (2) and vdcg (3) stepped, and known-charge (4)
* runs at each gain
set known = "$&known_e"
echo > supply_step.txt
foreach gain 1 4
  alterparam gain4 = 0
  if $gain = 4
    alterparam gain4 = 1
  end
  foreach run 0 1 2 3 4
    alterparam step_vdd = 0
    alterparam step_vrst = 0
    alterparam step_vdcg = 0
    alterparam charged = 0
    set vdd_v = 0
    set vrst_v = 0
    set vdcg_v = 0
    set charge = 0
    if $run = 1
      alterparam step_vdd = 0.01
      set vdd_v = 0.01
    end
    if $run = 2
      alterparam step_vrst = 0.01
      set vrst_v = 0.01
    end
    if $run = 3
      alterparam step_vdcg = 0.01
      set vdcg_v = 0.01
    end
    if $run = 4
      alterparam charged = 1
      set charge = $known
    end
    reset
    tran 2n $&sample_time 0 10n
    let out_shs = v(out)[length(v(out)) - 1]
    let fd_shs = v(xdut.xpix.fd)[length(v(out)) - 1]
    let gain = $gain
    let step_vdd = $vdd_v
    let step_vrst = $vrst_v
    let step_vdcg = $vdcg_v
    let charge_e = $charge
    print gain step_vdd step_vrst step_vdcg charge_e out_shs fd_shs >> supply_step.txt
    destroy all
  end
end
.endc
.end
