gain-4 settling of the column driven by its own pixel
* =============================================================================
* column_step.sp  FD step through RST and DG, settling at the output
* =============================================================================
* The whole column in LCG at gain 4, the pixel held in reset: rst, dcg and
* sel high, so FD follows vrst. The amplifier leaves reset at 3 us, and at
* 3.5 us the vrst source falls by 0.2 V with a 1 ns edge, behind the pin's
* 1 kOhm and 10 pF. col follows FD through the follower, which carries the
* 2 pF line, the wiring and the input units, so the column's own time
* constant is in the output's settling.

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

* supplies and bench levels
vdd     vdd      0    {vdd}
vddl    vddl     0    {vddl}
vss     vss      0    0
iref    iref     vss  5u
vvrst   vrst_src vss  pwl(0 1.5 3.5u 1.5 3.501u 1.3)
rvrst   vrst_src vrst 1k
cvrst   vrst     vss  10p
vvref   vref_src vss  1.0
rvref   vref_src vref 1k
cvref   vref     vss  10p
vvdcg   vdcg_src vss  3.0
rvdcg   vdcg_src vdcg 1k
cvdcg   vdcg     vss  10p

* row and column controls in the 1.2 V domain, 1 ns edges, 2 kOhm drivers
* tx resets the photodiode until 0.5 us; amp_rst is released at 3 us
vhigh   high_s   vss  {vddl}
vtx     tx_s     vss  pwl(0 {vddl} 0.5u {vddl} 0.501u 0)
vamp    amp_s    vss  pwl(0 {vddl} 3u {vddl} 3.001u 0)
rrst    high_s   rst_l     2k
rtx     tx_s     tx_l      2k
rsel    high_s   sel_l     2k
rdcg    high_s   dcg_l     2k
ramp    amp_s    amp_rst_l 2k
rg2     high_s   en_g2_l   2k
rg4     high_s   en_g4_l   2k

xdut    pd col out rst_l tx_l sel_l dcg_l amp_rst_l en_g2_l en_g4_l vrst vref vdcg iref vddl vdd vss
+       saslin_column row_load=20f
ccol    col      vss  2p
cout    out      vss  1p

.option method=gear reltol=1e-4
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(vrst_src) v(col) v(out)
tran 1n 6u 3.3u 1n
wrdata column_step.txt v(vrst_src) v(col) v(out)
.endc
.end
