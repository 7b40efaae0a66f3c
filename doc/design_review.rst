.. ============================================================================
.. design_review.rst  review findings on the saslin plan and their cover
.. ============================================================================

===========================
saslin design review record
===========================

1 Findings on the plan
======================

The plan was reviewed by reading and hand calculation before any design work.
Every finding below came with a failing case, and the plan was changed before
the circuits were drawn. The last column names the run or test that covers the
finding now. Runs named ``signoff sim`` are single-bench runs; the full
``signoff run`` covers every corner. Figures on the amplifier come from the
extracted column_amp layout, all others from schematic netlists.

.. list-table::
   :header-rows: 1
   :widths: 4 34 9 27 26

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - Settling at gain 4, ss_hot. Parked feedback units loaded the summing
       node, so the feedback factor was 0.11 and 0.1 % settling took about
       560 ns.
     - serious
     - Gain set on the input side with one fixed Cf unit, so the feedback
       factor stays near 0.17 at every gain.
     - settling bench at every corner (461.6 ns worst, ss_hot, extracted);
       noise bench prints 1/beta at gain 4.
   * - 2
     - Loop gain read with a single voltage injection at the high-impedance
       OTA output gives a wrong loop.
     - serious
     - Two-injection (Tian) loop gain with the probe between the summing node
       and the OTA input.
     - ota_loop bench; tcltest margin-1 (known 60 degree two-pole record).
       On the drawn amplifier the probe sits in a copy of the extracted
       netlist with the OTA's inverting-input gates split from the summing
       node. small_step bench: no overshoot, and the margins implied by its
       rise times lie within 1.5 degrees of the loop gain at every corner run
       (doc/crossings.rst, section 4).
   * - 3
     - Gain-4 error of an inverting stage computed with a rising reference
       read -200 % or drove the output below its floor.
     - serious
     - Falling 0.2 V column step; input step taken as before minus after,
       output step as after minus before.
     - tcltest gain-1 to gain-4 (-4.04 reads +1.00 %, -3.96 reads -1.00 %,
       a non-inverting record fails).
   * - 4
     - Reset phase with unity feedback into 1.4 pF crosses near twice the
       amplify crossing; the reset switch adds a pole; margin near 50 degrees.
     - serious
     - Folding-node and switch poles at least four times the reset crossing;
       project row on the reset-phase margin.
     - ota_loop reset_margin_deg at every corner (74.4 degrees worst,
       ss_cold, extracted).
   * - 5
     - Without added capacitance C_FD is 1 to 1.5 fF, so reset feedthrough
       reaches 0.3 V and the swing ends near 0.45 V.
     - serious
     - About 4 fF of cap_cmim on FD; feedthrough budget 100 mV; project row
       on the post-reset FD level.
     - charge_nl prints fd_reset_v and cfd_ff at every corner (1.415 V and
       5.04 fF at ff_hot). The model bench fits C_FD(V) from an AC run of
       the pixel at every corner; its constant part (cap_cmim, wiring and
       overlaps) is 4.66 fF of the 5.38 fF at the reset level at tt. The planted fault
       fd_cap_on_column, with the cap_cmim's bottom plate on the column,
       drops the model's C_FD to 1.06 fF and fails model_agreement.
   * - 6
     - Reference read 0.1 us after amp_rst falls catches the reset-switch
       transient.
     - moderate
     - Reset-sample step of 0.5 us; reference read 50 ns before tx rises.
     - chain prints the output slope at the reference instant for each row.
   * - 7
     - Gain code 11 decoded to gain 1.33, and enables changed while amp_rst
       was low.
     - moderate
     - Thermometer enables, codes 11 and reset decode to gain 1, enables
       load only at row start with amp_rst high.
     - chain row 4 runs code 11 at gain 1. The sequencer bench checks the
       decode of all four codes and of reset, and that the enables change
       only while amp_rst is high, with a code change tried in every step
       (0 failures, ``signoff sim`` of the sequencer bench). The planted
       fault gain_code_11_as_gain_4 must fail it.
   * - 8
     - Gain-4 error over 30 samples at the lowest-gain corner came near 0.9 %
       with 49 um2 units and 70 dB of gain.
     - moderate
     - 64 um2 units and at least 74 dB of OTA gain at every corner. The units
       are now 96 um2, set by the noise (doc/failures.rst, section 3).
     - gain4 bench, 30 samples at each corner (3 sigma bound -0.89 % at
       ff_hot, extracted; the drawn array adds about -0.36 % against the
       schematic at tt).
   * - 9
     - Reset noise freezes on the whole summing node, not on Cin alone; the
       dynamic range fell to 68.7 dB.
     - moderate
     - Input-side gain switching; budget 240 uV and 70.5 dB.
     - noise bench prints the reset and amplify terms apart at every corner,
       each split between the amplifier's own devices and the column. The
       amplifier's frozen charge is 138.5 uV at ff_hot, within the 160 uV
       budget, and the dynamic range is 71.0 dB or more at every corner
       (both extracted).
   * - 10
     - The NMOS twin reaches only 0.2 to 0.3 % nonlinearity, so a PMOS
       follower at 0.1 % would miss the ratio.
     - moderate
     - PMOS follower budget 0.07 %.
     - sf_twin at tt (0.0027 % against 0.170 %, ratio 0.016).

2 Cases from the second reading
===============================

Two further cases were found by reading the plan and the specification. Both
held for the plan and were acted on.

.. list-table::
   :header-rows: 1
   :widths: 4 34 9 27 26

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 11
     - The plan reset the photodiode with FD at the start of every row, which
       drains the charge integrated over the frame, so a sensor would read a
       dark image. The bench hid it by delivering charge only inside the
       transfer pulse.
     - serious
     - tx stays low from row start until Transfer. The photodiode is reset in
       Release (rst and tx high), which starts the next exposure, and is held
       reset while the sequencer is in reset.
     - chain runs the new sequence and fails a row whose tx rises before the
       transfer step. The sequencer bench checks that tx stays low from row
       start until Transfer, that tx and rst are high together in Release and
       in sequencer reset, and the model's output at shs against the charge
       integrated since the last Release (0 failures).
   * - 12
     - vdd and vddl are separate supplies, but every corner moved them
       together. A latch at vddl 1.08 V and vdd 3.6 V, ss, -20 C has the
       weakest pull-downs against the strongest PMOS.
     - moderate
     - Project row level_shift_crossed_supplies; pull-downs about ten times
       the cross-coupled PMOS.
     - level_cross at ss_cold with vdd 3.6 V (2.68 ns against 10 ns).

3 Changes since the plan
========================

One change to the block list was made after simulation. It has not had an
independent review.

.. list-table::
   :header-rows: 1
   :widths: 4 34 9 27 26

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 13
     - A tx edge of a few ns pumps TX channel charge into the photodiode node,
       whose only capacitance is the TX junction, and part of it does not
       come back. The pixel alone reached 0.86 to 1.42 % charge nonlinearity.
     - serious
     - New leaf tx_driver after the tx level shifter: fast rise, fall limited
       by one vbn unit (2 uA) into the 100 fF row line, about 165 ns. The
       fall now has its own Miller ramp (T1 in section 4).
     - charge_nl at every corner (0.059 to 0.071 %).

4 Review of the tx_driver change
================================

The tx_driver leaf of row 13 was reviewed on its own after the first cut. The
three findings below were confirmed by single charge_nl runs of the first cut
(0.45 % and 1.392 V with 2 pF of row line at ff_hot) and are fixed in the
current driver. T1 and T2 quote the sign-off run, with the amplifier
extracted. T3 quotes single ``signoff sim`` runs of the chain made before
the amplifier was drawn, on schematic netlists.

.. list-table::
   :header-rows: 1
   :widths: 4 34 9 27 26

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - T1
     - A real row line holds 1 to 2 fF a pixel, about 2 pF for 1,000 pixels,
       so one vbn unit gives about 1 V/us. At ff_hot tx is still near 2.1 V
       at shs and TX conducts, so the charge nonlinearity rises and the
       post-reset FD level falls under 1.4 V in back-to-back rows.
     - serious
     - Miller ramp inside tx_driver: a 1 uA mirror branch of its own charges
       a 97 fF cap_cmim between the pull-down gate and the row line, so the
       fall is about 10 V/us at any load from 20 fF to 2 pF. The row-line
       load is a parameter of saslin_column.
     - Project rows charge_nonlinearity_row_load and fd_reset_level_row_load
       at 20 fF and 2 pF at every corner. In the sign-off run the
       nonlinearity is 0.057 to 0.074 % and the FD level 1.409 to 1.448 V
       (lowest at ff_hot, 20 fF). charge_nl prints the slope (9.0 to 11.2 V/us) and the
       time to tx under 50 mV (0.37 to 0.50 us).
   * - T2
     - One test pixel (about 20 fF) falls in about 35 ns, faster than the
       slope at which TX spills charge. The pixel's note gave the slope
       limit as a time.
     - moderate
     - Fix of T1. The pixel's note now states the slope limit (no faster
       than about 20 V/us).
     - charge_nl at tt with 20 fF of row line (0.069 %).
   * - T3
     - Between about 0.8 and 1.3 pF tx is still moving at shs, so the dark
       level moves with supply and iref.
     - moderate
     - Fix of T1.
     - chain at 1 pF, tt, vdd 3.0 and 3.6 V. The output step for one charge
       moves by 0.3 mV between the two supplies, against 14.3 mV with the
       first-cut driver in the same runs.
