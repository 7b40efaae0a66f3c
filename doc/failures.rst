.. ============================================================================
.. failures.rst  design failures met while building saslin
.. ============================================================================

==========================
saslin design failure log
==========================

Each entry gives what failed, its cause and the fix now in the design.

1 Circuits
==========

1.1 Charge nonlinearity from a fast tx fall
   With a tx fall of a few ns the pixel alone showed 0.86 to 1.42 % charge
   nonlinearity (0.78 % with a 30 ns fall, 0.06 % with 200 ns). TX channel
   charge is pumped into the photodiode node, whose only capacitance is the TX
   junction (about 0.1 fF), and not all of it returns. A longer or wider TX
   made it worse, and doubling the FD capacitor only reached 0.68 %. Fix: the
   tx_driver leaf, whose fall is one vbn unit current into the row line.

1.2 Column settling with a long follower
   A 4 um by 2 um PMOS follower put about 25 fF of gate-to-column capacitance
   on FD. It is bootstrapped at DC but divides the settling loop gain, so the
   column time constant grew to about 0.7 us and never settled within the
   row. Fix: a 2 um by 0.5 um follower and 4.35 fF of cap_cmim on FD.

1.3 Summing-node wire load on the wrong net
   The estimated wire load in cap_array was first drawn from sum to out,
   which adds 15 fF to Cf and gives a gain-4 error of about -13 %. Fix: the
   load returns to ground.

1.4 Level-shifter latch load length
   Cross-coupled PMOS loads of 2 um length slowed the ss_hot delay to 4.6 ns.
   Fix: 1.5 um, which still leaves the pull-downs 10.6 times stronger at
   vddl 1.08 V and vdd 3.6 V, ss, -20 C.

2 Benches
=========

2.1 Sign of the current-injection ratio
   The first ota_loop deck took the current-injection ratio with the wrong
   sign. On a known two-pole loop it read 73.8 degrees for an exact 70.6, and
   at gain 1 it made the loop gain negative at low frequency. Fix: the ratio
   is the current into the summing-node side over the current into the OTA
   input, and i(vt) is the negative of the latter.

2.2 Operating point of a floating summing node
   A 1 TOhm resistor from out to sum, meant to set the DC level of the
   summing node in the amplify phase, sits at the level of gmin, and the
   operating point failed. Fix: a 1 GH inductor, which is a DC short and
   open above a few Hz. The noise bench uses the same for FD and pd.

2.3 Clock doubled through the adc_bridge
   With in_low below in_high the bridge passes an unknown between them, and
   Icarus counts 0 to x and x to 1 as two rising edges, so the sequencer ran
   1.8 times too fast. Fix: one threshold at vddl / 2.

2.4 Integrated noise in a numbered plot
   The noise bench read noise2.onoise_total, but the plot numbers depend on
   the analyses before it and the vector was missing. Fix: each total is
   copied to a control variable right after its analysis.

2.5 A NaN read as a number
   Tcl takes "nan" for a double, so the table reader passed a failed sample.
   Fix: fields must match a plain decimal or exponent pattern. Caught by its
   own test.
