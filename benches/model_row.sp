row timing and overexposure of the column for the model
* =============================================================================
* model_row.sp  row lines, column lag and saturation levels in both modes
* =============================================================================
* The whole column at gain 1, so that the row lines are driven as the column
* drives them. Rows with no charge, about full scale and about nine times
* full scale run with the edges of the charge_nl bench, first in LCG, then
* in HCG with dcg falling 0.1 us before rst. Each record runs 3 us past the
* tx fall command, long enough for the column to settle.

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

.param qsig = 0
.param row_load = 100f
.param hcg = 0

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
* FD reset to 3 us, amp_rst to 4.5 us, transfer 5 to 6 us
vrst    rst_s    vss  pwl(0 {vddl} 3u {vddl} 3.001u 0)
vtx     tx_s     vss  pwl(0 {vddl} 0.5u {vddl} 0.501u 0 5u 0 5.001u {vddl} 6u {vddl} 6.001u 0)
vsel    sel_s    vss  pwl(0 0 1u 0 1.001u {vddl})
vamp    amp_s    vss  pwl(0 {vddl} 4.5u {vddl} 4.501u 0)
vdcg    dcg_s    vss  pwl(0 {vddl} 2.9u {vddl} 2.901u {vddl * (1 - hcg)})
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
set wr_singlescale
set wr_vecnames
save v(rst_l) v(tx_l) v(amp_rst_l) v(dcg_l) v(xdut.rst) v(xdut.tx) v(xdut.dcg) v(xdut.xpix.fd) v(col)

* rows 0, 1 and 2 of each mode: no charge, full scale and nine times it
foreach mode 0 1
  alterparam hcg = $mode
  foreach row 0 1 2
    if $row = 0
      alterparam qsig = 0
    end
    if $row = 1
      if $mode = 0
        alterparam qsig = 4.4e-15
      else
        alterparam qsig = 0.65e-15
      end
    end
    if $row = 2
      if $mode = 0
        alterparam qsig = 40e-15
      else
        alterparam qsig = 6e-15
      end
    end
    reset
    tran 2n 9u 0 5n
    set file = model_row_{$mode}_{$row}.txt
    wrdata $file v(rst_l) v(tx_l) v(amp_rst_l) v(dcg_l) v(xdut.rst) v(xdut.tx) v(xdut.dcg) v(xdut.xpix.fd) v(col)
    destroy all
  end
end
.endc
.end
