.. ============================================================================
.. datasheet.rst  saslin pixel column readout datasheet
.. ============================================================================

=============================================
saslin linear pixel column readout, SG13G2
=============================================

1 Description
=============

saslin is one 4T pixel and its column readout for quantitative imaging, built
from sg13_hv devices at 3.3 V on IHP SG13G2. The floating diffusion (FD) is
read by a PMOS source follower in its own n-well with the bulk tied to its
source, so the follower has no body effect and its gain stays flat over the
FD swing. The charge nonlinearity at gain 1 is 0.034 % of full scale at
typical, against a limit of 1.5 % (run R13 of section 5.1).

The pixel has two conversion gain modes, chosen row by row. In the low
conversion gain mode (LCG, the default) the DCG switch DG joins FD to fdx,
which carries a cap_cmim, and C_FD is 7.5 to 8.3 fF. In the high conversion
gain mode (HCG) DG is open, FD keeps only its junctions, its wiring and the
gates on it, and C_FD is 1.07 to 1.08 fF, so the read noise is 1.7 to 2.5
electrons against 10 to 12 in LCG. That capacitance falls as FD rises,
because it is mostly n+ junction. A p+ diffusion on FD in an n-well on vdcg
(DCOR, a 0.6 by 0.6 um dpantenna) adds a capacitance that rises with the FD
level, and so corrects C_FD in the charge domain: its spread over the HCG
swing is 0.22 % with the correction and 1.87 % without it (run R7).

The follower drives the column line, which is loaded by a cascoded PMOS
current source of 2 uA. A folded-cascode OTA with cap_cmim units performs
correlated double sampling (CDS) with gains of 1, 2 and 4. The gain is set on
the input side, so the feedback factor is the same at every gain. A
SystemVerilog sequencer on the 1.2 V core supply times each row, and seven
level shifters bring its outputs to 3.3 V. The transfer, reset and
conversion gain lines are each driven by a tx_driver, whose falling slope is
set inside the driver and not by the row load, and whose line never rises
above its supply. The dcg line and the amplifier's reset switch are
supplied from vdcg, a quiet level of their own, because both face a node
that floats through the read.

The block diagram is given below.

::

    pd --TX--+-- FD --+-- SF pmos (well = col) -- col --+-- Cin --+-- OTA -- out
             |        |    | drain                       |         |  Cf -+    |
            DG       DCOR  RS -- vss          column source   reset switch (well = vdcg)
             |   (p+ in n-well on vdcg)     (cascoded pmos, 2 uA)
            fdx --- cap_cmim to vss
             |
            RST -- vrst
    bias_tree (iref 5 uA) -- vbp vbpc vbn vbnc -- column source, OTA, row drivers
    sequencer (vddl) -- level shifters -- rst tx sel dcg amp_rst en_g2 en_g4
          tx, rst -- tx_driver from vdd -- TX and RST gates
          dcg     -- tx_driver from vdcg -- DG gate

Four blocks are drawn, each by one Magic script that sources the shared
drawing helpers (layout/draw.tcl): the pixel (5.80 by 11.80 um), the column
source at the same 5.80 um pitch (5.80 by 20.60 um, with col, vrst and vss
on the pixel's tracks and vdd on its own), the column amplifier (OTA,
capacitor array and switches, 92.2 by 309.4 um) and a tile of 2 by 2
pixels over their two column sources, placed as instances (11.60 by
44.20 um). Their layouts are shown below (``make layout-plot``), the
amplifier first.

.. image:: column_amp_layout.png

.. image:: pixel_layout.png

.. image:: column_source_layout.png

.. image:: pixel_tile_layout.png

2 Pins
======

The analog column (SPICE subcircuit saslin_column) has the pins in the
following table.

========== ====== ============================================================
Pin        Type   Function
========== ====== ============================================================
pd         analog photodiode node (a bench charge source in every run)
col        analog column line, for observation; 2 pF in the benches
out        analog amplifier output; 1 pF in the benches
rst_l      input  FD reset, 1.2 V logic
tx_l       input  transfer, 1.2 V logic
sel_l      input  row select, 1.2 V logic
dcg_l      input  conversion gain: high joins fdx to FD (LCG), low leaves FD
                  alone (HCG); 1.2 V logic
amp_rst_l  input  amplifier reset (CDS reference), 1.2 V logic
en_g2_l    input  gain enable, second input unit, 1.2 V logic
en_g4_l    input  gain enable, third and fourth input units, 1.2 V logic
vrst       supply FD reset level, 1.5 V
vref       supply amplifier reference, 1.0 V
vdcg       supply quiet level, 3.0 V: high level of the dcg line, well of the
                  correction junction, well and gate swing of the amplifier's
                  reset switch (section 7.3)
iref       bias   5 uA drawn out of the pin (diode-connected PMOS to vdd)
vddl       supply 1.2 V logic supply of the level shifter inputs
vdd        supply 3.3 V analog supply
vss        supply ground
========== ====== ============================================================

The pixel alone (subcircuit pixel) has the pins pd, tx, rst, sel, dcg,
vdcg, vrst, col and vss.

The sequencer (module sequencer, 1.2 V standard cells) has the pins in the
following table.

========== ====== ============================================================
Pin        Type   Function
========== ====== ============================================================
clk        input  20 MHz clock, one step of 50 ns
rst_n      input  asynchronous reset, active low
start      input  starts a row at the next clock; held high, rows follow back to back
gain[1:0]  input  gain code, read at the start of a row
hcg        input  conversion gain mode, read at the start of a row: 1 for HCG
rst, tx,   output row controls to the level shifters
sel,
amp_rst
dcg        output conversion gain line, high except inside an HCG row
shs        output sample strobe for the converter, high in the last Amplify clock
en_g2,     output decoded gain enables (thermometer code)
en_g4
busy       output high while a row runs
========== ====== ============================================================

3 Operating conditions
======================

Every figure of this datasheet was taken at the four corners in the
following table. The analog and logic supplies are separate, so they are
also run crossed at the slow cold corner (vddl 1.08 V with vdd 3.6 V).

========= ======= ======= ======== ============= =========================
Corner    Process vdd (V) vddl (V) Temperature   Resistors and capacitors
========= ======= ======= ======== ============= =========================
tt        tt      3.3     1.2      27 C          typical
ss_cold   ss      3.0     1.08     -20 C         wcs
ss_hot    ss      3.0     1.08     85 C          wcs
ff_hot    ff      3.6     1.32     85 C          bcs
========= ======= ======= ======== ============= =========================

The bench conditions are given in the following table.

======================= ===================================================
Condition               Value
======================= ===================================================
vrst, vref, vdcg        1.5 V, 1.0 V and 3.0 V, each through 1 kOhm with
sources                 10 pF at the pin, at every corner
iref                    5 uA
Logic inputs            1.2 V domain, 2 kOhm drivers with 1 ns edges
Column line load        2 pF and an estimated 50 fF of wiring
Output load             1 pF
Row lines (rst, tx,     100 fF each, and 20 fF and 2 pF in the row-load and
sel, dcg)               row-peak rows
Clock                   20 MHz
======================= ===================================================

vdcg stays at 3.0 V at every corner, so at ss_cold and ss_hot it is the vdd
of 3.0 V and at ff_hot 0.6 V below vdd.

4 Row sequence and timing
=========================

4.1 Row
-------

An LCG row takes 160 clocks (8 us) and an HCG row 176 clocks (8.8 us),
because in HCG the column settles with a time constant about 1.6 times
LCG's, so its Amplify step is longer. tx stays low from the start of a row
until Transfer, so the charge integrated since the last Release is read.
The photodiode is reset in Release, which starts its next exposure. The
steps are listed in the following table; dcg is the same in every step of
an LCG row. The step lengths are set once, in rtl/row_timing.svh.

============== ====== ====== ============================================
Step           Clocks Length Levels
============== ====== ====== ============================================
FD reset       40     2.0 us sel, rst, amp_rst high, tx low; enables load.
                             dcg high; in an HCG row it falls two clocks
                             before the end of the step, while rst still
                             holds fdx at vrst
Column settles 30     1.5 us rst low, amp_rst high
Reset sample   10     0.5 us amp_rst low; the reference is read 50 ns
                             before tx rises
Transfer       20     1.0 us tx high
Amplify, LCG   30     1.5 us tx low; shs high in the last clock
Amplify, HCG   46     2.3 us tx low; shs high in the last clock
Release        30     1.5 us sel low; rst, tx, dcg and amp_rst high
Idle                         rst, dcg and amp_rst high, tx low (pd
                             integrates)
Reset (rst_n)                rst, tx, dcg and amp_rst high (pd held in
                             reset), gain 1, LCG
============== ====== ====== ============================================

tx rises within 3.2 to 29 ns and falls at 9.0 to 11.1 V/us through its
tx_driver. It is below 50 mV 0.32 to 0.37 us after the fall command, so at
least 1.08 us before shs in LCG and 1.88 us in HCG, at every corner and
every row load from 20 fF to 2 pF (charge_nl bench, R13). In HCG shs then
comes at least 7.2 column time constants after the tx line is off. rst falls through a driver of the same cell at
the same slope, and dcg through one supplied from vdcg. Neither tx nor rst
rises more than 4.9 mV above vdd as its fall starts (row_driver bench, R13).
In the chain bench's HCG row dcg falls 100 to 125 ns before rst at the
pixel (R13); DG is then open before RST, so DG's channel charge leaves
through fdx.

4.2 Gain code and mode
----------------------

The gain code is decoded as in the following table. The enables change only
at the start of a row, while amp_rst is high. The hcg input is read at the
same clock as the gain code, and any gain may be used in either mode.

====== ===== ===== ====
Code   en_g2 en_g4 Gain
====== ===== ===== ====
00     0     0     1
01     1     0     2
10     1     1     4
11     0     0     1
reset  0     0     1
====== ===== ===== ====

5 Electrical characteristics
============================

5.1 Runs
--------

Each figure below names its run and its netlist. "Extracted" means that the
pixel, the column source and the column amplifier were simulated from their
extracted layouts (capacitance only) and every other block from its
schematic with estimated wire loads. "Schematic" means that no block of the
bench was drawn. "Model" figures come from the real-number model. signoff's
own tables mark every such row "on the schematic", because each bench also
holds blocks without a layout. From R13 the column amplifier is simulated
from the project's own extraction: Magic's flat extraction with the fingers
of each device merged into one device with m, every net keeping the
junction area and perimeter and the wiring capacitance that Magic
extracted. The runs are listed in the following table; R1 to R3 are
earlier runs, on the design before the conversion gain modes, that the
design review record cites for its earlier findings. R4 to R12 were made
before the longer HCG Amplify step; where R13 gives a figure, it replaces
theirs.

==== =======================================================================
Run  What was run
==== =======================================================================
R4   ``signoff run signoff/saslin.toml`` on commit a3af581, all four
     corners: every row of the specification and every project row met at
     every corner. Five of its six planted faults were caught; the patch of
     the sixth (follower_bulk_on_vss) no longer applied to the redrawn
     pixel, so the verdict was SIGNOFF FAIL. The patch was mended in commit
     340d694 and is run again by every ``make test``.
R5   ``signoff run`` of signoff/column_amp.toml, column_source.toml,
     pixel.toml and pixel_tile.toml on commit a3af581: SIGNOFF PASS for
     three; pixel.toml met every row, but its fault patch no longer applied
     (SIGNOFF FAIL)
R6   The same four configurations by ``make test`` on commit 340d694, whose
     working tree held edits in doc/ only (its saslin.toml run was stopped
     and is not used): SIGNOFF PASS for each, the pixel's fault caught by
     LVS
R7   ``make datasheet`` on commit a9fa14e (the curves of section 6 and
     doc/plots.md)
R8   ``make crossings`` on commit 36dae4a (the crossed-corner record)
R9   ``make sweep`` on commit 36dae4a (doc/model_sweep.md)
R10  ``make flow`` on commit 3b4f3d3 (the sequencer's cells and core)
R11  ``signoff sim signoff/saslin.toml supply_step --corner tt`` with
     ``--at rail=1`` (vrst) and ``--at rail=2`` (vdcg), each with
     ``--at hcg=0`` and ``--at hcg=1``, on commit 340d694: four runs
R12  ``make model-params`` on commit 0f29cec: the model bench at tt, which
     wrote model/typical.params
R13  ``bash .ci/run``, which runs ``make test``, in a fresh clone of commit
     8301a19 with an empty HOME: every configuration at the four corners,
     SIGNOFF PASS for each, all eight planted faults caught, 14 min 23 s
     of wall time on 8 cores
R14  ``make model-params`` on commit 893efb1, which wrote
     model/typical.params
R15  ``make datasheet`` on commit 40ce594 (the curves of section 6 and
     doc/plots.md)
R16  ``bash .ci/run`` in a fresh clone of commit a3de60d with an empty
     HOME: every configuration at the four corners, SIGNOFF OPEN for
     saslin.toml (its settling row on signoff/pending) and SIGNOFF PASS for
     the other four, all eight planted faults caught, 19 min 49 s of
     wall time on 8 cores
==== =======================================================================

Between a3af581 and 36dae4a the circuits and layouts are unchanged. The
cfd bench's grid of FD levels changed (340d694), the charge_nl bench's
printed C_FD figure no longer holds TX's feedthrough (cc46d2d), and the
model bench reads FD's capacitance to vdcg on the pixel whose column is
quiet, in HCG (f88e685, design failure log 8.12). None of these carries a
row value that R4 reports, apart from the model's: at tt R12 gives the
same model figures as R4, except the HCG agreement (0.1005 % against
0.1006 %) and the correction term, which R4 read as 0.551 fF with the
column's and fdx's wiring to vdcg in it.

5.2 Charge path
---------------

The charge path figures are given in the following table, one column for
each conversion gain mode. Each cell gives the minimum, tt and maximum
over the four corners, or one figure where the row was run at tt only or
holds a single value. Every figure comes from benches with the drawn
blocks extracted, apart from the NMOS twin, which is a schematic.

.. list-table::
   :header-rows: 1
   :widths: 34 22 22 8 6

   * - Parameter
     - LCG
     - HCG
     - Unit
     - Run
   * - Charge nonlinearity at gain 1, 100 fF row lines (LCG 0.8 V swing,
       limit 1.5, stretch 0.7)
     - 0.0343 / 0.0343 / 0.0381
     - not run
     - %
     - R13
   * - Same, row lines of 20 fF and 2 pF, worse of the two (HCG 0.6 V
       swing, project limit 0.2)
     - 0.0357 / 0.0357 / 0.0403
     - 0.0718 / 0.0871 / 0.1247
     - %
     - R13
   * - Same, without the correction junction, 100 fF row lines (HCG
       stretch 0.2, missed)
     - not run
     - 0.274 / 0.274 / 0.335
     - %
     - R13
   * - Charge nonlinearity, pixel alone
     - 0.0339 to 0.0377
     - not run
     - %
     - R13
   * - Charge nonlinearity, column source alone
     - 0.0345 to 0.0378
     - not run
     - %
     - R13
   * - Full-scale charge (the charge that moves FD by the swing; HCG at
       20 fF row lines)
     - 6.09 / 6.42 / 6.76
     - 0.672 / 0.682 / 0.696
     - fC
     - R13
   * - C_FD at the post-reset level (LCG 1.47 V, project limit at least
       4.5; HCG 1.37 V, project limit at most 1.8)
     - 7.49 / 7.89 / 8.30
     - 1.069 / 1.070 / 1.079
     - fF
     - R13
   * - C_FD spread over the swing
     - 0.380 / 0.380 / 0.397
     - 0.163 / 0.216 / 0.274
     - %
     - R13
   * - C_FD spread without the correction junction, tt
     - 0.69
     - 1.869
     - %
     - R7
   * - Conversion gain (q / C_FD)
     - 19.30 / 20.31 / 21.39
     - 148.4 / 149.7 / 149.9
     - uV/e-
     - R13
   * - FD after reset release, both row loads (project limit LCG 1.42,
       HCG 1.3)
     - 1.4761 / 1.4765 / 1.4778
     - 1.4164 / 1.4202 / 1.4248
     - V
     - R13
   * - Output swing at full scale, gain 1 (HCG at 20 fF row lines)
     - 0.7903 / 0.7905 / 0.7906
     - 0.5924 / 0.5930 / 0.5931
     - V
     - R13
   * - Chain gain error (limit 5): worst of the five LCG rows; the HCG row
       at gain 4 (project limit 1.5)
     - 1.155 / 1.187 / 1.236
     - 1.105 / 1.153 / 1.236
     - %
     - R13
   * - dcg fall before rst fall, chain
     - stays high
     - 100.3 / 114.1 / 124.8
     - ns
     - R13
   * - Follower nonlinearity at tt: PMOS; NMOS twin (schematic); their
       ratio (limit 0.5)
     - 0.0037 %; 0.170 %; 0.022
     - not run
     -
     - R13

The conversion gain is q over the C_FD of the cfd bench in the same run.
The spreads are the range of C_FD over the mode's swing, from an AC run at
each FD level with the follower working, as a share of C_FD at the
post-reset level. The pixel and column source alone are their
configurations' runs with every other block as a schematic fixture (R6).
The chain runs the sequencer in co-simulation over six rows: LCG at gain 1
at full scale, gain 2 at half, gain 4 at a quarter, gain 1 again, then an
HCG row at gain 4 at a small charge and an LCG row at gain 4. Its gain
error compares the output step with the gain times the FD step of each row.
Each row's sample is taken at the end of its own mode's Amplify step, and
the chain's post script finds the rows from the sequencer's own sel edges.

5.3 Column amplifier and noise
------------------------------

The amplifier figures are given in the following table.

================================ ======== ======== ======== ===== ========= ===
Parameter                        Min      Typ      Max      Unit  Netlist   Run
================================ ======== ======== ======== ===== ========= ===
Gain-4 error, mean - 3 sigma,    -0.566   -0.543   -0.526   %     extracted R13
30 samples (limit +/-1)
Gain-4 error, mean + 3 sigma     0.074    0.098    0.116    %     extracted R13
Gain-4 error, sigma              0.107    0.107    0.107    %     extracted R13
Settling to 0.1 % at gain 4,     994.8    1031.6   1182.5   ns    extracted R16
col from the pixel's follower
(limit 500, fails)
Settling to 0.1 % at gain 4,     379.2    382.5    396.2    ns    extracted R16
amplifier alone, col from
20 kOhm
Phase margin, gain 1 (limit 60)  85.2     85.5     86.1     deg   extracted R13
Phase margin, reset phase        63.8     63.9     64.4     deg   extracted R13
================================ ======== ======== ======== ===== ========= ===

The first settling row is the specification's. Its column is driven by the
pixel's follower and loaded by the column source, 2 pF, the wiring and the
input units, as in saslin_column, with FD stepped by 0.2 V through RST and
DG. It fails the 500 ns limit at every corner, 1182.5 ns at ss_hot, because
col falls with a time constant of 148.5 to 175.1 ns, fitted to its tail in
the same records: it carries about 2.6 pF, and the follower gives 15 to
17 uS at 2 uA. A follower wide enough to settle within 500 ns puts several
femtofarads on FD and breaks the HCG C_FD row (design failure log, section
10). The second row steps the amplifier's column through a 20 kOhm bench
source into 2 pF.

The noise figures of each mode are given in the following table, at gain
4, minimum, tt and maximum over the four corners.

.. list-table::
   :header-rows: 1
   :widths: 34 22 22 8 6

   * - Parameter
     - LCG
     - HCG
     - Unit
     - Run
   * - Noise at FD, gain 4, .noise estimate (limit 400)
     - 192.8 / 212.3 / 240.3
     - 253.1 / 280.6 / 375.4
     - uV
     - R13
   * - Noise at FD in electrons (HCG project limit 3.0, aim 2.0)
     - 9.97 / 10.45 / 12.14
     - 1.69 / 1.88 / 2.53
     - e-
     - R13
   * - Dynamic range over the LCG swing of 0.8 V (stretch 70)
     - 70.45 / 71.52 / 72.36
     - not printed
     - dB
     - R13

The noise is an estimate from .noise of two frozen configurations, because
ngspice has no periodic noise analysis. It is the charge frozen on the
summing node when amp_rst falls, referred to the column through Cin, added
in power to the output noise of the amplify configuration at gain 4, both
referred to FD through the gain and the follower gain. In electrons it is
multiplied by the C_FD of the same run. In HCG the column's share is larger
(168 uV in each configuration at tt, against 107 uV in LCG): the
follower's gate-source capacitance is then comparable with C_FD, so FD
follows part of col's movement and the follower holds the column source's
noise down less.

5.4 Supply and bias
-------------------

The supply and bias figures are given in the following table. The supply
step is 10 mV in 20 ns on vdd, vrst or vdcg, one at a time, 0.95 us before
shs in each mode, so that it falls between the reference sample and shs;
its error is the change of the sample referred to FD in electrons, the
larger of gains 1 and 4.

================================ ======== ======== ======== ===== ========= ====
Parameter                        Min      Typ      Max      Unit  Netlist   Run
================================ ======== ======== ======== ===== ========= ====
Column supply current from vdd,           91.2              uA    extracted R13
mean over a row (limit 120)
OTA current                      72.50    72.65    72.77    uA    extracted R4
Bias start-up after a 10 us      0.83     0.84     1.33     us    extracted R13
supply ramp (limit 50)
Level shifter delay, ss, -20 C,                    2.68     ns    schematic R13
vddl 1.08 V, vdd 3.6 V, limit 10
10 mV vdd step, LCG (project     0.296    0.296    0.455    e-    extracted R13
limit 1)
10 mV vdd step, HCG (project     0.082    0.089    0.143    e-    extracted R13
limit 1)
10 mV vrst step, LCG             7.342    7.353    7.361    e-    extracted R13
10 mV vrst step, HCG             1.128    1.146    1.147    e-    extracted R13
10 mV vdcg step, LCG             46.19    47.20    48.11    e-    extracted R13
10 mV vdcg step, HCG             23.28    23.52    23.56    e-    extracted R13
================================ ======== ======== ======== ===== ========= ====

The current drawn from vdcg (the dcg driver, the amp_rst level shifter and
the reset switch's well) was not measured.

5.5 Model
---------

The real-number model follows the capacitance sum of Table 1 and equations
12 to 16 of "Linearity analysis of a CMOS image sensor" (Wang and
Theuwissen). Its C_FD is a constant part plus bottom and sidewall junction
terms, with the kit's built-in potentials and grading, and the follower's
gate-source capacitance bootstrapped by its gain. It takes the mode: FD
alone in HCG, FD and fdx joined through DG in LCG, each node with its own
constant and junction terms, and the correction junction with its own
built-in potential and grading, against vdcg. The follower gain keeps the
channel-length term and has no body term. The model bench fits these terms
at each corner from AC runs of the pixel in each mode, from the
correction junction's own current, and from a DC sweep of the follower,
takes the amplifier's gain and offset at each setting from a staircase on
the extracted column amplifier, and compares the model with the transistors
on the charge_nl grid of each mode.

While tx is high, pd and TX's channel are joined to FD, and when TX goes off
pd keeps part of the charge: about 0.12 fF for every volt that FD has
fallen, a tenth of the HCG signal, and in a dark row pd hands FD some of its
own charge, so FD falls about 26 mV in HCG with no signal. The model carries
the charge kept off FD as a quadratic in FD's fall from its reset level,
fitted at each corner and in each mode from a transient of the pixel with
its row drivers at six charges (benches/model_transfer.sp), not from the
charge_nl grid it is compared against. FD after a transfer is then the level
at which FD's own charge, from C_FD(V), and the kept charge add up to the
charge that left pd.

For chip simulation the model also behaves where the circuit saturates or
is driven too fast. FD stops at the level where the photodiode and FD stop
taking charge, the column and the output at the levels that the block runs
measure, so an overexposed pixel gives finite, clipped levels. The sample
settles from the measured tx and rst turn-off times, the column's time
constant in each mode and the amplifier's, all first order. A sample taken
before the tx line is off, or further from its settled value than 0.1 % of
the FD swing referred through the gain, is reported as an error, as is an
amp_rst fall before the column has settled. The summing node keeps each
input unit's plate level from the moment amp_rst falls, so a gain enable
that moves in the amplify step shifts the output as the circuit does, and
it is reported. The model's figures are given in the following table.

================================ ======== ======== ======== ===== ========= ====
Parameter                        Min      Typ      Max      Unit  Netlist   Run
================================ ======== ======== ======== ===== ========= ====
Agreement of the LCG             0.0042   0.0073   0.0116   %     model     R13
nonlinearity curves (limit 0.2)
Agreement of the HCG             0.0137   0.0139   0.0186   %     model     R13
nonlinearity curves (project
limit 0.05)
Full-scale swing against the     0.080    0.104    0.105    %     model     R13
transistors', LCG (project
limit 0.5)
Full-scale swing against the     0.019    0.042    0.042    %     model     R13
transistors', HCG (project
limit 0.5)
Samples reported as early, each  0        0        0               model     R13
mode (project limit 0)
Model C_FD at the reset level,   7.49     7.89     8.30     fF    model     R13
LCG
Model C_FD at the reset level,   1.072    1.075    1.084    fF    model     R13
HCG
Model capacitance of FD to vdcg, 0.332    0.338    0.342    fF    model     R13
HCG reset level (junction and
FD's wiring)
Charge kept off FD per volt of   0.115    0.123    0.131    fF    model     R13
FD's fall, LCG
Charge kept off FD per volt of   0.103    0.108    0.111    fF    model     R13
FD's fall, HCG
Model follower gain at the       0.99120  0.99127  0.99130        model     R13
reset level
Model charge nonlinearity, LCG   0.039    0.042    0.047    %     model     R13
Model charge nonlinearity, HCG   0.074    0.082    0.109    %     model     R13
Model full-scale swing, gain 1,  0.7911   0.7913   0.7913   V     model     R13
LCG
Model full-scale swing, gain 1,  0.5927   0.5932   0.5934   V     model     R13
HCG
tx line off after its command    326      330      334      ns    extracted R13
Column time constant, LCG        138      144      162      ns    extracted R13
Column time constant, HCG        224      231      261      ns    extracted R13
Amplifier time constant          15.7     17.1     19.8     ns    extracted R13
================================ ======== ======== ======== ===== ========= ====

The full-scale rows compare the output swing at the full-scale charge of
the transistors' grid, so they hold the model's absolute gain; the
agreement rows compare the shapes of the two nonlinearity curves. Each mode
samples at the end of its own Amplify step, and the model reports no early
sample at any corner. The full linearity of 101 charges through the model
at every corner, with the transistors at tt, is recorded in
doc/model_sweep.md (R9, before the charge kept on pd was modelled), in
LCG. Over those 101 charges at tt the transistors gave 0.0388 %, the model
0.0368 %, and the two curves differed by at most 0.0056 % of full scale.

5.6 Sequencer
-------------

The sequencer figures are given in the following table.

=============================================== ================ ====
Parameter                                       Value            Run
=============================================== ================ ====
Failed checks of the self-checking testbench    0                R13
HCG rows that the model reports unsettled       0 (printed)      R13
Unknown outputs after reset with unknown inputs 0                R13
Routing violations                              0                R13
Worst setup slack, slow and fast, 5 % derate    38.40 ns         R13
Worst hold slack, slow and fast, 5 % derate     0.193 ns         R13
Cells after synthesis (flip-flops)              101 (18)         R13
Core                                            100.8 x 102.1 um R10
=============================================== ================ ====

The testbench drives the sequencer and, through its pins, the real-number
model at its typical parameters, over 24 LCG and 23 HCG rows. It keeps its
own statement of the row timing, apart from rtl/row_timing.svh, and checks
the step lengths of each row in its own mode, tx low from
row start until Transfer, the photodiode reset in Release and in sequencer
reset, the decode of every gain code, enables that change only while
amp_rst is high, dcg high in every LCG row and in reset, dcg falling two
clocks before rst in an HCG row and rising at Release, the mode read at row
start, back-to-back rows, a reset in the middle of a row and the sampled
output against the charge times the gain. It fails on every error that the
model reports in an LCG row, so a sequencer whose steps are all half as
long fails it (a planted fault of R13). In HCG rows the model's unsettled
reports are counted and printed; there are none.

6 Curves
========

The curves below are drawn by ``make datasheet`` (doc/plots.sh and
doc/plots.gp) from the tables that the benches wrote in run R15 at tt, and
doc/plots.md lists them with the figures of the same runs. The charge
transfer at gain 1 in LCG and its residual from the best-fit line are shown
below.

.. image:: charge_transfer.png

The gain-4 step of the column amplifier alone, its column stepped through a
20 kOhm bench source into 2 pF, and its settling into the 0.1 % band are
shown below.

.. image:: gain4_step.png

The loop gain at gain 1 (Tian's two-injection method) is shown below.

.. image:: loop_gain.png

The noise density referred to FD at gain 4 in LCG is shown below.

.. image:: noise_density.png

C_FD against the FD level in each mode, with the correction junction and
with the junction left out of the netlist, is shown below. In LCG the
junction adds about 0.26 fF and halves the spread (0.38 % against 0.69 %);
in HCG it adds about 0.26 fF to about 0.81 fF and takes the spread from
1.87 % to 0.22 %.

.. image:: cfd_modes.png

The residual curves of the model and the transistors over 101 charges at tt
(R9, ``make sweep``) are shown below.

.. image:: model_residual.png

7 Application notes
===================

7.1 Row-line load
-----------------

The rst, tx, sel and dcg lines of a row carry one small gate for each
pixel. The figures of section 5 hold for 20 fF (one pixel) to 2 pF (1,000
pixels) on each line. Each of tx and rst is ramped down by its own
tx_driver through a 97 fF cap_cmim from the pull-down gate to the line,
charged by the driver's own 1 uA mirror branch, so the slope stays between
9.0 and 11.1 V/us over that range (R13). The slope is slow enough that TX
channel charge does not spill back into pd, and the line is low at least
1.08 us before shs in LCG and 1.88 us in HCG. While a line is high its pull-down gate waits at a
replica of its threshold, and the pull-up turns off over about 15 ns, so
the line does not rise above vdd when its fall starts. Each driver holds
about 4 uA in its pull-down while its line is high. A line of more than
2 pF was not run. At larger loads the rise lengthens first (29 ns at 2 pF,
ss_hot), and the fall ends later by about 0.03 us for each 2 pF.

7.2 vrst and vref
-----------------

Every figure was taken with vrst, vref and vdcg driven through 1 kOhm with
10 pF to ground at the pin. vrst charges fdx, FD and the pd node at each
reset, a few femtocoulombs, so its droop is negligible with that source.
vref takes the charge of the parked input units when the gain enables
switch at the start of a row and the OTA's non-inverting input. A source of
much higher impedance, or one shared by many columns, was not run; it must
settle the reference within the Column settles step (1.5 us) to hold the
CDS reference.

vrst is also coupled to FD through RST's drain and fdx's wiring while RST
is off: a 10 mV step on vrst between the reference sample and shs gives at
most 7.36 electrons in LCG (ss_cold) and 1.15 in HCG (ss_cold) over the four
corners (R13). To hold that error below one electron, vrst may move by at
most 1.3 mV in LCG and 8.7 mV in HCG between the two samples of a row,
about 2.5 us apart in LCG and 3.3 us in HCG.

7.3 The HCG mode and vdcg
-------------------------

A row is read in HCG when the sequencer's hcg input is high at row start.
DG then opens two clocks before rst falls, while RST still holds fdx at
vrst, and closes again at Release, so fdx is reset with FD at the end of
every row and the next row may be in either mode. The mode is chosen row
by row: one exposure is read at one gain only, because reading it at both
would need a second column amplifier.

HCG trades full well for noise. At tt the HCG full scale is 0.682 fC
(4,260 electrons) against LCG's 6.42 fC (40,070 electrons), and the noise
1.88 against 10.45 electrons, so HCG's dynamic range is about 67 dB and
LCG's 72 dB (R13; the HCG figure is the ratio of those two printed
figures, not a row). An HCG row takes 8.8 us against LCG's 8 us. HCG is the mode for low signals, up to about a tenth of LCG's
full scale; its charge nonlinearity is 0.067 to 0.125 % over its 0.6 V
swing.

vdcg sets the dcg line's high level, the correction junction's well and
the amplifier reset switch's well and gate swing. All three face a node
that floats through the read, so vdcg must be quiet: a 10 mV step on vdcg
between the reference sample and shs gives at most 48.1 electrons in LCG
(ff_hot) and 23.6 in HCG (ss_hot) over the four corners (R13), through
DG's gate in LCG, the junction in HCG and the reset switch in both. To hold
that error below one electron, vdcg may move by at most 0.21 mV in LCG and
0.42 mV in HCG between the two samples of a row. vdcg carries no signal current during the read; it is a reference
level, to be filtered or regulated as such and not taken from vdd. It
must stay at least 0.9 V above FD in every phase, so that the correction
junction stays reverse-biased (design failure log, 8.2); 3.0 V was run at
every corner.

8 Not met or not built
======================

Every row of the specification is built and met at every corner but one,
settling at gain 4, with a margin of at least 20 % on the gain-4 bound
(-0.566 % against a 0.8 % target), and every HCG, supply-step and model row
of the project is met at every corner (R13, R16). The following limits of
this datasheet are stated plainly.

- Settling to 0.1 % at gain 4 fails the specification's 500 ns at every
  corner when col is driven by the pixel's follower, as in the column:
  994.8 to 1182.5 ns (R16). The amplifier alone settles within 396.2 ns
  from a 20 kOhm source. It is on signoff/pending after three recorded
  attempts (design failure log, section 10).
- The drawn pixel's FD wiring is 0.728 fF against the plan's 0.5 fF (R13's
  pixel_wiring command). It is on signoff/pending with its attempts.
- The HCG noise aim of 2.0 electrons is missed at ss_hot (2.53) and ff_hot
  (2.45); the project row of 3.0 is met at every corner.
- The HCG charge nonlinearity without the correction junction (0.274 to
  0.335 %) misses its stretch row of 0.2 %; the row shows what the
  junction does, and the product, with the junction, meets 0.2 %.
- vdcg and, in LCG, vrst are sensitive rails (section 7); no regulator for
  vdcg is part of the design.
- The noise figures are .noise estimates of two frozen configurations, not
  a periodic noise analysis.
- The bias tree, the level shifters and the row drivers are simulated from
  schematics with estimated wire loads; they are not drawn. The row drivers
  sit in the column, one set for each column, and an idle row's drivers
  draw about 5.2 uA from vdd and 3.9 uA from vdcg.
- The sequencer's flow reports were read from the stock flow. Its GDS was
  not put through the kit's DRC or LVS, and signoff's own timing of the
  routed netlist was not run.
