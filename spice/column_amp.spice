* =============================================================================
* column_amp.spice  CDS amplifier: OTA, capacitor units, switches
* =============================================================================

.subckt column_amp col out vref amp_rst amp_rst_b en_g2 en_g2_b en_g4 en_g4_b
+ vbp vbpc vbn vbnc vdd vss vquiet

* amplifier
xota  vref sum out vbp vbpc vbn vbnc vdd vss ota

* capacitor units, in1 hard-wired to the column
xcap  col in2 in4 sum out cap_array

* reset and gain switches
* The reset switch's PMOS sits in a well on vquiet, a quiet level at least
* as high as the output, because the summing node floats through the read.
xsw   col in2 in4 sum out vref amp_rst amp_rst_b en_g2 en_g2_b en_g4 en_g4_b
+     vdd vss vquiet amp_switches

.ends column_amp
