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
``signoff run`` covers every corner. Figures quoted from run R1 (section 5)
come from the extracted column amplifier, pixel and column source; the
others name their own netlists.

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
     - settling bench at every corner (396.0 ns worst, ss_hot, R1);
       noise bench prints 1/beta at gain 4 (5.31 to 5.38).
   * - 2
     - Loop gain read with a single voltage injection at the high-impedance
       OTA output gives a wrong loop.
     - serious
     - Two-injection (Tian) loop gain with the probe between the summing node
       and the OTA input.
     - ota_loop bench; tcltest margin-1 (known 60 degree two-pole record).
       On the drawn amplifier the probe sits in a copy of the extracted
       netlist with the OTA's inverting-input gates split from the summing
       node. small_step bench at the crossed corners: overshoot of a 10 mV
       step at gain 1 and in the reset phase, printed against the 8.8 % of a
       two-pole loop with a 60 degree margin (crossed-corner record).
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
     - ota_loop reset_margin_deg at every corner (63.8 degrees worst,
       ss_cold, R1). The wider input pair of the settling margin lowered it
       from 74.4 degrees (design failure log, 7.2).
   * - 5
     - Without added capacitance C_FD is 1 to 1.5 fF, so reset feedthrough
       reaches 0.3 V and the swing ends near 0.45 V.
     - serious
     - About 4 fF of cap_cmim on FD; feedthrough budget 100 mV; project row
       on the post-reset FD level.
     - charge_nl prints fd_reset_v and cfd_ff at every corner (1.467 V and
       5.18 fF at ff_hot, R1). The model bench fits C_FD(V) from an AC run
       of the pixel at every corner (5.74 fF at the reset level at tt, R1).
       The planted fault fd_cap_on_column, with the drawn cap_cmim's bottom
       plate strapped to the column, drops the model's C_FD to about
       1.1 fF and fails model_agreement.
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
       are now 74 um2 (8.6 um), set by settling and noise together (design
       failure log, sections 3 and 7).
     - gain4 bench, 30 samples at each corner (3 sigma bound -0.679 % at
       ff_hot in R1 of section 5, extracted). The reset switches, not the
       array, held most of the drawn amplifier's error before S1.
   * - 9
     - Reset noise freezes on the whole summing node, not on Cin alone; the
       dynamic range fell to 68.7 dB.
     - moderate
     - Input-side gain switching; budget 240 uV and 70.5 dB.
     - noise bench prints the reset and amplify terms apart at every corner,
       each split between the amplifier's own devices and the column. The
       amplifier's frozen charge is 152.1 uV at ff_hot, within the 160 uV
       budget, and the dynamic range is 70.97 dB or more at every corner
       (R1).
   * - 10
     - The NMOS twin reaches only 0.2 to 0.3 % nonlinearity, so a PMOS
       follower at 0.1 % would miss the ratio.
     - moderate
     - PMOS follower budget 0.07 %.
     - sf_twin at tt (0.0027 % against 0.170 %, ratio 0.016, R1). The
       planted fault follower_bulk_on_vss, the follower's well tapped to
       vss in the drawn pixel, fails it (680.6 at tt in a single run).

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
       at 20 fF and 2 pF at every corner. In R1 of section 5 the
       nonlinearity is 0.038 to 0.048 % and the FD level 1.467 to 1.471 V.
       charge_nl prints the slope (9.0 to 11.1 V/us) and the time to tx
       under 50 mV (0.32 to 0.37 us).
   * - T2
     - One test pixel (about 20 fF) falls in about 35 ns, faster than the
       slope at which TX spills charge. The pixel's note gave the slope
       limit as a time.
     - moderate
     - Fix of T1. The pixel's note now states the slope limit (no faster
       than about 20 V/us).
     - charge_nl at tt with 20 fF of row line (0.041 %, R1 of section 5).
   * - T3
     - Between about 0.8 and 1.3 pF tx is still moving at shs, so the dark
       level moves with supply and iref.
     - moderate
     - Fix of T1.
     - chain at 1 pF, tt, vdd 3.0 and 3.6 V. The output step for one charge
       moves by 0.3 mV between the two supplies, against 14.3 mV with the
       first-cut driver in the same runs.

5 Review of the built specification
===================================

Once every row of the specification was met, one further reading of the
whole design found the cases below, each confirmed by a single run. Their
fixes were then made, and the last column names the run that covers each
one. R1 is ``signoff run signoff/saslin.toml`` on commit 3020313 and R2 the
same command on signoff/column_amp.toml, pixel.toml and column_source.toml
on commit ccef73b. P4 comes from the review of the layout plan for the
pixel. Every figure is from the extracted column amplifier, pixel and
column source.

.. list-table::
   :header-rows: 1
   :widths: 4 34 9 27 26

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - S1
     - The drawn reset switches ran their out and sum strips side by side
       and added 0.546 fF from sum to out, in parallel with Cf, which cost
       about 0.37 % of gain-4 error. The records blamed the array.
     - serious
     - MRP and MRN drawn without via columns, out leaving on the left and
       sum on the right (design failure log, 4.1 and 4.2).
     - gain4 in R1: 3 sigma bound -0.679 % at ff_hot, within +/-0.8 % at
       every corner. Extracted sum to out 1.395 fF, of which Cf's own
       share is 1.252 fF and the switches 0.136 fF (0.546 fF before).
   * - S2
     - The real-number model gave NaN for an overexposed pixel, 4.23 V at
       the output at gain 4, a settled sample 1 ns after tx fell, and only
       a rescaled output for an enable moved in the amplify step.
     - serious
     - FD, column and output clipped at the levels of the block runs; the
       sample settles from the measured tx turn-off, column and amplifier
       time constants, and an early sample is reported; the summing node
       keeps its charge from amp_rst falling, and a moved enable is
       reported.
     - tests/model.test; the planted fault sequencer_steps_halved, caught
       by the sequencer bench in R1; model_agreement 0.0036 to 0.0086 %
       in R1.
   * - S3
     - The tx line rose 0.43 V above vdd at the start of each fall (3.73 V
       at tt with 20 fF).
     - moderate
     - The ramp gate waits at a replica of the pull-down's threshold, and
       the pull-up turns off over about 15 ns (design failure log, 1.5). rst
       falls through its own driver of the same cell.
     - Project row row_line_peak in R1: at most 4.9 mV above vdd at every
       corner, 20 fF and 2 pF. The planted fault ramp_hold_on_vss fails it.
   * - S4
     - supply.sp printed -999 uA when its meas failed, which passed the
       120 uA maximum.
     - moderate
     - Every deck writes its raw measurements, preset to -999, and a post
       script computes the figures and refuses a failed one.
     - tests/benches.test feeds every post script a failed record.
   * - S5
     - crossings/run.py ran signoff sim and judged its output itself.
     - moderate
     - crossings/crossings.toml is a configuration that signoff runs as it
       is; run.py is gone.
     - ``make crossings``; the crossed-corner record quotes signoff's table.
   * - S6
     - The README and the datasheet named different commits for one run.
     - minor
     - Both name the runs R1 to R3 of this section and of the datasheet.
     - Reading the two documents.
   * - P4
     - FD-to-rst wiring acts after RST cuts off; 0.1 fF would cost 40 mV
       and break the post-reset level at ff_hot.
     - serious
     - FD kept 0.017 fF from rst by a vss guard; rst falls through a
       ramp; the project's post-reset rows raised to 1.42 V.
     - fd_reset_level rows in R1: 1.467 V or more at every corner and both
       row loads, with the extracted pixel.

6 Review of the plan beyond the specification
=============================================

The plan for the pixel and column source layouts and for the dual
conversion gain mode was read by hand calculation before any circuit was
built (P1 to P5), and the drawn pixel and column source were read again once
they were signed off (D1 to D6). R4 is ``signoff run signoff/saslin.toml``
on commit a3af581 and R5 the same command on signoff/column_amp.toml,
pixel.toml, column_source.toml and pixel_tile.toml on the same commit; both
simulate the drawn pixel, column source and column amplifier extracted.
Several fixes below differ from the plan, because the first build failed;
the design failure log, section 8, gives each attempt.

.. list-table::
   :header-rows: 1
   :widths: 4 34 9 27 26

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - P1
     - A combined dynamic range of LCG full well over HCG noise was
       promised, but the mode is chosen per row and no charge is read at
       both gains.
     - serious
     - Each mode holds its own row's figures; one exposure read at both
       gains needs a second column amplifier and is not built.
     - HCG rows at gain 4 and the LCG rows in R4; the datasheet gives each
       mode's figures apart.
   * - P2
     - The HCG noise in electrons is column voltage noise times C_FD, so
       2.5 electrons needs C_FD of at most 1.8 fF; a correction well on
       vdd would have taken 0.55 fF of it.
     - serious
     - C_FD budget 1.8 fF. The correction is a 0.6 by 0.6 um dpantenna on
       FD, sized from the HCG C_FD sweep, in an n-well on vdcg rather than
       vrst, because FD rises 0.5 V above vrst while TX is open in HCG
       (failure log, 8.2).
     - hcg_cfd 1.069 to 1.079 fF and hcg_noise_e 1.69 to 2.53 electrons
       in R4 (row 3.0, aim 2.0, met at tt and ss_cold).
   * - P3
     - DG falling with rst leaves its channel charge on FD alone, and the
       HCG post-reset level falls to about 1.2 V.
     - serious
     - dcg falls two clocks before rst through a ramp driver, and DG is a
       0.15 um dogbone, which halves its overlap (failure log, 8.1). FD to
       dcg and to rst wiring at most 0.02 fF.
     - hcg_fd_reset_level 1.416 V or more at every corner and both row
       loads in R4; pixel_fd_dcg_wiring 0.0073 fF and pixel_fd_rst_wiring
       below Magic's threshold in R5; the chain checks dcg against rst
       (lead 100 to 126 ns).
   * - P5
     - A correction well on vdd puts 27 % of a vdd movement between the
       samples on FD.
     - serious
     - The well is on vdcg, a quiet level of its own. The amplifier's
       reset switch and the column bias also let vdd through and were
       mended (failure log, 8.9 and 8.10).
     - supply_step_lcg 0.30 to 0.46 electrons and supply_step_hcg 0.07 to
       0.13 electrons in R4 (row 1).
   * - D1
     - The column source was 6.58 um wide against the 5.80 um pitch, its
       vdd on the pixel's vrst track and its col off the pixel's.
     - serious
     - Column source redrawn at 5.80 um with col, vrst and vss on the
       pixel's tracks and vdd on its own; a 2 by 2 tile of pixels over
       their column sources, placed as instances. The first tile read
       3.3 % of crosstalk through the pixel's fdx strap (failure log, 8.7).
     - pixel_tile.toml in R5: DRC and LVS clean, tile_crosstalk 0.028 to
       0.031 % (row 0.1 %); column_source_charge_nonlinearity 0.034 to
       0.038 %.
   * - D2
     - DG is on through every LCG read; with dcg at vdd a 10 mV vdd step
       between the samples is about 42 electrons.
     - serious
     - dcg's driver is supplied from vdcg, a quiet level of its own (3.0 V
       through 1 kOhm and 10 pF on the bench), not left floating, because
       a floating row line couples every pixel's FD to the row's mean
       signal. The planted fault dcg_driver_on_vdd supplies it from vdd.
     - supply_step_lcg in R4; the fault is caught by that row in R4.
   * - D3
     - FD's wiring to sel (0.019 fF) alone is 1.2 electrons for the same
       step.
     - serious
     - Gate row at the top of the cell with FD leaving downwards, RS moved
       off the follower's axis, a vss guard row between sel and FD, and
       a vss plane under the capacitor (failure log, 8.4 and 8.7).
     - pixel_fd_sel_wiring below Magic's threshold in R5 (fdx to sel
       0.0038 fF); supply-step rows in R4.
   * - D4
     - The HCG C_FD budget against the drawn pixel: about 0.8 to 1.1 fF
       expected, the correction to be sized from a fit.
     - note
     - Sized from the HCG C_FD sweep before any trial (failure log, 8.2);
       FD's wiring is FD's alone.
     - hcg_cfd and hcg_charge_nonlinearity 0.065 to 0.117 % in R4, 0.257
       to 0.332 % without the correction (stretch row, printed).
   * - D5
     - The fault fd_cap_on_column reran the model bench at every corner.
     - minor
     - The fault lands the capacitor's vss plate on col and is aimed at
       hcg_off_cfd, the LCG capacitance of the short cfd bench.
     - Caught in R4 by hcg_off_cfd, whose bench runs one row per corner.
   * - D6
     - The settling budget left out the input units.
     - minor
     - Corrected in the plan.
     - None needed.

7 Review of the high conversion gain mode
=========================================

The landed design with both conversion gain modes was read again once its
five configurations had passed: the pixel and column netlists, the
sequencer, the model bench's record at four corners, signoff/pending and
the datasheet. The row drivers were run in one review deck. Rows that a
later stage of the plan covers are recorded as planned, with no run yet.
R13 is ``bash .ci/run`` (``make test``) in a fresh clone of commit 8301a19:
every configuration at the four corners (the datasheet, section 5.1).

.. list-table::
   :header-rows: 1
   :widths: 4 34 9 27 26

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - E1
     - An array in LCG with every row but one idle. A tx_driver whose line
       is high sinks 4.1 to 4.3 uA in its pull-down, and 1.0 uA in its
       mirror branch with its line low, so each idle row takes 5.2 uA from
       vdd and 3.9 uA from vdcg.
     - serious
     - Planned: the row's drivers become one block, row_driver, whose
       ramps are biased only while the row is read.
     - Planned: project rows on one idle row's supply currents, at most
       10 nA from vdd and from vdcg at every corner.
   * - E2
     - An HCG row at any corner. The column's time constant is 224 to
       261 ns in HCG against 138 to 162 ns in LCG, and the row timing was
       the same in both modes, so the sample at shs was not settled: the
       chain's HCG row read 2.07 to 3.23 % of gain error.
     - serious
     - The Amplify step of an HCG row is 46 clocks instead of 30, so shs
       comes more than seven column time constants after the tx line is
       off. A faster column would have cost supply current in every row of
       both modes; the longer step costs 0.8 us in HCG rows only. The
       model and the sequencer's testbench follow the mode.
     - hcg_chain_gain_error 1.105 to 1.236 % in R13 (row 1.5 %); the model
       reports no early sample in either mode at any corner in R13; the
       sequencer testbench runs 23 HCG rows with no unsettled sample.
   * - E3
     - The model in a chip-level run of HCG rows: its full scale was 6.0 %
       above the transistors' in HCG and 1.5 % in LCG, and its HCG
       nonlinearity a quarter of theirs.
     - moderate
     - The model carries the charge that stays on pd and in TX's channel,
       as a function of FD's level after the transfer, fitted at each
       corner from a transient of the pixel with its row drivers
       (design failure log, 9.3); HCG's C_FD of FD alone with DG off and the
       correction junction was already the model's.
     - full_scale_lcg 0.080 to 0.105 % and full_scale_hcg 0.019 to
       0.042 % in R13 (rows 0.5 %); hcg_model_agreement 0.0137 to
       0.0186 % (row 0.05 %).
   * - E4
     - A pin that moves between the samples. The allowances for vrst and
       vdcg came from one run at tt.
     - moderate
     - The supply_step bench steps vdd, vrst and vdcg in turn, in each
       mode, at every corner.
     - The bench's figures at the four corners in R13; the datasheet's
       allowances come from the worst corner.
   * - E5
     - CI on a clean clone took 27 min 44 s against the 15 minutes aimed
       at.
     - moderate
     - The drawn amplifier is simulated from the project's own extraction
       with its fingers merged (110 devices to 21, the same junctions and
       wiring; failure log, 9.7), the chain's clock drives its bridge
       without an RC, the full-scale search of charge_nl takes one pass
       where the guess is near, the HCG nonlinearity row is held at the
       two row loads instead of the 100 fF default as well, and the
       configurations run side by side. The HCG charge_nl runs keep their
       2 ns steps (failure log, 9.5).
     - R13: 14 min 23 s of wall time on 8 cores, 85.6 min of CPU time.
   * - E6
     - The LCG read noise in electrons rose with fdx's wiring (9.97 to
       12.14 electrons).
     - note
     - No limit is missed; HCG serves low light. fdx's wiring is a budget
       of the column's drawing.
     - The noise rows at every corner in R13.
   * - E7
     - A column-parallel array of this pixel: the drawn column amplifier
       is 15.9 pixel pitches wide, and the row drivers sit inside the
       column.
     - serious
     - Planned: the row drivers move into row_driver at the row pitch, and
       the amplifier is redrawn in a strip of four pixel pitches.
     - Planned: the drawn column abutting the tile.
   * - E8
     - Gain 4 with col driven by the pixel's follower: 0.1 % settling
       takes 994.8 to 1182.5 ns against 500 ns (R16).
     - serious
     - None: a follower wide enough breaks the HCG C_FD row (design failure
       log, 10).
     - The settling row, pending.

8 Review of the plan for the array
==================================

The plan for the row driver at the row pitch, the drawn bias tree, the
longer HCG Amplify step, the model's full scale and the column amplifier
in a four-pitch strip was read by hand calculation against the landed
schematics, decks and sequencer before any circuit was changed. The plan
was changed for each finding below.

.. list-table::
   :header-rows: 1
   :widths: 4 34 9 27 26

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - A1
     - The tx fall at the end of Release. From that edge a row's commands
       are the idle levels, so a ramp biased only while the row is read is
       off as the fall starts and tx stays at vdd through the frame.
     - serious
     - Planned: a sequencer output row_en, high from row start until 10
       clocks after the Release tx fall and for 10 clocks after reset.
     - Planned: a two-row bench that reads row B while row A goes idle.
   * - A2
     - An idle tx line with its mirror off: leakage at 85 C moves the
       driver's inner nodes within one frame, and the line rises.
     - serious
     - Planned: switches driven by row_en hold the inner nodes at their
       idle levels and carry no current.
     - Planned: the idle rows from a converged operating point as well as
       from a transient.
   * - A3
     - A longer HCG Amplify step against the decks: the chain assumed an
       8 us row, and charge_nl and the model's bench sampled HCG rows
       1.45 us after the tx command.
     - moderate
     - The step lengths are set once, in rtl/row_timing.svh. The sequencer
       includes it; benches/row_timing.tcl reads it for the decks (as
       .param lines), the chain's post script and the model's bench. The
       chain takes its rows from the sequencer's edges.
     - chain, charge_nl and model benches at every corner in R13;
       tests/row_timing.test.
   * - A4
     - The four-column cell: a neighbour's 0.8 V swing through 0.11 fF to
       an amplifier's summing node is 0.1 % of full scale.
     - moderate
     - Planned: the four-column cell with its own crosstalk row and wiring
       budgets.
     - Planned: that cell's configuration.
   * - A5
     - CI time: the row driver's locked row reruns charge_nl at four
       corners.
     - moderate
     - The long benches are shortened first (E5); the aim stays 15
       minutes with the new configurations.
     - CI's wall time in R13 without the new configurations; planned with
       them.
   * - A6
     - vdcg in a read LCG row: a biased dcg driver draws 3.65 to 3.93 uA
       from vdcg through every read.
     - minor
     - Planned: the dcg driver is biased only in HCG rows.
     - Planned: vdcg's mean current in a read LCG row printed.
   * - A7
     - The pixel's metal3 row tracks also carry vdcg and a vss guard.
     - minor
     - Planned: the row driver's right edge feeds both or keeps them
       clear.
     - Planned: DRC and LVS of the row driver abutting the tile.
