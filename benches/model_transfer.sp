charge transfer from the photodiode node to FD for the model
* =============================================================================
* model_transfer.sp  FD and pd after a transfer, in both modes
* =============================================================================
* The pixel with its own row line drivers and column source, timed as in
* the charge_nl bench, without the amplifier. FD is read before tx rises and
* at the mode's shs. Six charges run in each mode, from zero to a little
* past the full scale of any corner, so that the fit never extrapolates over
* the swing.

.include $ROOT/build/rtl/row_timing.spice

.param qsig = 0
.param row_load = 100f
.param hcg = 0
.csparam sample_time = {6u + clock * ((1 - hcg) * amplify_clocks + hcg * amplify_hcg_clocks - 1)}
.csparam stop_time   = {6u + clock * ((1 - hcg) * amplify_clocks + hcg * amplify_hcg_clocks)}

* supplies and bench levels
vdd     vdd      0    {vdd}
vddl    vddl     0    {vddl}
vss     vss      0    0
iref    iref     vss  5u
xbias   iref vbp vbpc vbn vbnc vdd vss bias_tree
vvrst   vrst_src vss  1.5
rvrst   vrst_src vrst 1k
cvrst   vrst     vss  10p
vvdcg   vdcg_src vss  3.0
rvdcg   vdcg_src vdcg 1k
cvdcg   vdcg     vss  10p

* row controls of charge_nl, 1 ns edges, 2 kOhm drivers
vrst    rst_s    vss  pwl(0 {vddl} 3u {vddl} 3.001u 0)
vtx     tx_s     vss  pwl(0 {vddl} 0.5u {vddl} 0.501u 0 5u 0 5.001u {vddl} 6u {vddl} 6.001u 0)
vsel    sel_s    vss  pwl(0 0 1u 0 1.001u {vddl})
vdcg    dcg_s    vss  pwl(0 {vddl} 2.9u {vddl} 2.901u {vddl * (1 - hcg)})
rrst    rst_s    rst_l     2k
rtx     tx_s     tx_l      2k
rsel    sel_s    sel_l     2k
rdcg    dcg_s    dcg_l     2k

* photodiode: sinks the row's charge inside the transfer pulse
isig    pd       vss  pwl(0 0 5.1u 0 5.11u {qsig / 0.79u} 5.89u {qsig / 0.79u} 5.9u 0)

* pixel, column and row lines as in saslin_column
xpix    pd tx rst sel dcg vdcg vrst col vss pixel
xsrc    col vbp vbpc vdd column_source
cwcol   col      vss  50f
ccol    col      vss  2p
cwrst   rst      vss  {row_load}
cwtx    tx       vss  {row_load}
cwsel   sel      vss  {row_load}
cwdcg   dcg      vss  {row_load}
xlrst   rst_l    rst_h  rst_b  vddl vdd vss level_shifter
xltx    tx_l     tx_h   tx_b   vddl vdd vss level_shifter
xlsel   sel_l    sel    sel_b  vddl vdd vss level_shifter
xldcg   dcg_l    dcg_h  dcg_b  vddl vdd vss level_shifter
xtxd    tx_h     tx     vbn    vdd  vss tx_driver
xrstd   rst_h    rst    vbn    vdd  vss tx_driver
xdcgd   dcg_h    dcg    vbn    vdcg vss tx_driver

.option method=gear reltol=1e-4
.control
set num_threads=1
save v(xpix.fd) v(pd)

* FD moves six times as far in HCG, so both modes take steps of at most
* 2 ns, as charge_nl's HCG runs do.
foreach mode 0 1
  alterparam hcg = $mode
  let top = 7e-15 - 6.25e-15 * $mode
  set top_charge = "$&top"
  set file = model_transfer_{$mode}.txt
  echo "charge fd_start fd_end pd_start pd_end" > $file
  foreach fraction 0 0.2 0.4 0.6 0.8 1.0
    let row_charge = $top_charge * $fraction
    set charge = "$&row_charge"
    alterparam qsig = $charge
    reset
    tran 2n $&stop_time 0 2n
    let fd_start = -999
    let fd_end = -999
    let pd_start = -999
    let pd_end = -999
    meas tran fd_start find v(xpix.fd) at=4.95u
    meas tran fd_end find v(xpix.fd) at=$&sample_time
    meas tran pd_start find v(pd) at=4.95u
    meas tran pd_end find v(pd) at=$&sample_time
    echo "$charge $&fd_start $&fd_end $&pd_start $&pd_end" >> $file
    destroy all
  end
end
.endc
.end
