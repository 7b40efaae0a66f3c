.. ============================================================================
.. crossings.rst  block benches at the crossed corners
.. ============================================================================

=============================
saslin crossed-corner record
=============================

The sign-off corners move process, supply and temperature together. The
specification's ranges (vdd 3.0 to 3.6 V, -20 to 85 C) also allow the
crossings between them, and each block's shortest bench is run at those
crossings outside CI. This record quotes signoff's own table of one run of
``make crossings`` (run R8 of the datasheet), made on the design with both
conversion gain modes, with the drawn pixel, column source and column
amplifier extracted. Its benches run in LCG, the mode of the locked rows.

1 Corners
=========

The crossed corners are listed below. vddl is 1.08 V at vdd 3.0 V and 1.32 V
at vdd 3.6 V. Passives against transistors are run at both ends of
temperature and supply. The skewed processes keep typical passives. The
crossed case of low vddl with high vdd is held by the sign-off's own
level_shift_crossed_supplies row and is not repeated here.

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

2 Configuration
===============

crossings/crossings.toml is a signoff configuration of kind models. It
includes the column's cells and benches (benches/column.toml), which the
sign-off configuration includes too, so both simulate the same netlists
through the same decks. Its corners are the ten crossings alone, and its
rows hold each block's shortest bench to the specification's limits or the
project's own, as listed below. It stays outside signoff/, because CI runs
every configuration there. ``make crossings`` runs ``signoff run`` on it
and writes signoff's table, headed by the date, the commit and signoff's
verdict, to doc/crossings_table.md.

===========================  =============  ==========================================
Row                          Bench          Limit
===========================  =============  ==========================================
follower_nl_ratio            sf_twin        at most 0.5
bias_startup                 startup        at most 50 us
phase_margin                 ota_loop       at least 60 deg
reset_phase_margin           ota_loop       at least 60 deg (project)
settling                     settling       at most 500 ns
gain4_error                  gain4          within +/-1 %, 3 sigma of 30 samples
level_shift                  level_cross    at most 10 ns (project)
charge_nonlinearity          charge_nl      at most 1.5 %, 20 fF and 2 pF row lines
charge_nonlinearity_stretch  charge_nl      at most 0.7 %, stretch
fd_reset_level               charge_nl      at least 1.42 V, both row loads (project)
row_line_peak                row_driver     at most 0.1 V above vdd, both row loads
noise                        noise          at most 400 uV
dynamic_range                noise          at least 70 dB, stretch
small_step_overshoot         small_step     at most 8.8 %, stretch
small_step_reset_overshoot   small_step     at most 8.8 %, stretch
===========================  =============  ==========================================

The small-step bench checks the loop margins in the time domain. column_amp
at gain 1 is released from reset and the column falls by 10 mV through
100 Ohm into 2 pF; in the reset phase the OTA's non-inverting input alone
steps by 10 mV. A two-pole loop with a 60 degree margin overshoots a step
by 8.8 %, so those two rows are printed against that as stretch rows, and
the loop-gain rows gate.

3 Results
=========

The run of commit 36dae4a ended in SIGNOFF PASS in 11 min 38 s on 8 cores,
which ``make sweep`` shared for the whole run. Its working tree was clean.
Every row was met at every crossing, the stretch rows included, and no
block stopped working. The smallest margins are the stretch dynamic range
(70.21 dB at ss_bcs_hot_3v0), the reset-phase margin (62.7 degrees at
ss_bcs_cold_3v6) and settling against the 400 ns target (394.1 ns at
ff_wcs_hot_3v0). signoff marks every row "on the schematic" because each
bench also holds blocks without a layout; the pixel, the column source and
the column amplifier ran extracted.

The table below is signoff's own, as ``make crossings`` wrote it.

.. include:: crossings_table.md
   :literal:
