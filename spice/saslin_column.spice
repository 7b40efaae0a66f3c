* =============================================================================
* saslin_column.spice  pixel, column bias, CDS amplifier, level shifters
* =============================================================================

.subckt saslin_column pd col out rst_l tx_l sel_l dcg_l amp_rst_l en_g2_l en_g4_l
+ vrst vref vdcg iref vddl vdd vss
+ params: row_load=100f

* pixel and column load
xpix   pd tx rst sel dcg vdcg vrst col vss pixel
xsrc   col vbp vbpc vdd column_source

* wiring estimate of the column from pixel to amplifier
cwcol  col vss 50f

* row lines, wire and gates of the whole row
* The four lines run the same length and each pixel hangs one small gate
* on each, so they take the same load: 20f for one pixel, 2p for 1,000.
cwrst  rst vss {row_load}
cwtx   tx  vss {row_load}
cwsel  sel vss {row_load}
cwdcg  dcg vss {row_load}

* bias
xbias  iref vbp vbpc vbn vbnc vdd vss bias_tree

* amplifier
xamp   col out vref amp_rst amp_rst_b en_g2 en_g2_b en_g4 en_g4_b
+      vbp vbpc vbn vbnc vdd vss vdcg column_amp

* level shifters, vddl to vdd. amp_rst swings to vdcg: the reset switch's
* gates face the summing node, which must not follow vdd during the read.
xlrst  rst_l     rst_h   rst_b     vddl vdd vss level_shifter
xltx   tx_l      tx_h    tx_b      vddl vdd vss level_shifter
xlsel  sel_l     sel     sel_b     vddl vdd vss level_shifter
xlamp  amp_rst_l amp_rst amp_rst_b vddl vdcg vss level_shifter
xlg2   en_g2_l   en_g2   en_g2_b   vddl vdd vss level_shifter
xlg4   en_g4_l   en_g4   en_g4_b   vddl vdd vss level_shifter
xldcg  dcg_l     dcg_h   dcg_b     vddl vdd vss level_shifter

* transfer and reset lines with their slow falls
* RST also falls through a ramp: a fast edge leaves more of its channel
* charge on FD and lowers the post-reset level.
xtxd   tx_h  tx  vbn vdd vss tx_driver
xrstd  rst_h rst vbn vdd vss tx_driver

* conversion gain line, high from vdcg
* DG is on through every LCG read and couples its gate to FD, so the line's
* high level comes from its own quiet supply and not from vdd. It falls
* through a ramp so that DG's channel charge leaves through fdx.
xdcgd  dcg_h dcg vbn vdcg vss tx_driver

.ends saslin_column
