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
0.8 V FD swing. The charge nonlinearity at gain 1 is 0.042 % of full scale at
typical, against a limit of 1.5 % (run R1 of section 5.1).

The follower drives the column line, which is loaded by a cascoded PMOS
current source of 2 uA. A folded-cascode OTA with cap_cmim units performs
correlated double sampling (CDS) with gains of 1, 2 and 4. The gain is set on
the input side, so the feedback factor is the same at every gain. A
SystemVerilog sequencer on the 1.2 V core supply times each row, and six
level shifters bring its outputs to 3.3 V. The transfer and reset lines are
each driven by a tx_driver, whose falling slope is set inside the driver and
not by the row load, and whose line never rises above vdd.

The block diagram is given below.

::

    pd --TX--+-- FD --| SF pmos, well = col |-- col --+-- Cin --+-- OTA -- out
             |   |             | drain          |         |  Cf -+    |
           RST  cap_cmim      RS -- vss    column source   reset switch
             |                            (cascoded pmos, 2 uA)
           vrst
    bias_tree (iref 5 uA) -- vbp vbpc vbn vbnc -- column source, OTA, row drivers
    sequencer (vddl) -- level shifters -- rst tx sel amp_rst en_g2 en_g4
                              tx, rst -- tx_driver -- TX and RST gates

The pixel carries 4.35 fF of cap_cmim on FD, so the junction and overlap
terms are a small part of C_FD (about 5.65 fF at typical with the drawn
pixel, 28.3 uV per electron). Three blocks are drawn, each by one Magic
script: the pixel (5.80 by 8.90 um), the column source (6.58 by 23.48 um)
and the column amplifier (OTA, capacitor array and switches, 27,808 um2).
Their layouts are shown below (``make layout-plot``), the amplifier first.

.. image:: column_amp_layout.png

.. image:: pixel_layout.png

.. image:: column_source_layout.png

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
amp_rst_l  input  amplifier reset (CDS reference), 1.2 V logic
en_g2_l    input  gain enable, second input unit, 1.2 V logic
en_g4_l    input  gain enable, third and fourth input units, 1.2 V logic
vrst       supply FD reset level, 1.5 V
vref       supply amplifier reference, 1.0 V
iref       bias   5 uA drawn out of the pin (diode-connected PMOS to vdd)
vddl       supply 1.2 V logic supply of the level shifter inputs
vdd        supply 3.3 V analog supply
vss        supply ground
========== ====== ============================================================

The sequencer (module sequencer, 1.2 V standard cells) has the pins in the
following table.

========== ====== ============================================================
Pin        Type   Function
========== ====== ============================================================
clk        input  20 MHz clock, one step of 50 ns
rst_n      input  asynchronous reset, active low
start      input  starts a row at the next clock; held high, rows follow back to back
gain[1:0]  input  gain code, read at the start of a row
rst, tx,   output row controls to the level shifters
sel,
amp_rst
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
vrst, vref sources      1.5 V and 1.0 V, each through 1 kOhm with 10 pF
iref                    5 uA
Logic inputs            1.2 V domain, 2 kOhm drivers with 1 ns edges
Column line load        2 pF and an estimated 50 fF of wiring
Output load             1 pF
Row lines (rst, tx,     100 fF each, and 20 fF and 2 pF in the row-load and
sel)                    row-peak rows
Clock                   20 MHz
======================= ===================================================

4 Row sequence and timing
=========================

4.1 Row
-------

A row takes 160 clocks (8 us). tx stays low from the start of a row until
Transfer, so the charge integrated since the last Release is read. The
photodiode is reset in Release, which starts its next exposure. The steps
are listed in the following table.

============== ====== ====== ==============================================
Step           Clocks Length Levels
============== ====== ====== ==============================================
FD reset       40     2.0 us sel, rst, amp_rst high, tx low; enables load
Column settles 30     1.5 us rst low, amp_rst high
Reset sample   10     0.5 us amp_rst low; the reference is read 50 ns
                             before tx rises
Transfer       20     1.0 us tx high
Amplify        30     1.5 us tx low; shs high in the last clock
Release        30     1.5 us sel low; rst, tx and amp_rst high
Idle                         rst and amp_rst high, tx low (pd integrates)
Reset (rst_n)                rst, tx and amp_rst high (pd held in reset),
                             gain 1
============== ====== ====== ==============================================

tx rises within 3.2 to 29 ns and falls at 9.0 to 11.1 V/us through its
tx_driver. It is below 50 mV 0.32 to 0.37 us after the fall command, so at
least 1.08 us before shs, at every corner and every row load from 20 fF to
2 pF (charge_nl bench, run R1 of section 5.1). rst falls through a driver of
the same cell at the same slope. Neither line rises more than 4.9 mV above
vdd as its fall starts (row_driver bench, R1).

4.2 Gain code
-------------

The gain code is decoded as in the following table. The enables change only
at the start of a row, while amp_rst is high.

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
bench was drawn. "Model" figures come from the real-number model. The runs
are listed in the following table.

==== =======================================================================
Run  What was run
==== =======================================================================
R1   ``signoff run signoff/saslin.toml`` on commit 3020313, all four
     corners, with its seven planted faults: SIGNOFF PASS
R2   ``signoff run`` of signoff/column_amp.toml, pixel.toml and
     column_source.toml on commit ccef73b: SIGNOFF PASS for each
R3   ``make crossings`` on commit 888dd7c (the crossed-corner record)
R4   ``make datasheet`` on commit 3fb3c78 (the curves of section 6)
R5   ``make sweep`` on commit 58c5671 (doc/model_sweep.md)
R6   ``signoff sim`` of the sequencer_flow bench on commit 5e15a86, whose
     log gives the cell count and core; rtl/ and flow/ are unchanged since
==== =======================================================================

5.2 Charge path
---------------

The charge path figures are given in the following table. Min and max are
over the four corners; typ is tt.

================================ ======== ======== ======== ===== ========= ===
Parameter                        Min      Typ      Max      Unit  Netlist   Run
================================ ======== ======== ======== ===== ========= ===
Charge nonlinearity, gain 1      0.039    0.042    0.046    %     extracted R1
(limit 1.5, stretch 0.7)
Charge nonlinearity, row lines   0.038    0.041    0.048    %     extracted R1
of 20 fF and 2 pF
Charge nonlinearity, pixel alone 0.038             0.047    %     extracted R2
Charge nonlinearity, column      0.052             0.055    %     extracted R2
source alone
Full-scale charge (0.8 V on FD)  4.34     4.68     5.02     fC    extracted R1
C_FD at the top of the swing     5.18     5.65     6.14     fF    extracted R1
Conversion gain (q / C_FD)       26.1     28.3     30.9     uV/e-           R1
FD after reset release, both     1.467    1.468    1.471    V     extracted R1
row loads (project limit 1.42)
Output swing at full scale,      0.7936   0.7941   0.7943   V     extracted R1
gain 1
Follower nonlinearity, PMOS               0.0027            %     extracted R1
Follower nonlinearity, NMOS twin          0.170             %     schematic R1
Follower ratio (limit 0.5)                0.016                   extracted R1
Chain gain error, worst of four  0.71     0.74     0.80     %     extracted R1
rows (limit 5)
================================ ======== ======== ======== ===== ========= ===

The conversion gain is q over the C_FD figure of the same run. The pixel and
column source alone are their configurations' runs with every other block
as a schematic fixture (R2). The chain runs the sequencer in co-simulation
over four rows (gain 1 at full scale, gain 2 at half, gain 4 at a quarter,
gain 1 again), and its gain error compares the output step with the gain
times the FD step of each row.

5.3 Column amplifier
--------------------

The amplifier figures are given in the following table.

================================ ======== ======== ======== ===== ========= ===
Parameter                        Min      Typ      Max      Unit  Netlist   Run
================================ ======== ======== ======== ===== ========= ===
Gain-4 error, mean - 3 sigma,    -0.679   -0.653   -0.637   %     extracted R1
30 samples (limit +/-1)
Gain-4 error, mean + 3 sigma     0.132    0.159    0.177    %     extracted R1
Gain-4 error, sigma              0.135    0.135    0.136    %     extracted R1
Settling to 0.1 % at gain 4      377.6    381.9    396.0    ns    extracted R1
(limit 500)
Phase margin, gain 1 (limit 60)  85.2     85.5     86.1     deg   extracted R1
Phase margin, reset phase        63.8     64.3     64.7     deg   extracted R1
Noise at FD, gain 4 (.noise      177      197      226      uV    extracted R1
estimate, limit 400)
Dynamic range (stretch 70)       70.97    72.15    73.11    dB    extracted R1
Extracted sum-to-out coupling             1.395             fF    extracted R2
(Cf's own share 1.252)
================================ ======== ======== ======== ===== ========= ===

The noise is an estimate from .noise of two frozen configurations, because
ngspice has no periodic noise analysis. It is the charge frozen on the
summing node when amp_rst falls, referred to the column through Cin, added
in power to the output noise of the amplify configuration at gain 4, both
referred to FD through the gain and the follower gain.

5.4 Supply and bias
-------------------

The supply and bias figures are given in the following table.

================================ ======== ======== ======== ===== ========= ===
Parameter                        Min      Typ      Max      Unit  Netlist   Run
================================ ======== ======== ======== ===== ========= ===
Column supply current from vdd,           91.3              uA    extracted R1
mean over a row (limit 120)
OTA current                      72.5     72.6     72.8     uA    extracted R1
Bias start-up after a 10 us      1.20     1.52     2.31     us    extracted R1
supply ramp (limit 50)
Level shifter delay, ss, -20 C,                    2.68     ns    schematic R1
vddl 1.08 V, vdd 3.6 V (limit 10)
================================ ======== ======== ======== ===== ========= ===

5.5 Model
---------

The real-number model follows the capacitance sum of Table 1 and equations
12 to 16 of "Linearity analysis of a CMOS image sensor" (Wang and
Theuwissen). Its C_FD is a constant part plus bottom and sidewall junction
terms, with the kit's built-in potentials and grading, and the follower's
gate-source capacitance bootstrapped by its gain. The follower gain keeps the
channel-length term and has no body term. The model bench fits these terms
at each corner from an AC run of the pixel and a DC sweep of the follower,
takes the amplifier's gain and offset at each setting from a staircase on the
extracted column amplifier, and compares the model with the transistors on
the charge_nl grid.

For chip simulation the model also behaves where the circuit saturates or
is driven too fast. FD stops at the level where the photodiode and FD stop
taking charge, the column and the output at the levels that the block runs
measure, so an overexposed pixel gives finite, clipped levels. The sample
settles from the measured tx and rst turn-off times, the column's time
constant and the amplifier's, all first order. A sample taken before the
tx line is off, or further from its settled value than 0.1 % of the FD
swing referred through the gain, is reported as an error, as is an
amp_rst fall before the column has settled. The summing node keeps each
input unit's plate level from the moment amp_rst falls, so a gain enable
that moves in the amplify step shifts the output as the circuit does, and
it is reported. A row run of the whole column at each corner gives these
figures. The model's figures are given in the following table.

================================ ======== ======== ======== ===== ========= ===
Parameter                        Min      Typ      Max      Unit  Netlist   Run
================================ ======== ======== ======== ===== ========= ===
Agreement of the nonlinearity    0.0036   0.0086   0.0086   %     model     R1
curves (limit 0.2)
Model C_FD at the reset level    5.33     5.74     6.15     fF    model     R1
Model follower gain at the       0.99567  0.99572  0.99576        model     R1
reset level
Model charge nonlinearity        0.038    0.042    0.048    %     model     R1
Model full-scale swing, gain 1   0.806    0.808    0.809    V     model     R1
tx line off after its command    326      330      334      ns    extracted R1
Column time constant             145      156      174      ns    extracted R1
Amplifier time constant          15.7     17.1     19.8     ns    extracted R1
================================ ======== ======== ======== ===== ========= ===

The model's full-scale swing is 1.6 to 1.8 % above the transistors' at every
corner, while the two nonlinearity curves agree within 0.009 % of full
scale. Part of the signal charge stays on the pd node and in the TX channel
when the slow TX fall ends, and the model does not carry it. The full
linearity of 101 charges through the model at every corner, with the
transistors at tt, is recorded in doc/model_sweep.md (R5). Over those 101
charges at tt the transistors give 0.047 %, the model 0.047 %, and the two
curves differ by at most 0.009 % of full scale. The model gives 0.042 to
0.054 % over the corners.

5.6 Sequencer
-------------

The sequencer figures are given in the following table.

=============================================== ============ ===
Parameter                                       Value        Run
=============================================== ============ ===
Failed checks of the self-checking testbench    0            R1
Unknown outputs after reset with unknown inputs 0            R1
Routing violations                              0            R1
Worst setup slack, slow and fast, 5 % derate    38.38 ns     R1
Worst hold slack, slow and fast, 5 % derate     0.195 ns     R1
Cells (flip-flops)                              113 (16)     R6
Core                                            100.8 x 102.1 um R6
=============================================== ============ ===

The testbench drives the sequencer and, through its pins, the real-number
model at its typical parameters. It checks the step lengths, tx low from
row start until Transfer, the photodiode reset in Release and in sequencer
reset, the decode of every gain code, enables that change only while
amp_rst is high, back-to-back rows, a reset in the middle of a row and the
sampled output against the charge times the gain. It fails on every error
that the model reports, so a sequencer whose steps are all half as long
fails it (a planted fault of R1).

6 Curves
========

The curves below are drawn by ``make datasheet`` (doc/plots.sh and
doc/plots.gp) from the tables that the benches wrote in run R4 at tt, and
doc/plots.md lists them with the figures of the same runs. The charge
transfer at gain 1 and its residual from the best-fit line are shown below.

.. image:: charge_transfer.png

The gain-4 step of the column amplifier and its settling into the 0.1 % band
are shown below.

.. image:: gain4_step.png

The loop gain at gain 1 (Tian's two-injection method) is shown below.

.. image:: loop_gain.png

The noise density referred to FD at gain 4 is shown below.

.. image:: noise_density.png

The residual curves of the model and the transistors over 101 charges at tt
(R5, ``make sweep``) are shown below.

.. image:: model_residual.png

7 Application notes
===================

7.1 Row-line load
-----------------

The rst, tx and sel lines of a row carry one small gate for each pixel. The
figures of section 5 hold for 20 fF (one pixel) to 2 pF (1,000 pixels) on
each line. Each of tx and rst is ramped down by its own tx_driver through a
97 fF cap_cmim from the pull-down gate to the line, charged by the driver's
own 1 uA mirror branch, so the slope stays between 9.0 and 11.1 V/us over
that range (R1). The slope is slow enough that TX channel charge does not
spill back into pd, and the line is low at least 1.08 us before shs. While
a line is high its pull-down gate waits at a replica of its threshold, and
the pull-up turns off over about 15 ns, so the line does not rise above
vdd when its fall starts. Each driver holds about 4 uA in its pull-down
while its line is high. A line of more than 2 pF was not run. At larger
loads the rise lengthens first (29 ns at 2 pF, ss_hot), and the fall ends
later by about 0.03 us for each 2 pF.

7.2 vrst and vref
-----------------

Every figure was taken with vrst and vref driven through 1 kOhm with 10 pF
to ground at the pin. vrst charges FD and the pd node at each reset, a few
femtocoulombs, so its droop is negligible with that source. vref takes the
charge of the parked input units when the gain enables switch at the start
of a row and the OTA's non-inverting input. A source of much higher
impedance, or one shared by many columns, was not run; it must settle the
reference within the Column settles step (1.5 us) to hold the CDS reference.

8 Not met or not built
======================

Every row of the specification is built and met at every corner, with
margins of at least 20 % on settling (396.0 ns against a 400 ns target) and
on the gain-4 bound (-0.679 % against a 0.8 % target). The following limits
of this datasheet are stated plainly.

- The noise figures are .noise estimates of two frozen configurations, not
  a periodic noise analysis.
- The drawn pixel's FD wiring is 1.364 fF against the plan's 0.5 fF. It is
  on signoff/pending with its attempts.
- The bias tree, the level shifters and the row drivers are simulated from
  schematics with estimated wire loads. The column source (6.58 um) is wider
  than the pixel pitch (5.80 um), and no array of pixels was drawn or
  checked at its cell edges.
- The sequencer's flow reports were read from the stock flow. Its GDS was
  not put through the kit's DRC or LVS, and signoff's own timing of the
  routed netlist was not run.
- The model's absolute gain is 1.6 to 1.8 % above the transistors'
  (section 5.5).
