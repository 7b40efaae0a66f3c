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
``make crossings`` made on 2026-12-22 from commit 80f99f0. The tx_driver, the
OTA and the capacitor units were being changed at the time, so the record
will be rerun when those changes land.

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
is run by ``signoff sim`` at each corner, two at a time, on the schematic
netlists with their estimated wire loads and a fixed seed. The supply is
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

Every run produced its figures, and no block stopped working at a crossing.
The table below gives the worst value of each row over the ten crossings.

============================  ==================  ========  ================================  =================
Row                           Limit               Worst     Corner                            Verdict
============================  ==================  ========  ================================  =================
follower_nl_ratio             at most 0.5         0.024     ff_hot_3v0, ff_wcs_hot_3v0        met
bias_startup                  at most 50 us       2.596     fs_cold_3v0                       met
phase_margin                  at least 60 deg     89.7      ss_bcs_cold_3v6                   met
reset_phase_margin            at least 60 deg     75.4      sf_cold_3v0, sf_hot_3v0           met
settling                      at most 500 ns      407.8     ff_wcs_hot_3v0                    met
level_shift_crossed_supplies  at most 10 ns       4.0747    ss_bcs_hot_3v0                    met
fd_reset_level                at least 1.4 V      1.4153    ss_bcs_cold_3v6                   met
charge_nonlinearity           at most 1.5 %       0.0942    ff_wcs_cold_3v6                   met
charge_nonlinearity_stretch   at most 0.7 %       0.0942    ff_wcs_cold_3v6                   met
noise                         at most 400 uV      321.5     ss_bcs_hot_3v0                    met
dynamic_range (stretch)       at least 70 dB      67.918    ss_bcs_hot_3v0                    missed at 8 of 10
============================  ==================  ========  ================================  =================

The stretch dynamic range is the only miss. It holds only at ss_cold_3v6
(70.231 dB) and ff_wcs_cold_3v6 (70.385 dB). It misses by less than 0.4 dB
at the other three cold crossings and falls to 67.9 to 68.7 dB at every hot
crossing, where the reset term of the noise estimate reaches 246 to 269 uV.
The row is a stretch goal and gates nothing, and it stays open with the noise
work.

The post-reset FD level has the smallest margin, 15 mV at ss_bcs_cold_3v6,
where C_FD is also near its smallest (5.05 fF). Settling keeps 92 ns of
margin at its worst crossing, ff_wcs_hot_3v0.

4 Figures by bench
==================

Every figure printed at every crossing is given below, as printed. A limit
line gives the rows that judge a figure, and a value marked missed misses
one of them.

4.1 Followers
-------------

The PMOS pixel follower and its NMOS twin are swept over the 0.8 V window
in the two tables below. Only the ratio has a row, which the sign-off holds
at tt alone.

===============  =========  =========  ===============  ==============
Corner           gain_pmos  gain_twin  col_pmos_high_v  col_pmos_low_v
===============  =========  =========  ===============  ==============
ss_cold_3v6      0.99565    0.84235    2.2913           1.4947
ff_hot_3v0       0.99548    0.83974    2.0688           1.2724
ff_wcs_hot_3v0   0.99548    0.83974    2.0688           1.2724
ff_wcs_cold_3v6  0.99564    0.85141    2.1594           1.3629
ss_bcs_hot_3v0   0.9955     0.83005    2.1987           1.4023
ss_bcs_cold_3v6  0.99565    0.84235    2.2913           1.4947
sf_cold_3v0      0.99564    0.84087    2.1923           1.3958
sf_hot_3v0       0.99548    0.83248    2.1012           1.3048
fs_cold_3v0      0.99564    0.84547    2.2582           1.4617
fs_hot_3v0       0.99549    0.83733    2.1662           1.3698
===============  =========  =========  ===============  ==============

===============  ==============  ===========  ===========  ========
Corner           col_twin_low_v  nl_pmos_pct  nl_twin_pct  nl_ratio
===============  ==============  ===========  ===========  ========
limit                                                      <= 0.5
ss_cold_3v6      0.5697          0.00212      0.17344      0.0122
ff_hot_3v0       0.6985          0.00372      0.15516      0.024
ff_wcs_hot_3v0   0.6985          0.00372      0.15516      0.024
ff_wcs_cold_3v6  0.6815          0.00241      0.15742      0.0153
ss_bcs_hot_3v0   0.588           0.00319      0.1685       0.0189
ss_bcs_cold_3v6  0.5697          0.00212      0.17344      0.0122
sf_cold_3v0      0.5867          0.00233      0.15091      0.0154
sf_hot_3v0       0.6152          0.00357      0.16515      0.0216
fs_cold_3v0      0.6424          0.00218      0.14415      0.0151
fs_hot_3v0       0.6705          0.00331      0.15852      0.0209
===============  ==============  ===========  ===========  ========

4.2 Bias start-up
-----------------

The bias tree starts from a 10 us supply ramp as follows. The currents are
the final column, amplifier and bias currents in uA.

===============  =========  ============  =======  =========
Corner           column_ua  amplifier_ua  bias_ua  settle_us
===============  =========  ============  =======  =========
limit                                              <= 50
ss_cold_3v6      1.986      52.461        11.049   1.678
ff_hot_3v0       1.992      52.432        11.046   1.348
ff_wcs_hot_3v0   1.992      52.432        11.046   1.35
ff_wcs_cold_3v6  1.988      52.542        11.058   0.918
ss_bcs_hot_3v0   1.99       52.364        11.039   2.475
ss_bcs_cold_3v6  1.986      52.461        11.049   1.678
sf_cold_3v0      1.987      52.376        11.04    2.163
sf_hot_3v0       1.991      52.404        11.043   1.715
fs_cold_3v0      1.987      52.364        11.039   2.596
fs_hot_3v0       1.991      52.39         11.042   2.089
===============  =========  ============  =======  =========

4.3 Loop gain
-------------

The loop gain at gain 1 and in the reset phase, by Tian's method, reads as
follows.

===============  ============  ============  ================  ==================  ================
Corner           loop_gain_db  crossing_mhz  phase_margin_deg  reset_crossing_mhz  reset_margin_deg
===============  ============  ============  ================  ==================  ================
limit                                        >= 60                                 >= 60
ss_cold_3v6      54.5          7.13          89.9              29.12               76.2
ff_hot_3v0       52.7          5.6           89.9              24.81               75.8
ff_wcs_hot_3v0   54.1          5.76          90.2              23.71               76
ff_wcs_cold_3v6  54            7.35          89.8              30.16               76.3
ss_bcs_hot_3v0   53.1          5.46          89.9              24.03               75.5
ss_bcs_cold_3v6  53.1          6.93          89.7              30.48               76.1
sf_cold_3v0      53.5          7.18          89.8              30.38               75.4
sf_hot_3v0       53.5          5.65          90.1              24.02               75.4
fs_cold_3v0      53.7          7.08          89.8              29.91               75.8
fs_hot_3v0       53.8          5.58          90                23.7                76
===============  ============  ============  ================  ==================  ================

4.4 Amplifier settling
----------------------

The gain-4 step response of column_amp after a 0.2 V falling column step is
given below.

===============  ==========  ==========  =========  =========
Corner           col_step_v  out_step_v  error_pct  settle_ns
===============  ==========  ==========  =========  =========
limit                                               <= 500
ss_cold_3v6      0.2         0.79863     -0.1714    390.4
ff_hot_3v0       0.2         0.79831     -0.2106    394.2
ff_wcs_hot_3v0   0.2         0.79855     -0.1812    407.8
ff_wcs_cold_3v6  0.2         0.79855     -0.1815    387.2
ss_bcs_hot_3v0   0.2         0.79842     -0.1976    398.5
ss_bcs_cold_3v6  0.2         0.79841     -0.1988    377
sf_cold_3v0      0.2         0.79847     -0.191     382.6
sf_hot_3v0       0.2         0.79848     -0.1904    402.1
fs_cold_3v0      0.2         0.79851     -0.1867    384.2
fs_hot_3v0       0.2         0.79852     -0.1856    404.2
===============  ==========  ==========  =========  =========

4.5 Level shifter
-----------------

The level shifter's four edge delays are printed in seconds and their worst
in ns. Its row is held at ss_cold with vdd 3.6 V in the sign-off; it is
applied at every crossing here.

===============  ==========  ==========  ==========  ==========  ========
Corner           rise_out    fall_outb   fall_out    rise_outb   delay_ns
===============  ==========  ==========  ==========  ==========  ========
limit                                                            <= 10
ss_cold_3v6      7.7079e-10  2.2005e-09  2.4199e-09  8.9731e-10  2.4199
ff_hot_3v0       7.4943e-10  2.9486e-09  3.215e-09   8.8115e-10  3.215
ff_wcs_hot_3v0   7.4943e-10  2.9486e-09  3.215e-09   8.8115e-10  3.215
ff_wcs_cold_3v6  5.1688e-10  1.7936e-09  1.9316e-09  5.946e-10   1.9316
ss_bcs_hot_3v0   1.0869e-09  3.6641e-09  4.0747e-09  1.3402e-09  4.0747
ss_bcs_cold_3v6  7.7079e-10  2.2005e-09  2.4199e-09  8.9731e-10  2.4199
sf_cold_3v0      7.5762e-10  2.4587e-09  2.708e-09   9.0894e-10  2.708
sf_hot_3v0       8.6226e-10  3.2949e-09  3.5954e-09  1.0186e-09  3.5954
fs_cold_3v0      8.152e-10   2.4091e-09  2.7281e-09  1.0214e-09  2.7281
fs_hot_3v0       9.3423e-10  3.2512e-09  3.619e-09   1.1481e-09  3.619
===============  ==========  ==========  ==========  ==========  ========

4.6 Charge nonlinearity
-----------------------

The whole column at gain 1, with tx_driver, gives the levels below. The
four measured levels span the three full-scale search passes and the eleven
charge rows.

===============  ======  ===============  =======  ==============
Corner           fd_ref  fd_sig           out_ref  out_sig
===============  ======  ===============  =======  ==============
ss_cold_3v6      1.4268  0.62682..1.4269  1.0391   1.0391..1.8343
ff_hot_3v0       1.4266  0.55733..1.4263  1.0398   1.04..1.8344
ff_wcs_hot_3v0   1.4362  0.6362..1.436    1.0325   1.0327..1.8273
ff_wcs_cold_3v6  1.4271  0.62707..1.4271  1.0434   1.0433..1.8384
ss_bcs_hot_3v0   1.4291  0.56233..1.4292  1.0359   1.0358..1.8307
ss_bcs_cold_3v6  1.4153  0.54719..1.4153  1.0477   1.0477..1.8426
sf_cold_3v0      1.4331  0.63156..1.433   1.0326   1.0327..1.8276
sf_hot_3v0       1.4326  0.63152..1.4327  1.0328   1.0327..1.8276
fs_cold_3v0      1.4308  0.6243..1.4306   1.0348   1.0351..1.8299
fs_hot_3v0       1.4318  0.62548..1.4317  1.0351   1.0353..1.83
===============  ======  ===============  =======  ==============

The figures derived from those rows are given below. The nonlinearity is
judged by its row and its stretch row.

===============  =============  ==========  ===========  ==========  ======  ================
Corner           full_scale_fc  fd_swing_v  out_swing_v  fd_reset_v  cfd_ff  nonlinearity_pct
===============  =============  ==========  ===========  ==========  ======  ================
limit                                                    >= 1.4              <= 0.7, <= 1.5
ss_cold_3v6      4.705          0.8         0.7951       1.4268      5.866   0.0776
ff_hot_3v0       4.0477         0.8         0.7946       1.4266      5.035   0.0708
ff_wcs_hot_3v0   4.7013         0.8         0.7949       1.4362      5.854   0.0609
ff_wcs_cold_3v6  4.6985         0.8         0.795        1.4271      5.84    0.0942
ss_bcs_hot_3v0   4.0591         0.8         0.7948       1.4291      5.061   0.0571
ss_bcs_cold_3v6  4.0518         0.8         0.7949       1.4153      5.047   0.0884
sf_cold_3v0      4.3914         0.8         0.795        1.4331      5.45    0.0493
sf_hot_3v0       4.3941         0.8         0.7948       1.4326      5.478   0.0546
fs_cold_3v0      4.3641         0.8         0.795        1.4308      5.425   0.0392
fs_hot_3v0       4.3651         0.8         0.7949       1.4318      5.411   0.0588
===============  =============  ==========  ===========  ==========  ======  ================

4.7 Noise
---------

The gains used to refer the noise to FD are given first.

===============  ============  ===========  ============  ==============
Corner           gain_col_out  gain_fd_out  follower_out  inv_beta_gain4
===============  ============  ===========  ============  ==============
ss_cold_3v6      3.9926        3.9756       0.99572       5.2746
ff_hot_3v0       3.991         3.9735       0.99561       5.3462
ff_wcs_hot_3v0   3.9923        3.9747       0.99561       5.2837
ff_wcs_cold_3v6  3.9923        3.9752       0.99573       5.2831
ss_bcs_hot_3v0   3.9914        3.9739       0.99561       5.3361
ss_bcs_cold_3v6  3.9915        3.9744       0.99572       5.3351
sf_cold_3v0      3.9918        3.9748       0.99573       5.3097
sf_hot_3v0       3.9918        3.9743       0.99561       5.3097
fs_cold_3v0      3.992         3.9749       0.99572       5.3044
fs_hot_3v0       3.992         3.9745       0.99561       5.3045
===============  ============  ===========  ============  ==============

The noise terms and the dynamic range follow. The dynamic range row is a
stretch goal.

===============  ========  ==========  ===========  ================
Corner           reset_uv  amplify_uv  fd_noise_uv  dynamic_range_db
===============  ========  ==========  ===========  ================
limit                                  <= 400       >= 70
ss_cold_3v6      205.17    136.37      246.36       70.231
ff_hot_3v0       265.49    171.96      316.31       68.059 missed
ff_wcs_hot_3v0   246.43    162.25      295.05       68.664 missed
ff_wcs_cold_3v6  201.68    133.8       242.02       70.385
ss_bcs_hot_3v0   269.05    175.99      321.5        67.918 missed
ss_bcs_cold_3v6  219.97    143.73      262.77       69.67 missed
sf_cold_3v0      212.44    139.68      254.25       69.957 missed
sf_hot_3v0       256.53    167.99      306.63       68.329 missed
fs_cold_3v0      213.7     141.3       256.19       69.891 missed
fs_hot_3v0       257.56    169.26      308.2        68.285 missed
===============  ========  ==========  ===========  ================

4.8 Small step
--------------

The small-step bench of section 5 gives the figures below in the amplify
phase at gain 1.

===============  ===============  ===========  =======  =============
Corner           drift_mv_per_us  out_step_mv  rise_ns  overshoot_pct
===============  ===============  ===========  =======  =============
ss_cold_3v6      -0.0045          9.9843       47.98    0
ff_hot_3v0       -0.0134          9.9772       61.13    0.005
ff_wcs_hot_3v0   -0.0112          9.9806       59.72    0.003
ff_wcs_cold_3v6  -0.0103          9.9844       46.48    0
ss_bcs_hot_3v0   -0.0027          9.9769       62.77    0.013
ss_bcs_cold_3v6  -0.0063          9.9824       49.23    0
sf_cold_3v0      -0.0034          9.9815       47.63    0
sf_hot_3v0       -0.0059          9.9791       60.8     0.005
fs_cold_3v0      -0.003           9.9817       48.31    0
fs_hot_3v0       -0.0033          9.979        61.52    0.009
===============  ===============  ===========  =======  =============

The same figures in the reset phase are as follows.

===============  =====================  =================  =============  ===================
Corner           reset_drift_mv_per_us  reset_out_step_mv  reset_rise_ns  reset_overshoot_pct
===============  =====================  =================  =============  ===================
ss_cold_3v6      0                      9.9989             9.14           0.009
ff_hot_3v0       0                      9.9989             10.36          0.007
ff_wcs_hot_3v0   0                      9.9989             10.91          0.007
ff_wcs_cold_3v6  0                      9.9989             8.88           0.011
ss_bcs_hot_3v0   0                      9.999              10.46          0.007
ss_bcs_cold_3v6  0                      9.9989             8.65           0.01
sf_cold_3v0      0                      9.999              8.42           0.007
sf_hot_3v0       0                      9.9989             10.49          0.007
fs_cold_3v0      0                      9.999              8.71           0.007
fs_hot_3v0       0                      9.999              10.88          0.007
===============  =====================  =================  =============  ===================

5 Loop margin against a small step
==================================

The loop-gain bench reads about 90 degrees at gain 1 and about 76 degrees in
the reset phase. The small-step bench checks both readings in the time
domain. In the amplify phase, column_amp at gain 1 is released from reset as
in the gain-4 step bench, and the column falls by 10 mV through 100 Ohm into
the 2 pF row line. The usual 20 kOhm column source is not used for this,
because its 40 ns pole is as slow as the loop (25 ns at 6.4 MHz) and would
hide any overshoot. In the reset phase, the amplifier is built from its
leaves as in the loop-gain bench, and the OTA input alone steps by 10 mV
through 100 Ohm while the parked units stay on vref. With 10 mV steps the
output moves at under 1 V/us, so the OTA does not slew.

The summing node floats in the amplify phase, so the output drifts with
leakage, by -0.05 mV/us at ff_hot. The bench fits the drift before the step
and removes it. Left in, it read as 0.26 % of overshoot at ff_hot on the
first run.

For a two-pole loop with the measured margin and crossing, the step response
is predicted as follows. A 60 degree margin gives 8.8 % of overshoot, and
any margin above about 75 degrees gives less than 0.015 %, so overshoot
alone only shows that a margin is above that. The 10 to 90 % rise time also
depends on the margin (54.6 ns for a single pole at 6.4 MHz, 50.6 ns at 86
degrees), so the margin of the two-pole loop that rises as measured is given
as a second check. The table below compares both at the sign-off corners,
from the same run of ``make crossings``.

=======  ======  ======  ========  ==========  =========  ========  =======  ===========
Corner   Phase   Margin  Crossing  Expected    Overshoot  Expected  Rise ns  Margin from
                 deg     MHz       overshoot   %          rise ns            rise deg
                                   %
=======  ======  ======  ========  ==========  =========  ========  =======  ===========
tt       gain 1  89.9    6.40      0.00        0.000      54.5      53.5     88.8
tt       reset   76.1    27.20     0.00        0.008      9.5       9.7      76.8
ss_cold  gain 1  90.0    7.11      0.00        0.000      49.2      48.2     88.9
ss_cold  reset   75.6    28.96     0.00        0.006      8.8       8.9      75.9
ss_hot   gain 1  90.3    5.60      0.00        0.009      62.4      61.5     89.1
ss_hot   reset   75.6    22.95     0.00        0.006      11.1      11.0     75.1
ff_hot   gain 1  89.8    5.62      0.00        0.000      62.0      60.9     88.8
ff_hot   reset   76.6    24.96     0.00        0.013      10.5      10.7     77.3
=======  ======  ======  ========  ==========  =========  ========  =======  ===========

The crossings give the same picture, as the table below shows.

===============  ======  ======  ========  =========  ========  =======  ===========
Corner           Phase   Margin  Crossing  Overshoot  Expected  Rise ns  Margin from
                         deg     MHz       %          rise ns            rise deg
===============  ======  ======  ========  =========  ========  =======  ===========
ss_cold_3v6      gain 1  89.9    7.13      0.000      49.0      48.0     88.8
ss_cold_3v6      reset   76.2    29.12     0.009      8.9       9.1      77.4
ff_hot_3v0       gain 1  89.9    5.60      0.005      62.3      61.1     88.8
ff_hot_3v0       reset   75.8    24.81     0.007      10.3      10.4     75.9
ff_wcs_hot_3v0   gain 1  90.2    5.76      0.003      60.7      59.7     89.1
ff_wcs_hot_3v0   reset   76.0    23.71     0.007      10.9      10.9     76.2
ff_wcs_cold_3v6  gain 1  89.8    7.35      0.000      47.4      46.5     88.7
ff_wcs_cold_3v6  reset   76.3    30.16     0.011      8.6       8.9      77.6
ss_bcs_hot_3v0   gain 1  89.9    5.46      0.013      63.9      62.8     88.9
ss_bcs_hot_3v0   reset   75.5    24.03     0.007      10.6      10.5     74.9
ss_bcs_cold_3v6  gain 1  89.7    6.93      0.000      50.2      49.2     88.6
ss_bcs_cold_3v6  reset   76.1    30.48     0.010      8.5       8.7      77.0
sf_cold_3v0      gain 1  89.8    7.18      0.000      48.5      47.6     88.8
sf_cold_3v0      reset   75.4    30.38     0.007      8.4       8.4      75.7
sf_hot_3v0       gain 1  90.1    5.65      0.005      61.9      60.8     89.0
sf_hot_3v0       reset   75.4    24.02     0.007      10.6      10.5     75.0
fs_cold_3v0      gain 1  89.8    7.08      0.000      49.2      48.3     88.8
fs_cold_3v0      reset   75.8    29.91     0.007      8.6       8.7      76.5
fs_hot_3v0       gain 1  90.0    5.58      0.009      62.7      61.5     89.0
fs_hot_3v0       reset   76.0    23.70     0.007      10.9      10.9     76.0
===============  ======  ======  ========  =========  ========  =======  ===========

The two methods agree. Every overshoot is below 0.015 %, as the two-pole
relation expects for margins above 75 degrees, and the margins implied by the
rise times lie within 1.5 degrees of the loop-gain readings (88.6 to 89.1
against 89.7 to 90.3 degrees at gain 1, 74.9 to 77.6 against 75.4 to 76.6
degrees in reset). Loop-gain readings of up to 90.3 degrees cannot come
from poles alone, and the step reads about one degree less. That difference
is within what the two-pole idealisation can resolve, so neither reading is
taken to be wrong.

The small-step bench is not part of the sign-off configuration. The
specification sets no limit on overshoot, and the margins that it checks are
held by the phase_margin and reset_phase_margin rows, so a sign-off row on it
would judge nothing new. It runs in ``make crossings``, at the crossings and
at the four sign-off corners.
