crosstalk between the two columns of the pixel tile
* =============================================================================
* crosstalk.sp  one column's col while the other column's pixel is charged
* =============================================================================
* Row 0 is read, row 1 is held deselected in reset. The full-scale charge
* of each column's row-0 pixel is found first at this corner, as the one
* that moves its FD by 0.8 V from its post-reset level; then three rows run
* with both pixels dark, with column a charged and with column b charged.
* A failed meas leaves -999 behind, which the post script refuses.

* The bias tree is a fixture taken from its schematic netlist, since it is
* in no layout.
.include $ROOT/build/xschem/sim/bias_tree.spice

.param charge_a = 0
.param charge_b = 0

* supplies and bench levels
vdd     vdd      0    {vdd}
vss     vss      0    0
iref    iref     vss  5u
vvrst   vrst_src vss  1.5
rvrst   vrst_src vrst 1k
cvrst   vrst     vss  10p
vvdcg   vdcg_src vss  3.0
rvdcg   vdcg_src vdcg 1k
cvdcg   vdcg     vss  10p

* row lines from the bench, 2 kOhm drivers, 10 ns rises, dcg held at vdcg
* tx and rst fall over 250 ns, at most 14.4 V/us at 3.6 V, so that TX does
* not pump channel charge back into pd.
* photodiode and FD reset to 0.5 us, row 0 selected from 1 us, FD reset to
* 3 us, reference at 4.95 us, transfer 5 to 6 us, sample at 7.45 us
vtx0    tx0_src  vss  pwl(0 {vdd} 0.5u {vdd} 0.75u 0 5u 0 5.01u {vdd} 6u {vdd} 6.25u 0)
vrst0   rst0_src vss  pwl(0 {vdd} 3u {vdd} 3.25u 0)
vsel0   sel0_src vss  pwl(0 0 1u 0 1.01u {vdd})
vtx1    tx1_src  vss  pwl(0 {vdd} 0.5u {vdd} 0.75u 0)
rtx0    tx0_src  tx0  2k
rrst0   rst0_src rst0 2k
rsel0   sel0_src sel0 2k
rdcg0   vdcg     dcg0 2k
rtx1    tx1_src  tx1  2k
rrst1   vdd      rst1 2k
rsel1   vss      sel1 2k
rdcg1   vdcg     dcg1 2k

* photodiodes: the row-0 pixels sink their charge inside the transfer pulse
ipd_a0  pd_a0    vss  pwl(0 0 5.1u 0 5.11u {charge_a / 0.79u} 5.89u {charge_a / 0.79u} 5.9u 0)
ipd_b0  pd_b0    vss  pwl(0 0 5.1u 0 5.11u {charge_b / 0.79u} 5.89u {charge_b / 0.79u} 5.9u 0)

* tile, biased by the bias tree, 2 pF on each column
xbias   iref vbp vbpc vbn vbnc vdd vss bias_tree
xdut    pd_a0 pd_a1 pd_b0 pd_b1 tx0 rst0 sel0 dcg0 tx1 rst1 sel1 dcg1
+       col_a col_b vrst vdcg vbp vbpc vdd vss pixel_tile
ccol_a  col_a    vss  2p
ccol_b  col_b    vss  2p

.option method=gear reltol=1e-4
.control
set num_threads=1
set numdgt=10
save v(col_a) v(col_b) v(xdut.xpixel_a0.fd) v(xdut.xpixel_b0.fd)

* full-scale charge of each pixel, three passes from 0.8 V times 5.5 fF
* The probes are named in full, since signoff renames them in the deck.
foreach column a b
  strcmp other $column a
  set charge = 4.4e-15
  repeat 3
    alterparam charge_a = 0
    alterparam charge_b = 0
    alterparam charge_$column = $charge
    reset
    tran 2n 7.5u 0 10n
    let fd_a_ref = -999
    let fd_a_sig = -999
    let fd_b_ref = -999
    let fd_b_sig = -999
    meas tran fd_a_ref find v(xdut.xpixel_a0.fd) at=4.95u
    meas tran fd_a_sig find v(xdut.xpixel_a0.fd) at=7.45u
    meas tran fd_b_ref find v(xdut.xpixel_b0.fd) at=4.95u
    meas tran fd_b_sig find v(xdut.xpixel_b0.fd) at=7.45u
    if $other = 0
      let fd_swing = fd_a_ref - fd_a_sig
    else
      let fd_swing = fd_b_ref - fd_b_sig
    end
    let next = $charge * 0.8 / fd_swing
    echo "full-scale search, column $column: $charge C moves FD by $&fd_swing V"
    set charge = "$&next"
    destroy all
  end
  set full_scale_$column = "$charge"
end

* dark, column a charged, column b charged, a record each
foreach row dark a b
  set row_charge_a = 0
  set row_charge_b = 0
  strcmp other $row a
  if $other = 0
    set row_charge_a = $full_scale_a
  end
  strcmp other $row b
  if $other = 0
    set row_charge_b = $full_scale_b
  end
  alterparam charge_a = $row_charge_a
  alterparam charge_b = $row_charge_b
  reset
  tran 2n 7.5u 0 10n
  let charge_a = $row_charge_a
  let charge_b = $row_charge_b
  let fd_a_ref = -999
  let fd_a_sig = -999
  let fd_b_ref = -999
  let fd_b_sig = -999
  let col_a_ref = -999
  let col_a_sig = -999
  let col_b_ref = -999
  let col_b_sig = -999
  meas tran fd_a_ref find v(xdut.xpixel_a0.fd) at=4.95u
  meas tran fd_a_sig find v(xdut.xpixel_a0.fd) at=7.45u
  meas tran fd_b_ref find v(xdut.xpixel_b0.fd) at=4.95u
  meas tran fd_b_sig find v(xdut.xpixel_b0.fd) at=7.45u
  meas tran col_a_ref find v(col_a) at=4.95u
  meas tran col_a_sig find v(col_a) at=7.45u
  meas tran col_b_ref find v(col_b) at=4.95u
  meas tran col_b_sig find v(col_b) at=7.45u
  print charge_a charge_b fd_a_ref fd_a_sig fd_b_ref fd_b_sig
+       col_a_ref col_a_sig col_b_ref col_b_sig > crosstalk_{$row}.txt
  destroy all
end
.endc
.end
