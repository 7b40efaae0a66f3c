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
FD swing. The charge nonlinearity at gain 1 is 0.035 % of full scale at
typical, against a limit of 1.5 % (run R4 of section 5.1).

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

A row takes 160 clocks (8 us). tx stays low from the start of a row until
Transfer, so the charge integrated since the last Release is read. The
photodiode is reset in Release, which starts its next exposure. The steps
are listed in the following table; dcg is the same in every step of an LCG
row.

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
Amplify        30     1.5 us tx low; shs high in the last clock
Release        30     1.5 us sel low; rst, tx, dcg and amp_rst high
Idle                         rst, dcg and amp_rst high, tx low (pd
                             integrates)
Reset (rst_n)                rst, tx, dcg and amp_rst high (pd held in
                             reset), gain 1, LCG
============== ====== ====== ============================================

tx rises within 3.2 to 29 ns and falls at 9.0 to 11.1 V/us through its
tx_driver. It is below 50 mV 0.32 to 0.37 us after the fall command, so at
least 1.08 us before shs, at every corner and every row load from 20 fF to
2 pF (charge_nl bench, R4). rst falls through a driver of the same cell at
the same slope, and dcg through one supplied from vdcg. Neither tx nor rst
rises more than 4.9 mV above vdd as its fall starts (row_driver bench, R4).
In the chain bench's HCG row dcg falls 100 to 126 ns before rst at the
pixel (R4); DG is then open before RST, so DG's channel charge leaves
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
holds blocks without a layout. The runs are listed in the following table;
R1 to R3 are earlier runs, on the design before the conversion gain modes,
that the design review record cites for its earlier findings.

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
   * - Charge nonlinearity at gain 1 over the mode's swing (LCG 0.8 V,
       limit 1.5, stretch 0.7; HCG 0.6 V, project limit 0.2)
     - 0.0347 / 0.0348 / 0.0385
     - 0.065 / 0.091 / 0.117
     - %
     - R4
   * - Same, row lines of 20 fF and 2 pF, worse of the two
     - 0.0353 / 0.0353 / 0.0401
     - 0.071 / 0.088 / 0.124
     - %
     - R4
   * - Same, without the correction junction (HCG stretch 0.2, missed)
     - not run
     - 0.257 / 0.257 / 0.332
     - %
     - R4
   * - Charge nonlinearity, pixel alone
     - 0.0339 to 0.0376
     - not run
     - %
     - R6
   * - Charge nonlinearity, column source alone
     - 0.0340 to 0.0382
     - not run
     - %
     - R6
   * - Full-scale charge (the charge that moves FD by the swing)
     - 6.09 / 6.42 / 6.76
     - 0.673 / 0.683 / 0.698
     - fC
     - R4
   * - C_FD at the post-reset level (LCG 1.47 V, project limit at least
       4.5; HCG 1.37 V, project limit at most 1.8)
     - 7.49 / 7.89 / 8.30
     - 1.069 / 1.070 / 1.079
     - fF
     - R4
   * - C_FD spread over the swing
     - 0.380 / 0.380 / 0.397
     - 0.163 / 0.216 / 0.270
     - %
     - R4
   * - C_FD spread without the correction junction, tt
     - 0.69
     - 1.869
     - %
     - R7
   * - Conversion gain (q / C_FD)
     - 19.30 / 20.31 / 21.39
     - 148.4 / 149.7 / 149.9
     - uV/e-
     - R4
   * - FD after reset release, both row loads (project limit LCG 1.42,
       HCG 1.3)
     - 1.4761 / 1.4765 / 1.4778
     - 1.4164 / 1.4202 / 1.4248
     - V
     - R4
   * - Output swing at full scale, gain 1
     - 0.7901 / 0.7905 / 0.7908
     - 0.5906 / 0.5917 / 0.5923
     - V
     - R4
   * - Chain gain error (limit 5): worst of the five LCG rows; the HCG row
       at gain 4
     - 1.16 / 1.19 / 1.24
     - 2.07 / 2.51 / 3.23
     - %
     - R4
   * - dcg fall before rst fall, chain
     - stays high
     - 100.4 / 114.3 / 126.2
     - ns
     - R4
   * - Follower nonlinearity at tt: PMOS; NMOS twin (schematic); their
       ratio (limit 0.5)
     - 0.0037 %; 0.170 %; 0.022
     - not run
     -
     - R4

The conversion gain is q over the C_FD of the cfd bench in the same run.
The spreads are the range of C_FD over the mode's swing, from an AC run at
each FD level with the follower working, as a share of C_FD at the
post-reset level. The pixel and column source alone are their
configurations' runs with every other block as a schematic fixture (R6).
The chain runs the sequencer in co-simulation over six rows: LCG at gain 1
at full scale, gain 2 at half, gain 4 at a quarter, gain 1 again, then an
HCG row at gain 4 at a small charge and an LCG row at gain 4. Its gain
error compares the output step with the gain times the FD step of each row.
The HCG row's larger error is the column still settling at shs (section
8).

5.3 Column amplifier and noise
------------------------------

The amplifier figures are given in the following table.

================================ ======== ======== ======== ===== ========= ===
Parameter                        Min      Typ      Max      Unit  Netlist   Run
================================ ======== ======== ======== ===== ========= ===
Gain-4 error, mean - 3 sigma,    -0.601   -0.577   -0.561   %     extracted R4
30 samples (limit +/-1)
Gain-4 error, mean + 3 sigma     0.131    0.156    0.174    %     extracted R4
Gain-4 error, sigma              0.122    0.122    0.122    %     extracted R4
Settling to 0.1 % at gain 4      379.2    382.5    396.1    ns    extracted R4
(limit 500)
Phase margin, gain 1 (limit 60)  85.2     85.5     86.1     deg   extracted R4
Phase margin, reset phase        63.8     63.9     64.4     deg   extracted R4
================================ ======== ======== ======== ===== ========= ===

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
     - R4
   * - Noise at FD in electrons (HCG project limit 3.0, aim 2.0)
     - 9.97 / 10.45 / 12.14
     - 1.69 / 1.88 / 2.53
     - e-
     - R4
   * - Dynamic range over the LCG swing of 0.8 V (stretch 70)
     - 70.45 / 71.52 / 72.36
     - not printed
     - dB
     - R4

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
step is 10 mV on vdd in 1 ns, 0.95 us before shs, so that it falls between
the reference sample and shs; its error is the change of the sample
referred to FD in electrons, the larger of gains 1 and 4.

================================ ======== ======== ======== ===== ========= ====
Parameter                        Min      Typ      Max      Unit  Netlist   Run
================================ ======== ======== ======== ===== ========= ====
Column supply current from vdd,           91.2              uA    extracted R4
mean over a row (limit 120)
OTA current                      72.50    72.65    72.77    uA    extracted R4
Bias start-up after a 10 us      0.83     0.84     1.33     us    extracted R4
supply ramp (limit 50)
Level shifter delay, ss, -20 C,                    2.68     ns    schematic R4
vddl 1.08 V, vdd 3.6 V, limit 10
10 mV vdd step, LCG (project     0.30     0.30     0.46     e-    extracted R4
limit 1)
10 mV vdd step, HCG (project     0.067    0.075    0.129    e-    extracted R4
limit 1)
10 mV vrst step, LCG                      7.35              e-    extracted R11
10 mV vrst step, HCG                      1.15              e-    extracted R11
10 mV vdcg step, LCG                      47.2              e-    extracted R11
10 mV vdcg step, HCG                      23.6              e-    extracted R11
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
Agreement of the LCG             0.0025   0.0033   0.0037   %     model     R4
nonlinearity curves (limit 0.2)
Agreement of the HCG             0.080    0.101    0.132    %     model     R4
nonlinearity curves (project
limit 0.2)
Model C_FD at the reset level,   7.49     7.89     8.30     fF    model     R4
LCG
Model C_FD at the reset level,   1.072    1.075    1.084    fF    model     R4
HCG
Model capacitance of FD to vdcg,           0.338             fF    model     R12
HCG reset level (junction and
FD's wiring)
Model follower gain at the       0.99120  0.99127  0.99130        model     R4
reset level
Model charge nonlinearity, LCG   0.032    0.033    0.036    %     model     R4
Model charge nonlinearity, HCG   0.015    0.021    0.027    %     model     R4
Model full-scale swing, gain 1,  0.8015   0.8025   0.8031   V     model     R4
LCG
Model full-scale swing, gain 1,  0.617    0.627    0.637    V     model     R4
HCG
tx line off after its command    326      330      334      ns    extracted R4
Column time constant, LCG        138      144      162      ns    extracted R4
Column time constant, HCG        224      231      261      ns    extracted R4
Amplifier time constant          15.7     17.1     19.8     ns    extracted R4
================================ ======== ======== ======== ===== ========= ====

The model's full-scale swing is 1.4 to 1.6 % above the transistors' in LCG
and 4.4 to 7.6 % above in HCG, while the nonlinearity curves agree within
0.004 % and 0.132 % of full scale. Part of the signal charge stays on the
pd node and in the TX channel when the slow TX fall ends, and the model
does not carry it; in HCG that charge is a larger share of the 0.6 V swing.
The model reports 7 to 11 of the 11 samples of its HCG grid at the four
corners as taken before the column has settled: the column's HCG time
constant leaves more than 0.1 % of the swing at shs. The full linearity of
101 charges through the model at every corner, with the transistors at tt,
is recorded in doc/model_sweep.md (R9), in LCG. Over those 101 charges at
tt the transistors give 0.0388 %, the model 0.0368 %, and the two curves
differ by at most 0.0056 % of full scale; the model gives 0.035 to 0.040 %
over the corners.

5.6 Sequencer
-------------

The sequencer figures are given in the following table.

=============================================== ================ ====
Parameter                                       Value            Run
=============================================== ================ ====
Failed checks of the self-checking testbench    0                R4
HCG rows that the model reports unsettled       15 (printed)     R4
Unknown outputs after reset with unknown inputs 0                R4
Routing violations                              0                R4
Worst setup slack, slow and fast, 5 % derate    38.41 ns         R4
Worst hold slack, slow and fast, 5 % derate     0.173 ns         R4
Cells after synthesis (flip-flops)              97 (18)          R10
Core                                            100.8 x 102.1 um R10
=============================================== ================ ====

The testbench drives the sequencer and, through its pins, the real-number
model at its typical parameters. It checks the step lengths, tx low from
row start until Transfer, the photodiode reset in Release and in sequencer
reset, the decode of every gain code, enables that change only while
amp_rst is high, dcg high in every LCG row and in reset, dcg falling two
clocks before rst in an HCG row and rising at Release, the mode read at row
start, back-to-back rows, a reset in the middle of a row and the sampled
output against the charge times the gain. It fails on every error that the
model reports in an LCG row, so a sequencer whose steps are all half as
long fails it (a planted fault of R4). In HCG rows the model's unsettled
reports are counted and printed, not failed, for the reason given in
section 5.5.

6 Curves
========

The curves below are drawn by ``make datasheet`` (doc/plots.sh and
doc/plots.gp) from the tables that the benches wrote in run R7 at tt, and
doc/plots.md lists them with the figures of the same runs. The charge
transfer at gain 1 in LCG and its residual from the best-fit line are shown
below.

.. image:: charge_transfer.png

The gain-4 step of the column amplifier and its settling into the 0.1 % band
are shown below.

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
9.0 and 11.1 V/us over that range (R4). The slope is slow enough that TX
channel charge does not spill back into pd, and the line is low at least
1.08 us before shs. While a line is high its pull-down gate waits at a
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
is off: a 10 mV step on vrst between the reference sample and shs gives
7.35 electrons in LCG and 1.15 in HCG at tt (R11). To hold that error below
one electron, vrst may move by at most 1.3 mV in LCG and 8.7 mV in HCG
between the two samples of a row, about 2.5 us apart.

7.3 The HCG mode and vdcg
-------------------------

A row is read in HCG when the sequencer's hcg input is high at row start.
DG then opens two clocks before rst falls, while RST still holds fdx at
vrst, and closes again at Release, so fdx is reset with FD at the end of
every row and the next row may be in either mode. The mode is chosen row
by row: one exposure is read at one gain only, because reading it at both
would need a second column amplifier.

HCG trades full well for noise. At tt the HCG full scale is 0.683 fC
(4,260 electrons) against LCG's 6.42 fC (40,070 electrons), and the noise
1.88 against 10.45 electrons, so HCG's dynamic range is about 67 dB and
LCG's 72 dB (R4; the HCG figure is the ratio of those two printed figures,
not a row). HCG is the mode for low signals, up to about a tenth of LCG's
full scale; its charge nonlinearity is 0.065 to 0.117 % over its 0.6 V
swing.

vdcg sets the dcg line's high level, the correction junction's well and
the amplifier reset switch's well and gate swing. All three face a node
that floats through the read, so vdcg must be quiet: a 10 mV step on vdcg
between the reference sample and shs gives 47.2 electrons in LCG and 23.6
in HCG at tt (R11), through DG's gate in LCG, the junction in HCG and the
reset switch in both. To hold that error below one electron, vdcg may move
by at most 0.21 mV in LCG and 0.42 mV in HCG between the two samples of a
row. vdcg carries no signal current during the read; it is a reference
level, to be filtered or regulated as such and not taken from vdd. It
must stay at least 0.9 V above FD in every phase, so that the correction
junction stays reverse-biased (design failure log, 8.2); 3.0 V was run at
every corner.

8 Not met or not built
======================

Every row of the specification is built and met at every corner, with
margins of at least 20 % on settling (396.1 ns against a 400 ns target) and
on the gain-4 bound (-0.601 % against a 0.8 % target), and every HCG and
supply-step row of the project is met at every corner. The following limits
of this datasheet are stated plainly.

- The drawn pixel's FD wiring is 0.728 fF against the plan's 0.5 fF (R6's
  pixel_wiring command). It is on signoff/pending with its attempts.
- The HCG noise aim of 2.0 electrons is missed at ss_hot (2.53) and ff_hot
  (2.45); the project row of 3.0 is met at every corner.
- The HCG charge nonlinearity without the correction junction (0.257 to
  0.332 %) misses its stretch row of 0.2 %; the row shows what the
  junction does, and the product, with the junction, meets 0.2 %.
- In HCG the column settles more slowly than in LCG (time constant 224 to
  261 ns against 138 to 162 ns), and the sample at shs is not settled to
  0.1 % of the swing: the chain's HCG row reads 1.0 to 2.0 % more gain
  error than its LCG rows, and the model reports its HCG samples as
  unsettled. The row timing is the same in both modes; a longer Amplify
  step in HCG rows was not built.
- The model's absolute gain is 1.4 to 1.6 % above the transistors' in LCG
  and 4.4 to 7.6 % in HCG (section 5.5).
- vdcg and, in LCG, vrst are sensitive rails (section 7); no regulator for
  vdcg is part of the design.
- The noise figures are .noise estimates of two frozen configurations, not
  a periodic noise analysis.
- The bias tree, the level shifters and the row drivers are simulated from
  schematics with estimated wire loads; they are not drawn.
- The sequencer's flow reports were read from the stock flow. Its GDS was
  not put through the kit's DRC or LVS, and signoff's own timing of the
  routed netlist was not run.
