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

1.5 Row line above vdd at the start of each fall
   The tx line rose 0.43 V above vdd at tt with 20 fF of row line and
   0.33 V at ff_hot (row_driver bench, 1 ns steps). The ramp device's gate
   was held at 0 V while the line was high, and jumped to its threshold
   through the 97 fF Miller capacitor as soon as the pull-up let go. First
   attempt: MHOLD holds the gate at a diode replica of MPD (twice its
   width) fed by MPSRC, so the ramp starts without a step. That left
   0.10 V at 20 fF, a 1 ns spike from MUP's own channel and overlap
   charge, because the input inverter turned MUP off in 0.2 ns. Fix: the
   inverter's pull-up is starved to 1 uA by MPLIM, so MUP turns off over
   about 15 ns while MPD already sinks its hold current. The peak is now
   under 5 mV above vdd at every corner and load, the fall slope is
   unchanged (9.0 to 11.1 V/us), and the driver's hold current adds about
   3.5 uA to the column.

1.6 Post-reset level after a fast rst edge
   With rst falling in a few ns, FD settled 72 to 91 mV below the 1.5 V
   reset level, because the reset switch's channel charge and overlap
   step both land on FD. The level came to 1.409 V at ff_hot with 20 fF
   of row line, against the 1.42 V that a drawn pixel needs. Fix: rst falls through its own tx_driver, and the level is
   1.450 to 1.455 V at every sign-off corner and both row loads, with the
   schematic pixel.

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

2.6 Overshoot read from a coarse time step
   The first row_driver deck ran with 1 ns steps and read 0.43 V of
   overshoot where 0.2 ns steps read 0.28 V for the same driver. The
   deck now steps at 0.2 ns, which resolves the inverter's 0.2 ns edge.

2.7 A failed measurement that passed its row
   The supply deck preset column_ua to -999 uA so that a failed meas
   could be seen, but -999 uA lies under the 120 uA maximum and passed.
   Fix: every deck writes its raw measurements to a file, still preset to
   -999, and a post script computes each figure and refuses a failed,
   missing or repeated one, whichever side the row's limit is on.
   tests/benches.test feeds every post script a failed record.

3 Noise and dynamic range
=========================

The first cut missed the stretch dynamic range (70 dB) at ss_cold, ss_hot and
ff_hot, with a reset-phase term of 207 to 262 uV against its 160 uV budget.
The attempts below were run with ``signoff sim signoff/saslin.toml noise`` and
the settling and ota_loop benches at the corners named.

3.1 Larger capacitor units alone (rejected)
   Units of 11.3 by 11.3 um (twice the area) with 4 pF of decoupling on vbp
   gave 71.5 dB at tt and 70.3 dB at ff_hot. Gain-4 settling rose from 412 to
   493 ns at ss_hot, because the bench's 20 kOhm column source sees 2 pF plus
   four input units, and that time constant sets the settling. The unit size
   is now the largest that leaves room for the extracted layout (3.4).

3.2 Frozen charge taken from the column voltage (bench error)
   The reset term formed the summing-node charge with v(col) on every input
   unit. The in2 and in4 units sit behind the gain switches, so their plates
   carry the switches' own kT/C, which the expression turned into a charge
   the node never holds. With each unit's own plate voltage the first cut
   reads 193 uV instead of 231 uV at tt. Fix: the corrected expression in
   the noise bench.

3.3 High-resistance reset switch (rejected)
   A 0.3 by 10 um reset switch (about 150 kOhm) narrows the reset-phase band
   below the loop crossing, where the OTA holds both plates of Cf, and cut the
   reset term to 141 uV at tt. The switch's pole with the summing node and
   its zero with Cf then fall around the crossing, and the reset-phase margin
   dropped to 54.5 degrees at tt and 50.9 degrees at ff_hot, under the
   project's 60 degree row. The pair would need more than about 1.3 MOhm to
   sit below the crossing, which no switch or kit resistor of sensible size
   gives. The switch is back at 2 um by 0.45 um.

3.4 Units of 9.8 um, vbp decoupling and low-gm vbp copies (kept)
   The vbp node carried about 90 uV of filter noise, and the column source,
   at a higher gm than the follower, passed it to the column. A 30 by 30 um
   PMOS gate capacitor (about 3 pF) on vbp and a vbp unit of 3u/2u per 1 uA
   (higher Vov, lower gm in every copy) lowered the column's share, and 9.8 um
   units lowered the kT/C terms. The result is 72.1 dB at tt and 70.8 dB at
   ff_hot, and gain-4 settling is 453.6 ns at ss_hot.

3.5 Smaller steps not kept
   A 1 pF output capacitor switched in during reset took the tt reset term
   from 179 to 169 uV, too little for a 26 um unit and two switches. Larger
   followers (4 by 0.5 um, 8 by 0.5 um, 2 by 1 um) changed the total by
   less than 2 % or raised it.

3.6 Bias start-up with the vbp capacitor
   With MDEC on vbp, the 0.3 MOhm filter device MRF made a time constant of
   about 1 us. Bias start-up grew to 6.3 us at ss_hot, and the first row of
   the chain bench read its reference while vbp was still moving (-27 mV/us
   at the reference, 2.6 % gain error against 1.1 % in the later rows).
   The filter's kT/C noise does not depend on its resistance, so MRF was
   shortened to 0.5 by 2 um (about 60 kOhm). Start-up is 1.4 us at ss_hot,
   the first row reads 1.0 %, and the ss_hot noise went from 215.4 to
   213.3 uV.

4 Layout
========

4.1 Summing-node coupling in the drawn array
   The first drawn column_amp read -1.9 % gain-4 error at tt against -0.19 %
   on the schematic. Magic couples metal edges up to 8 um apart, and the
   out wire and Cf's rim saw more of the summing node than any input unit
   did, which adds to Cf alone. Top-plate stubs on the input units, so that
   each unit crosses its bottom-plate rim four times as Cf does, the summing
   node moved out of the routing channel, and source buses under the
   switches brought it to -0.58 %. This entry first put the remaining
   -0.36 % on the array. It was mostly the reset switches (4.2), and the
   rest was the stubs (4.3).

4.2 Reset switches in parallel with Cf
   The kit's generators draw a via column on every strip, so MRP and MRN
   ran their out and sum strips side by side over the whole finger and
   added 0.546 fF from sum to out. The extracted sum-to-out coupling was
   1.888 fF, of which 1.334 fF is Cf's own share and 0.007 fF the rest.
   Fix: the switches are drawn without via columns, with two contacts per
   strip, out leaving on the left and sum on the right. With the 2 um
   switches the coupling fell to 1.449 fF (switches 0.107 fF) and the
   gain-4 error at tt moved from -0.519 to -0.224 %, its 3 sigma bound
   from -0.840 to -0.546 %. In the final amplifier (4 um switches, 8.6 um
   units) it is 1.395 fF: Cf 1.252 fF, switches 0.136 fF, rest 0.007 fF.
   The shares were found by extracting the cell with each region erased.

4.3 Input units short of Cf's coupling
   After the settling changes of section 7 the gain-4 bound at ff_hot was
   -0.802 %. Cf's straps span the gaps of the array, but the input units'
   stubs stopped 0.5 um past their edge, so Cf's plate saw 1.198 fF of the
   summing node against 1.044 fF for each input unit. Fix: the stubs reach
   2.2 um into the gaps (the one beside the output wire stays at 0.5 um).
   The difference fell to 0.097 fF and the bound to -0.679 %.

4.4 Well ties and via enclosures of the drawn pixel and column source
   The first DRC runs of both cells failed NW.e1 (an n-well tie inside thick
   oxide needs 0.62 um of well around it), V1.c (a 0.2 um metal1 strap
   under a via1) and, in the column source, LU.a (the top of the cascode
   lay more than 20 um from the only tie). Fix: wider wells, a 0.3 um
   metal1 square at every via1, and a tie at each end of the column
   source's well.

4.5 Follower drain open in the drawn pixel
   After the follower's contact strips were shortened, the drain wire
   stopped below the strip and extraction gave two drain nets. Fix: the
   wire runs up to the strip's centre.

4.6 Pixel nets not found under a layout fault
   The model bench probes xpix.drain, and under a planted layout fault only
   nets labelled in the top cell can be probed, so the run stopped with
   "no such vector". Fix: fd and drain are labelled in the pixel.

4.7 Schematic faults of the pixel no longer caught
   Once saslin simulated the pixel extracted, the two planted faults in
   pixel.sch changed nothing that ran (the follower ratio read 0.0158 with
   the bulk on vss). Fix: both are patches of the layout script. The
   follower's well tapped to vss gives a ratio of 680.6 at tt, and the FD
   capacitor's bottom plate on the column an agreement of 0.351 % at tt.

4.8 FD wiring of the drawn pixel (budget missed)
   The plan allows 0.5 fF of extracted FD wiring; the drawn pixel has
   1.364 fF, of which 0.017 fF goes to rst and 0.019 fF to tx, both within
   their own budgets. About 0.36 fF is the capacitor's top-plate edge over
   its own bottom-plate rim, which the cap_cmim model already counts
   (40 aF/um, about 0.26 fF), 0.2 fF the top-plate strap (at least
   1.64 um wide by rule), 0.32 fF the via stack to the top plate and
   0.48 fF the follower's gate and the FD wire. Attempts, as total FD
   wiring: first draft 1.470 fF; capacitor under the stack, narrower FD
   wire, shorter follower strips and the rst wire leaving to the left,
   1.429 fF; four gaps between the stack and the bottom plate, 1.378 to
   1.437 fF; smaller metal2 to metal4 squares in the stack, 1.364 fF
   (kept); separate TX and RST diffusions, 1.46 to 1.51 fF; the stack
   beside the FD wire, 1.536 fF. The wiring is linear capacitance, mostly
   to vss, so it lowers the conversion gain (C_FD 5.65 fF at tt against
   5.15 fF on the schematic) but not the linearity. The schematic's
   estimate CW1 was raised from 0.3 to 1.0 fF to match.

5 Sequencer flow
================

5.1 Core below 100 um after snapping
   The first run asked for a core of 20 to 120 um on both axes. The
   floorplan snapped it to the site grid (0.48 um by 3.78 um) and kept 25
   rows, a core 94.5 um high, too small for the power ring. Fix: die and
   core edges on the grid, 210 sites by 27 rows (100.8 by 102.06 um).

5.2 No per-corner slack in the stock report
   The final report of the flow gives the worst slack over both corners
   only, and report_worst_slack in this OpenROAD takes no corner (STA-0562).
   Fix: a hook after the final report writes report_checks -scenes for each
   corner, setup and hold, and the reader takes the worst from it.

5.3 Routing violations do not stop the flow
   A run made to test the reader, with DETAILED_ROUTE_END_ITERATION = 1,
   left 5 Metal2 and Metal3 spacing violations, and the flow still ended
   with exit status 0. The figure route_violations is therefore read from
   the router's own count and checked against the entries of its DRC report,
   and the limit on it fails such a run.

6 Real-number model
===================

6.1 String parameter not passed to the model
   The model first took its parameter file as a string parameter. Icarus 13
   stops with "Unable to bind variable" when a testbench passes a string
   parameter that the model uses in its variable initialisers, and it has
   no associative arrays or case on strings for a keyed reader either. Fix:
   the model reads the file named by the plusarg +saslin_column, and looks
   each name up with a plain string compare.

6.2 Gains of zero from a race at time 0
   The first model chose its gain and offset in an always block with an
   implicit event list. It ran at time 0 before the initialisers had read
   the parameter file, and was never woken again because the enables did
   not change, so the output stayed at out_reset. Fix: gain and offset are
   functions called where the output is computed, and every block that
   reads parameters has an explicit event list.

6.3 Photodiode charge sharing not kept
   The model's full-scale output is 1.4 % above the transistors' at every
   corner, while the two nonlinearity curves agree within 0.014 % of full
   scale. An AC run of the pixel gave 0.19 fF on the pd node with TX off.
   Sharing the signal charge with that capacitance at the end of the
   transfer would lower the model's swing by about 3.5 % (0.19 fF against
   5.4 fF), which is more than the difference. The charge left on pd when
   the slow TX fall ends was not simulated apart, so the term was not kept,
   and the gain difference is stated in the datasheet.

6.4 Sweep stopped on the parameter file's comment
   The first full run of ``make sweep`` (on commit 4fb2e87) read each
   corner's parameter file with the strict 'name = number' reader of the
   benches, which refuses the file's first line, a comment. Every corner
   was recorded as failed; the transistor part ran and gave 0.0743 %
   against 0.0730 % for the model. Fix: a parameter-file reader in the
   model's fit code skips comment lines and refuses a garbled or repeated
   name, with tests.

6.5 Sequencer testbench against the timed model
   The testbench checked the reference and the sample to 10 uV of a
   settled model, and failed 29 times once the model carried its settling.
   Fix: it checks the settled sample to 10 uV, the lagged reference and
   sample to the model's band times the gain, and fails on every report of
   the model.

6.6 Early-sample band taken at the output
   A band of 0.8 mV at the output would have reported the planned row at
   gain 4 at ff_hot, where the column's own lag at shs, times 4, is 0.9 to
   1.05 mV. Fix: the band is referred to the column through the gain (0.1 %
   of the 0.8 V FD swing).

6.7 Garbled parameter accepted
   The model's parameter reader took "1.4x276" as 1.4. Fix: a line must
   parse whole, and a repeated name stops the run.

6.8 Post-reset level from the wrong reset path
   model_pixel released its pixel through a bare level shifter, while the
   column now lets rst fall through its own driver. Fix: the post-reset
   level comes from a row run of the whole column.

7 Margins
=========

The margins of 20 % on settling (400 ns) and on the gain-4 bound (0.8 %)
were reached in three recorded attempts on the column amplifier, each
judged with ``signoff sim`` at tt, ss_cold, ss_hot and ff_hot. Figures are
given in that order.

7.1 Settling floor of the bench
   400 ns looked out of reach with OTA current alone. The bench's 20 kOhm
   source drives 2 pF plus the four input units, a 52 to 54 ns pole, and an
   ideal amplifier would still need about 357 ns at tt. With 9.8 um units
   schematic runs reached 408 ns at ss_hot at the OTA's 75 uA limit. The
   units were therefore cut to 8.6 um together with about 1.7 times the
   input pair's gm (388 uS at ss_hot).
   Attempt 1: tail 56 uA, input pair 200 um, cascode branches 8 uA, 60 um
   by 1 um NMOS cascodes, 8.6 um units, 4 um reset switches. Settling 379.6,
   383.5, 393.0 and 375.5 ns and gain-4 bound -0.640 to -0.677 %, both met,
   but the reset-phase margin fell to 55.1 to 56.2 degrees (7.2).
   Attempt 2: tail 52 uA, pair 160 um, 10 uA branches, 30 um by 0.8 um
   cascodes, the pair's drain and tail metal apart. Settling 381.7 to
   395.8 ns and the reset-phase margin 63.8 to 64.7 degrees, met, but the
   gain-4 bound was -0.802 % at ff_hot (4.3).
   Attempt 3: the stubs of 4.3. Every row met, settling 381.9, 385.9,
   396.0 and 377.6 ns and the gain-4 bound -0.653, -0.637, -0.637 and
   -0.679 %. The OTA now takes 72 uA, inside its 75 uA maximum, and the
   column 91.3 uA at tt.

7.2 Reset-phase margin at 55 degrees
   The folding node fb carried 124 fF of wiring in attempt 1, 34 fF of it
   from the pair's drain and tail strips facing each other over 10 um
   fingers, and the 60 um cascode gate added more; the reset-phase loop
   crossed at 45 MHz. Fix: drain and tail metal apart (fb 98 fF), shorter
   cascodes, 10 uA branches, 4 um reset switches.

7.3 Gain error from the cascode
   fb follows the output by 1/(gm6 ro6), and the input pair's
   gate-drain capacitance carries that onto the summing node. On the
   schematic, widening the pair from 80 to 240 um with 0.7 um cascodes
   cost -0.18 % of gain-4 error. The cascodes are 0.8 um long, as a
   compromise against the reset-phase margin.

7.4 Start-up bench without a figure
   The start-up bench held its OTA design current at 52.4 uA and refused
   the new 72 uA as more than 20 % off. Fix: 72.0 uA.

8 Conversion gain modes
=======================

The figures below come from ``signoff sim signoff/saslin.toml charge_nl
--at hcg=1`` on the schematic pixel at the corner named, unless an entry
names the drawn pixel.

8.1 HCG post-reset level with a 0.3 um DCG switch
   With DG drawn as wide as RST and TX, FD settled at 1.186 V after reset at
   tt, against the 1.3 V row. DG's gate-to-FD capacitance when off is about
   0.1 fF a side, and dcg still falls about 2.2 V after DG has opened, on a
   C_FD near 1 fF; RST holding fdx removes only the channel charge. Fix: DG
   at 0.15 um, a dogbone whose contacts it shares with RST and TX, which
   halves the overlap and gives 1.34 to 1.38 V at tt and ff_hot.

8.2 Correction junction forward-biased through the transfer
   The junction's n-well was first tied to vrst, as planned, with a 0.35 by
   0.35 um p+ diffusion sized for that bias. In an HCG row TX's gate lifts
   FD 0.5 to 0.6 V above vrst while TX is open, because C_FD is only about
   1 fF, and the junction then conducts. At ff it carried 0.16 fC at 27 C
   and 0.34 fC at 85 C through each transfer, the dark level fell 0.38 V
   and the nonlinearity came to 26 %. Without the junction the dark level
   moved 38 mV. Fix: the well on vdcg (3.0 V), which stays at least 0.9 V
   above FD in every phase, and the diffusion re-sized from the same HCG
   sweep to 0.6 by 0.6 um for its reverse bias of 1.6 to 2.3 V. The dark
   level then moves 12 to 13 mV at tt and ff_hot. vdcg's own ripple now
   reaches FD in HCG as well.

8.3 A smaller follower while 8.2 was open (not kept)
   Before the junction was found conducting, the follower was cut to 1 by
   0.4 um to lower its bootstrapped gate capacitance against the HCG C_FD.
   The dark level moved further (0.72 V at ff_hot), because the smaller
   C_FD let TX lift FD higher into the junction. The 2 by 0.5 um follower
   was kept.

8.4 FD coupling in the drawn pixel
   The first drawings put RST, DG and TX in one row just above the
   follower's well and the junction above them, so that FD climbed past
   the gate pads. Extracted couplings, as FD to dcg, tx and sel, against
   0.02, 0.1 and 0.008 fF:

   - FD on metal2 between the DG and TX pads, tx line below vdcg: 0.057,
     0.137 and 0.016 fF.
   - Row lines above vdcg: 0.045, 0.070 and 0.017 fF.
   - A vdcg metal2 shield beside FD's riser: dcg 0.034 fF, but FD to vdcg
     rose to 0.44 fF.
   - TX's pad below the row and FD on metal1 beside DG's pad: 0.149, 0.145
     and 0.017 fF.

   Most of the dcg and tx coupling was the risers running beside FD, and
   most of the sel coupling RS's gate under the follower's. Fix: the gate
   row at the top of the cell with every gate climbing from its pad, FD one
   metal1 strip down from the row past the junction to the follower, RS
   moved right of the follower, and the capacitor raised from 3.0 to 5.6 um
   (fdx to sel 0.012 to 0.005 fF). FD to dcg is 0.008 fF, to rst below
   Magic's threshold, to tx 0.012 fF and to sel 0.005 fF. The pixel is
   11.8 um high.

8.5 FD wiring of the redrawn pixel (budget missed)
   FD's wiring is now FD's alone. In the final drawing (after 8.7 and 8.8)
   it is 0.728 fF, of which 0.159 fF is to col and bootstrapped by the
   follower and 0.31 fF to vss. The strip must run 4.3 um from the gate row
   to the follower, because the junction's well stands 1.8 um above the
   follower's (NW.b1) and 0.62 um below the row's n+ (NW.d1). With the
   first drawing of 8.4 it was 0.805 fF; the same strip on metal2 gave
   0.945 fF. The schematic carries 0.57 fF to vss and 0.16 fF to col on
   FD, and 2.0 fF on fdx.

8.6 Noise from the correction junction's gmin
   With the drawn pixel the noise bench gave 1224 uV at tt and 1300 uV at
   ff_hot, against 197 and 226 uV before. Without the junction it gave
   197 uV. ngspice puts its gmin (1e-12 S) across every diode and counts
   the current through it as diode current, so each of the dpantenna's
   three diodes carried 1.5 pA into FD, with its shot noise. In the noise
   bench that current drives FD's 1 GH choke, which resonates with C_FD
   near 60 kHz. In the transient runs the same gmin leaked about 5 pA from
   FD. Fix: gmin = 1e-15 S in every configuration that simulates the
   pixel (benches/column.toml, signoff/pixel.toml, column_source.toml and
   pixel_tile.toml). The noise bench then gives 229 uV at ff_hot; with
   1e-14 S it gave 230 uV at tt.

8.7 Crosstalk between the tile's columns
   The first drawn tile read 3.12 to 3.50 % of full scale against the
   0.1 % row (``signoff run signoff/pixel_tile.toml``), while its schematic
   read 0.001 to 0.002 %. The pixel's TopMetal1 strap from the capacitor's
   top plate (fdx) up to its stack faced the next column's strap 3.3 um
   away, 0.204 fF in Magic's extraction; in LCG fdx is part of FD. First
   attempt: fdx on the capacitor's bottom plate and vss on its top plate,
   with a vss metal5 wall between the plates of neighbouring columns:
   0.55 % at tt, the columns' FD and fdx still 0.035 fF apart through
   metal1 and the stack's pads, because Magic counts sidewall coupling out
   to 8 um. Fix: vss walls at the cell's right edge on metal1 and metal4,
   and on metal3 between the row lines: 0.0012 fF and 0.029 % at tt. The
   bottom plate then coupled fdx to sel by 0.017 fF, which in LCG is about
   one electron for a 10 mV step on vdd; a vss metal4 plane under the plate
   and a vss guard row on metal3 between sel and the follower bring FD and
   fdx together to 0.004 fF of sel.

8.8 HCG output still moving at shs
   With the drawn pixel at ff_hot the HCG output still moved 2.0 mV in the
   last 50 ns before shs, and runs with a 10 ns maximum step scattered by
   about 1 mV against 2 ns steps, one point of the charge curve 0.165 %
   off its line. TX's gate lifts FD by about 0.6 V when it opens, and FD
   and col then settle together: the follower's bootstrapped gate (3.1 fF
   at 2 by 0.5 um) is twice the HCG C_FD, so the loop through it slows the
   column's settling about threefold. A slower tx fall (a 12 um ramp
   capacitor, about 4.4 V/us) left 3.2 mV in the last 50 ns. Fix: a 1 by
   0.4 um follower, 0.7 mV in the last 50 ns; the LCG noise at ff_hot rose
   from 229 to 242 uV and the HCG nonlinearity is 0.07 to 0.14 % at tt,
   ff_hot and ss_cold.

8.9 Supply step through the amplifier's reset switch
   The supply-step bench (10 mV on vdd 0.95 us before shs) first read 5.6
   to 7.3 electrons in LCG and 1.4 to 1.7 in HCG at the four corners,
   against 1. FD itself moved 0.2 to 0.8 electrons. The reset switch's
   PMOS across Cf had its n-well on vdd and its gate driven to vdd while
   open, and both face the summing node, which floats through the read:
   141 of the 164 uV at the output at tt. Fix: that PMOS in a well of its
   own on a new column_amp port, vquiet, tied to vdcg in the column, and
   the amp_rst level shifter supplied from vdcg, so the gate swings to
   vdcg too. LCG then read 1.17 electrons at tt.

8.10 Column current following vbp after a supply step
   The rest of the LCG error was the same in electrons at gains 1 and 4,
   so it lay ahead of the amplifier: vbp followed the 10 mV step only to
   within 64 uV at first, through MDEC against its wiring to vss, and came
   back through MRF with a time constant near 0.4 us, so at shs the column
   source still carried about 0.4 nA more and col read 17 uV high. First
   attempt: MDEC 15 by 15 um (about 1 pF), 0.53 electrons at tt but 1.12
   at ss_hot. Fix: MDEC 15 by 15 um and MRF 1.5 um wide (about 20 kOhm),
   0.30 electrons at tt and 0.46 at ss_hot, with the noise at ff_hot
   unchanged (240 uV) and start-up at ss_cold in 1.3 us.

8.11 Model tests tied to the old C_FD
   After the typical model parameters were regenerated with the drawn
   pixel, two model tests failed: they took 13.2 and 39.6 fC as three and
   nine times full scale and 4.4 fC as past full scale at gain 4, figures
   of the 5.85 fF C_FD. With fdx and the capacitor's wiring the typical
   LCG C_FD is near 7.9 fF, so 13.2 fC left FD at -0.19 V, above its floor,
   and 4.4 fC gave 3.246 V at gain 4, below the output limit. The
   parameters were committed without running the test suite. Fix: the
   tests take their charges from the typical parameters (the C_FD a 1 fC
   row shows, the floor and the output headroom), and the test suite runs
   before any parameter file is committed.

8.12 Correction junction fitted with the column's wiring
   The model bench printed a correction junction of 0.545 to 0.555 fF at
   the HCG post-reset level, while the cfd bench with and without the
   junction differed by about 0.26 fF (``make datasheet``, tt). The
   junction's capacitance was read from the current of pixel a's vdcg
   source against FD, and pixel a's column follows FD: its extracted
   wiring to vdcg (0.164 fF) and FD's own (0.065 fF) came in with it. The
   fit read it in LCG, where fdx's wiring to vdcg (0.050 fF) came in too.
   The model's C_FD was right in total, because the constant term took up
   the difference, and so were both agreements. Fix: the current read on
   pixel b, whose column is quiet, and fitted from the HCG sweep. It gives
   0.338 fF at tt, the junction and FD's own wiring to vdcg; the
   agreements are unchanged (0.0033 and 0.1005 % at tt).

8.13 Crossed-corner record always marked with local changes
   The header of doc/crossings_table.md named every run "with local
   changes", also from a clean tree: the recipe asked git for changes
   after the redirect had emptied the table. The model parameter recipe
   had met the same fault and reads the commit first. Fix: the crossings
   recipe reads the commit before the run as well.

9 Row timing, model full scale and run time
===========================================

The figures below come from single ``signoff sim signoff/saslin.toml`` runs
of the bench named, at tt unless an entry names the corner.

9.1 HCG sample taken before the column settled
   With one row timing for both modes, shs came 1.45 us after the tx fall
   command, and in HCG the column's time constant is 224 to 261 ns against
   138 to 162 ns in LCG. The chain's HCG row read 2.511 % of gain error at
   tt and 3.227 % at ff_hot, against 1.12 to 1.19 % in its LCG rows, and the
   model reported every HCG sample as early. A faster column would have
   needed more column current in every row of both modes. Fix: the Amplify
   step of an HCG row is 46 clocks instead of 30 (rtl/row_timing.svh), so
   shs comes 2.25 us after the command, more than seven time constants
   after the tx line is off. The chain's HCG row then reads 1.153 % at tt.

9.2 A deck parameter taken from another .csparam
   charge_nl.sp first set its stop time as the sample time plus one clock,
   with both as .csparam lines. ngspice refused the deck ("Cannot compute
   substitute"), because a .csparam is not a .param that another expression
   can read. Fix: each is written out from the row timing's .param lines.

9.3 Model full scale 6 % high in HCG
   The model's output swing at the HCG full-scale charge was 5.9 % above
   the transistors' at tt (7.6 % at ss_cold), and 1.5 % in LCG. A transient
   of the pixel with its row drivers showed why: while tx is high pd and
   TX's channel are joined to FD, and when TX goes off pd keeps about 0.12
   fF for every volt that FD has fallen, about a tenth of the HCG signal.
   In a dark row pd hands FD part of its own charge, so FD falls 26 mV with
   no signal. The model had put the whole charge on FD. Fix: the model
   carries the charge that stays off FD as a function of FD's level after
   the transfer, fitted from that transient (benches/model_transfer.sp) at
   each corner, not from the charge_nl grid it is compared against. The
   full-scale difference is then 0.04 to 0.11 % in both modes.

9.4 Sequencer testbench after the model change
   With the charge kept on pd, the sequencer testbench reported 95
   failures and 21 unsettled HCG rows, because it still computed FD after a
   transfer with the function that puts the whole charge on FD. Fix: it
   calls the model's own function for the charge that reaches FD.

9.5 Time steps in the quiet parts of the row (not kept)
   The HCG charge_nl runs need steps of at most 2 ns. With 10 ns the
   post-reset FD level moved 1.4 mV and the full-scale charge 0.4 %, which
   would take most of the model's 0.5 % full-scale budget. Steps of 2 ns
   forced only through each edge of the row (a pulse source with a limited
   pulse count), with 10 ns elsewhere, left the same 1.3 mV, because FD
   floats between the edges and its charge drifts with the longer steps.
   The HCG runs keep 2 ns throughout.

9.6 Operating point lost with KLU
   KLU had made the HCG charge_nl runs about 8 % faster. With the merged
   amplifier netlist (9.7) the operating point of the 20 fF row-load runs
   failed in gmin and source stepping ("singular matrix" at a PSP noise
   node) at tt in both modes, while the default solver found it at once.
   Fix: every transient deck uses the default solver again.

9.7 Extracted amplifier fingers
   The simulations spent most of their time in the drawn amplifier, which
   Magic extracts as one device for each finger pair: 110 of the column's
   about 145 MOS devices. Magic's own merge was tried first. "merge
   aggressive" on the hierarchical GDS put a whole net's junction on one
   finger and then multiplied it by m (2,150 um2 on one folding node), and
   "merge conservative" on the flat layout kept the first finger's
   junctions for all, so the tail had 15.6 um2 too much and the folding
   nodes 1.5 to 3 um2 off. Fix: Magic's flat extraction with no merge, then
   layout/fingers.tcl groups the fingers on the same nets and sizes and
   shares their summed junction areas and perimeters out over m, so each net
   keeps exactly what Magic extracted. The kit's models scale mismatch with
   m. 110 devices become 21, the wiring capacitance is the same 864.6 fF,
   settling reads 396.2 ns at ss_hot against 396.1 ns, and one transient
   of the charge_nl deck, run side by side with the old netlist, took 8.6 s
   instead of 13.7 s.

9.8 Full-scale search in one pass
   With the first guess of charge_nl's full-scale search set near the
   typical charge per volt, one pass met the swing within 2 mV at every
   corner, but the same deck without the correction junction, whose FD is
   about a quarter smaller, missed it by more than 10 mV, and the post
   script refused all four runs of that stretch row in a whole
   ``make test``. Fix: a pass whose FD step misses the swing by more than a
   tenth is followed by another from its own figure, at most three in all,
   so the corrected pixel takes one pass and the uncorrected one two.

10 Settling from the pixel's follower
=====================================

The figures below come from ``signoff sim`` of the settling bench
(benches/column_step.sp), given at tt, ss_cold, ss_hot and ff_hot in that
order. The attempts ran the pixel's schematic netlist with the follower
changed, every other block as in the sign-off configuration. The drawn
pixel and its schematic read the same with the 1 um follower (1031.6 and
1031.0 ns at tt, 1182.5 and 1181.8 ns at ss_hot).

10.1 Settling judged from a 20 kOhm source
   The settling row was judged on the amplifier with its column stepped
   through 20 kOhm into 2 pF, about a third of the follower's output
   resistance. Driven by its own pixel, as in saslin_column, with FD
   stepped by 0.2 V through RST and DG, the output settles to 0.1 % in
   1031.6, 994.8, 1182.5 and 1087.0 ns against 500 ns, where the amplifier
   alone takes at most 396.2 ns. A line fitted, by a script not kept in the
   project, to the logarithm of col's error from 0.5 to 0.8 us after the
   step gives a time constant of 153.6, 148.5, 175.1 and 161.8 ns. With the
   lone follower's 17.0 uS at tt and 15.1 uS at ss_hot (10.5), col carries
   about 2.6 pF: the 2 pF line, 50 fF of wiring and about 0.5 pF of input
   units, switches and the amplifier's wiring. Fix of the bench: the
   settling row is judged on the column driven by its pixel; the column
   amplifier's own configuration keeps the 20 kOhm source. The row is on
   signoff/pending after the three attempts below.

10.2 Follower 4 um wide in two fingers (attempt 1, missed)
   The widest follower that keeps HCG C_FD within its 1.8 fF row: 1.784 fF
   at tt on the schematic pixel, against 1.272 fF with 1 um. Settling
   631.6, 600.6, 730.7 and 676.6 ns. The HCG noise at ss_hot rose from
   2.942 to 3.414 electrons on the schematic pixel, against the row's 3.0.

10.3 Follower 16 um wide in four fingers (attempt 2, missed)
   Settling 432.6, 397.4, 514.9 and 481.3 ns, missed at ss_hot. HCG C_FD
   3.85 fF at tt.

10.4 Follower 32 um wide in eight fingers (attempt 3, not kept)
   Settling 381.1, 343.0, 460.2 and 432.8 ns, met at every corner. HCG
   C_FD 6.59 fF and LCG C_FD 13.4 fF at tt, so the HCG C_FD row fails by
   3.7 times and HCG is no longer a mode of its own. Eight fingers of
   4 um do not fit the 5.8 um pitch beside TX, DG, RST, RS and the
   capacitor either.

10.5 Why the 1 um follower stays
   A lone follower (L = 0.4 um, bulk on source) at 2 uA, read by an AC run
   of its output conductance in a deck not kept in the project, gives
   17.0 uS at 1 um at tt, and 15.1, 24.3, 33.7, 37.4 and 41.5 uS at 1, 4,
   16, 32 and 128 um at ss and 85 C. gm/Id nears its weak-inversion ceiling, so col's time constant
   stays above about 60 ns at ss_hot however wide the device. The cfd
   bench at tt read 1.272, 1.443 and 1.784 fF of HCG C_FD at 1, 2 and
   4 um: each micrometre adds about 0.17 fF, the share of the gate's
   capacitance that the follower does not bootstrap. Within the 1.8 fF row
   the follower stays near 4 um, col's time constant near 107 ns at ss_hot
   and the settling at 730.7 ns. By hand calculation, taking the
   amplifier's whole 0.5 pF off col would still leave about 590 ns. A
   wider follower costs HCG conversion gain and noise and still misses the
   row, so the 1 um follower is kept.
