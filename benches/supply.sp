supply current of the whole column
* =============================================================================
* supply.sp  mean vdd current over the second of two readout rows
* =============================================================================

.include $ROOT/spice/column_amp.spice
.include $ROOT/spice/saslin_column.spice

.param row_load = 100f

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

* two rows at gain 2 from 1 us and 9 us, each as the sequencer runs it:
* FD reset 2 us, column settles 1.5 us, reference 0.5 us, transfer 1 us,
* amplify 1.5 us, release 1.5 us with the photodiode reset
vrst    rst_s    vss  pwl(0 {vddl} 3u {vddl} 3.001u 0 7.5u 0 7.501u {vddl}
+                         11u {vddl} 11.001u 0 15.5u 0 15.501u {vddl})
vtx     tx_s     vss  pwl(0 {vddl} 0.5u {vddl} 0.501u 0
+                         5u 0 5.001u {vddl} 6u {vddl} 6.001u 0 7.5u 0 7.501u {vddl} 9u {vddl} 9.001u 0
+                         13u 0 13.001u {vddl} 14u {vddl} 14.001u 0 15.5u 0 15.501u {vddl} 17u {vddl} 17.001u 0)
vsel    sel_s    vss  pwl(0 0 1u 0 1.001u {vddl} 7.5u {vddl} 7.501u 0
+                         9u 0 9.001u {vddl} 15.5u {vddl} 15.501u 0)
vamp    amp_s    vss  pwl(0 {vddl} 4.5u {vddl} 4.501u 0 7.5u 0 7.501u {vddl}
+                         12.5u {vddl} 12.501u 0 15.5u 0 15.501u {vddl})
rrst    rst_s    rst_l     2k
rtx     tx_s     tx_l      2k
rsel    sel_s    sel_l     2k
ramp    amp_s    amp_rst_l 2k
rg2     vddl     en_g2_l   2k
rg4     vss      en_g4_l   2k
rdcg    vddl     dcg_l     2k

* photodiode: half of full scale in each transfer
isig    pd       vss  pwl(0 0 5.1u 0 5.11u 2.8n 5.89u 2.8n 5.9u 0
+                         13.1u 0 13.11u 2.8n 13.89u 2.8n 13.9u 0)

xdut    pd col out rst_l tx_l sel_l dcg_l amp_rst_l en_g2_l en_g4_l vrst vref vdcg iref vddl vdd vss
+       saslin_column row_load={row_load}
ccol    col      vss  2p
cout    out      vss  1p

.option method=gear reltol=1e-4
.control
set num_threads=1
save i(vdd) i(vddl) i(vvrst) i(vvref)
tran 2n 17.2u 0 10n
let vdd_mean = -999
let vddl_mean = -999
meas tran vdd_mean avg i(vdd) from=9u to=17u
meas tran vddl_mean avg i(vddl) from=9u to=17u
print vdd_mean vddl_mean > supply.txt
.endc
.end
