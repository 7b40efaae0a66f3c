.. ============================================================================
.. crossings.rst  block benches at the crossed corners
.. ============================================================================

=============================
saslin crossed-corner record
=============================

The sign-off corners move process, supply and temperature together. The
specification's ranges (vdd 3.0 to 3.6 V, -20 to 85 C) also allow the
crossings between them, and each block's shortest bench has been run once at
those crossings, outside CI. This record holds the results of one run of
``make crossings`` made on 2026-12-22 from commit 7bb4386, with the Miller-ramp
tx_driver, the 9.8 um capacitor units and the drawn column amplifier in
place. An earlier run of the first cut (commit 80f99f0) missed the stretch
dynamic range at 8 of the 10 crossings; that design is gone.

1 Corners
=========

The crossed corners are listed below. vddl is 1.08 V at vdd 3.0 V and 1.32 V
at vdd 3.6 V. Passives against transistors are run at both ends of
temperature and supply, since each run takes seconds. The skewed processes
keep typical passives. The crossed case of low vddl with high vdd is already
held by the level_shift_crossed_supplies row and is not repeated here.

===============  =======  ========  =========  ===  ======  =====  ======
Corner           Process  Resistor  Capacitor  HBT  Temp C  vdd V  vddl V
===============  =======  ========  =========  ===  ======  =====  ======
ss_cold_3v6      ss       wcs       wcs        wcs  -20     3.6    1.32
ff_hot_3v0       ff       bcs       bcs        bcs  85      3.0    1.08
ff_wcs_hot_3v0   ff       wcs       wcs        wcs  85      3.0    1.08
ff_wcs_cold_3v6  ff       wcs       wcs        wcs  -20     3.6    1.32
ss_bcs_hot_3v0   ss       bcs       bcs        bcs  85      3.0    1.08
ss_bcs_cold_3v6  ss       bcs       bcs        bcs  -20     3.6    1.32
sf_cold_3v0      sf       typ       typ        typ  -20     3.0    1.08
sf_hot_3v0       sf       typ       typ        typ  85      3.0    1.08
fs_cold_3v0      fs       typ       typ        typ  -20     3.0    1.08
fs_hot_3v0       fs       typ       typ        typ  85      3.0    1.08
===============  =======  ========  =========  ===  ======  =====  ======

2 Runs
======

The corners are defined in crossings/crossings.toml, which includes the
sign-off configuration and adds nothing but these corners and the small-step
bench, so the cells, benches and rows are always those of the sign-off. It is
kept outside signoff/ because CI runs every configuration there. Every bench
is run by ``signoff sim`` at each corner, two at a time, with a fixed seed.
column_amp is simulated from its extracted layout, and every other block from
its schematic netlist with estimated wire loads. The loop benches reach the
drawn amplifier through the probe copy described in section 4. The supply is
passed again with ``--at``, because ``signoff sim`` otherwise takes the
level_shift_crossed_supplies row's own vdd of 3.6 V and runs level_cross off
the crossing.

``signoff sim`` judges every row whose figure a bench prints, including rows
that the sign-off holds at fewer corners. Those verdicts are shown, and the
row's own corners are named. The run fails when a bench prints no figures or
a row is not measured. A missed row is reported in the tables, which are
written to build/crossings/results.csv and results.md, and does not fail the
run.

Each block is represented by the bench below.

==================================  ===========  ==========================================
Block                               Bench        Rows
==================================  ===========  ==========================================
pixel, pixel_twin, column_source    sf_twin      follower_nl_ratio (held at tt)
bias_tree                           startup      bias_startup
OTA loop                            ota_loop     phase_margin, reset_phase_margin
column_amp                          settling     settling
level_shifter                       level_cross  level_shift_crossed_supplies (held at ss_cold)
column with tx_driver               charge_nl    charge_nonlinearity, its stretch row, fd_reset_level
column noise                        noise        noise, dynamic_range (stretch)
column_amp at gain 1 and in reset   small_step   none
==================================  ===========  ==========================================

3 Results by row
================

Every run produced its figures, no block stopped working at a crossing, and
every row was met, the stretch rows included. The table below gives the worst
value of each row over the ten crossings. Every figure at every crossing is
in the generated tables of doc/crossings_figures.md, written by the same run.

============================  ==================  ========  ================
Row                           Limit               Worst     Corner
============================  ==================  ========  ================
follower_nl_ratio             at most 0.5         0.0239    ff_wcs_hot_3v0
bias_startup                  at most 50 us       1.389     ss_bcs_hot_3v0
phase_margin                  at least 60 deg     88.8      ss_bcs_cold_3v6
reset_phase_margin            at least 60 deg     74.0      ss_bcs_hot_3v0
settling                      at most 500 ns      456.8     ff_wcs_hot_3v0
level_shift_crossed_supplies  at most 10 ns       4.07      ss_bcs_hot_3v0
fd_reset_level                at least 1.4 V      1.4154    ss_bcs_cold_3v6
charge_nonlinearity           at most 1.5 %       0.0747    ss_bcs_hot_3v0
noise                         at most 400 uV      229.8     ss_bcs_hot_3v0
dynamic_range (stretch)       at least 70 dB      70.835    ss_bcs_hot_3v0
============================  ==================  ========  ================

The post-reset FD level has the smallest margin, 15 mV at ss_bcs_cold_3v6,
where C_FD is also near its smallest (5.05 fF). The stretch dynamic range
keeps 0.8 dB at its worst crossing, and settling 43 ns. charge_nl runs at
the default row-line load of 100 fF here; the row-line rows at 20 fF and
2 pF are held at the sign-off corners.

4 Loop margin against a small step
==================================

The loop-gain bench reads about 89 degrees at gain 1 and about 75 degrees
in the reset phase. The small-step bench checks both readings in the time
domain. In the amplify phase, column_amp at gain 1 is released from reset as
in the gain-4 step bench, and the column falls by 10 mV through 100 Ohm into
the 2 pF row line. The usual 20 kOhm column source is not used for this,
because its 40 ns pole is as slow as the loop (about 25 ns) and would hide
any overshoot. In the reset phase the OTA's non-inverting input alone steps
by 10 mV through 100 Ohm while the parked units stay on vref. With 10 mV
steps the output moves at under 1 V/us, so the OTA does not slew.

The drawn amplifier has no break between the summing node and the OTA, so
both the loop-gain bench and the reset-phase step run through
benches/probe.tcl. It copies the simulated column_amp, extracted wiring
included, as column_amp_probe and brings the gates of the OTA input pair
out as ports of their own: the inverting gates, which sat on the summing
node, and the non-inverting gates, which sat on vref.

The summing node floats in the amplify phase, so the output drifts with
leakage. The bench fits the drift before the step and removes it; left in,
it read as 0.26 % of overshoot at ff_hot on the first cut.

For a two-pole loop with the measured margin and crossing, a 60 degree
margin gives 8.8 % of overshoot, and any margin above about 75 degrees gives
less than 0.1 %, so overshoot alone only shows that a margin is above that.
The 10 to 90 % rise time also depends on the margin, so the margin of the
two-pole loop that rises as measured is given as a second check. The
generated tables in doc/crossings_figures.md (Small step against loop gain)
give both at every crossing and at the four sign-off corners. The summary
below is taken from them.

=========================  ===========  ===============  ==================
Phase                      Overshoot %  Margin, loop     Margin from rise
                                        gain (deg)       time (deg)
=========================  ===========  ===============  ==================
gain 1, sign-off corners   0.006 max    89.0 to 89.7     88.2 to 88.8
gain 1, crossings          0.007 max    88.8 to 89.6     87.9 to 88.7
reset, sign-off corners    0.001 max    74.4 to 75.2     73.2 to 76.3
reset, crossings           0.000        74.0 to 75.2     72.6 to 77.2
=========================  ===========  ===============  ==================

The two methods agree. Every overshoot is below 0.01 %, as the two-pole
relation expects for these margins, and the margin implied by each rise time
lies within 2.0 degrees of the loop-gain reading at the same corner (within
1.1 degrees at gain 1). Loop-gain readings near 90 degrees cannot come from
poles alone, and the step reads about one degree less. That difference is
within what the two-pole idealisation can resolve, so neither reading is
taken to be wrong.
