whole column with its sequencer
* =============================================================================
* chain.sp  six rows through pixel, amplifier and sequencer
* =============================================================================
* The sequencer runs in Icarus through d_cosim. Supplies and bench levels
* ramp up in 1 us while the sequencer is held in reset, because its outputs
* are low until the first clock edge and a powered column with amp_rst low
* has no DC operating point. Rows start back to back on the clock edges at
* 4.25, 12.25, 20.25 and 28.25 us, with gain codes 00, 01, 10 and 11 and
* charges of full, half, quarter and full scale, so every row moves the
* output by about the same amount. Two rows at gain 4 follow at 36.25 and
* 44.25 us: an HCG row with a fortieth of full scale, which moves FD by
* about 0.15 V, then an LCG row at quarter scale. hcg goes high in the middle
* of the row before the HCG row and low in its middle, where it must not
* act. The photodiode charge arrives 0.1 to 0.9 us into each transfer step;
* the post script checks that it lies inside the tx pulse.

.include $ROOT/spice/column_amp.spice
.include $ROOT/spice/saslin_column.spice

.param charge_fs = 5.6e-15
.param row_load = 100f

* supplies and bench levels
vdd     vdd      0    pwl(0 0 1u {vdd})
vddl    vddl     0    pwl(0 0 1u {vddl})
vss     vss      0    0
iref    iref     vss  pwl(0 0 1u 5u)
vvrst   vrst_src vss  pwl(0 0 1u 1.5)
rvrst   vrst_src vrst 1k
cvrst   vrst     vss  10p
vvref   vref_src vss  pwl(0 0 1u 1.0)
rvref   vref_src vref 1k
cvref   vref     vss  10p
vvdcg   vdcg_src vss  pwl(0 0 1u 3.0)
rvdcg   vdcg_src vdcg 1k
cvdcg   vdcg     vss  10p

* 1.2 V bench inputs through 1 kOhm, changing half a period from sampling
vclk    clk_s    vss  pulse(0 {vddl} 0 1n 1n 24n 50n)
vrstn   rstn_s   vss  pwl(0 0 4125n 0 4126n {vddl})
vstart  start_s  vss  pwl(0 0 4225n 0 4226n {vddl})
vgain1  gain1_s  vss  pwl(0 0 16225n 0 16226n {vddl})
vgain0  gain0_s  vss  pwl(0 0 8225n 0 8226n {vddl} 16225n {vddl} 16226n 0 24225n 0 24226n {vddl}
+                         32225n {vddl} 32226n 0)
vhcg    hcg_s    vss  pwl(0 0 32225n 0 32226n {vddl} 40225n {vddl} 40226n 0)
rclk    clk_s    clk_a    1k
rrstn   rstn_s   rstn_a   1k
rstart  start_s  start_a  1k
rgain1  gain1_s  gain1_a  1k
rgain0  gain0_s  gain0_a  1k
rhcg    hcg_s    hcg_a    1k
cclk    clk_a    vss  20f
crstn   rstn_a   vss  20f
cstart  start_a  vss  20f
cgain1  gain1_a  vss  20f
cgain0  gain0_a  vss  20f
chcg    hcg_a    vss  20f

* sequencer; one bridge threshold, because an unknown between two thresholds
* reaches Icarus as an extra clock edge
ain     [clk_a rstn_a start_a gain1_a gain0_a hcg_a] [clk_d rstn_d start_d gain1_d gain0_d hcg_d] to_logic
.model  to_logic adc_bridge in_low={vddl / 2} in_high={vddl / 2} rise_delay=50p fall_delay=50p
aseq    [clk_d rstn_d start_d gain1_d gain0_d hcg_d]
+       [rst_d tx_d sel_d dcg_d amp_rst_d shs_d en_g2_d en_g4_d busy_d] sequencer
.model  sequencer d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/sequencer.vvp"]
aout    [rst_d tx_d sel_d dcg_d amp_rst_d shs_d en_g2_d en_g4_d busy_d]
+       [rst_c tx_c sel_c dcg_c amp_rst_c shs_c en_g2_c en_g4_c busy_c] to_analog
.model  to_analog dac_bridge out_low=0 out_high={vddl} out_undef={vddl / 2} input_load=1e-15
+       t_rise=0.3n t_fall=0.3n

* 1.2 V cell outputs, 2 kOhm each
rrst    rst_c     rst_l     2k
rtx     tx_c      tx_l      2k
rsel    sel_c     sel_l     2k
ramp    amp_rst_c amp_rst_l 2k
rg2     en_g2_c   en_g2_l   2k
rg4     en_g4_c   en_g4_l   2k
rdcg    dcg_c     dcg_l     2k
rshs    shs_c     shs_l     2k
rbusy   busy_c    busy_l    2k
cshs    shs_l     vss  20f
cbusy   busy_l    vss  20f

* photodiode: full, half, quarter and full scale in the first four
* transfers, a thirty-second (HCG) and a quarter in the last two
isig    pd       vss  pwl(0 0
+       8350n 0 8360n {charge_fs / 0.79u} 9140n {charge_fs / 0.79u} 9150n 0
+       16350n 0 16360n {charge_fs / 1.58u} 17140n {charge_fs / 1.58u} 17150n 0
+       24350n 0 24360n {charge_fs / 3.16u} 25140n {charge_fs / 3.16u} 25150n 0
+       32350n 0 32360n {charge_fs / 0.79u} 33140n {charge_fs / 0.79u} 33150n 0
+       40350n 0 40360n {charge_fs / 31.6u} 41140n {charge_fs / 31.6u} 41150n 0
+       48350n 0 48360n {charge_fs / 3.16u} 49140n {charge_fs / 3.16u} 49150n 0)

xdut    pd col out rst_l tx_l sel_l dcg_l amp_rst_l en_g2_l en_g4_l vrst vref vdcg iref vddl vdd vss
+       saslin_column row_load={row_load}
ccol    col      vss  2p
cout    out      vss  1p

.option method=gear reltol=1e-4
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(out) v(xdut.xpix.fd) v(xdut.tx) v(shs_l) v(col) v(xdut.rst) v(xdut.dcg)
tran 2n 52.3u 0 10n
linearize v(out) v(xdut.xpix.fd) v(xdut.tx) v(shs_l) v(xdut.rst) v(xdut.dcg)
wrdata chain.txt v(out) v(xdut.xpix.fd) v(xdut.tx) v(shs_l) v(xdut.rst) v(xdut.dcg)
.endc
.end
