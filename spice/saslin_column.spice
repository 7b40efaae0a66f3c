* =============================================================================
* saslin_column.spice  pixel, column bias, CDS amplifier, level shifters
* =============================================================================

.subckt saslin_column pd col out rst_l tx_l sel_l amp_rst_l en_g2_l en_g4_l
+ vrst vref iref vddl vdd vss

* pixel and column load
xpix   pd tx rst sel vrst col vss pixel
xsrc   col vbp vbpc vdd column_source

* wiring estimates: column from pixel to amplifier, row lines
cwcol  col vss 50f
cwrst  rst vss 100f
cwtx   tx  vss 100f
cwsel  sel vss 100f

* bias
xbias  iref vbp vbpc vbn vbnc vdd vss bias_tree

* amplifier
xamp   col out vref amp_rst amp_rst_b en_g2 en_g2_b en_g4 en_g4_b
+      vbp vbpc vbn vbnc vdd vss column_amp

* level shifters, vddl to vdd
xlrst  rst_l     rst     rst_b     vddl vdd vss level_shifter
xltx   tx_l      tx_h    tx_b      vddl vdd vss level_shifter
xlsel  sel_l     sel     sel_b     vddl vdd vss level_shifter
xlamp  amp_rst_l amp_rst amp_rst_b vddl vdd vss level_shifter
xlg2   en_g2_l   en_g2   en_g2_b   vddl vdd vss level_shifter
xlg4   en_g4_l   en_g4   en_g4_b   vddl vdd vss level_shifter

* transfer line with its slow fall
xtxd   tx_h tx vbn vdd vss tx_driver

.ends saslin_column
