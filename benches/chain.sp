whole column with its sequencer
* =============================================================================
* chain.sp  six rows through pixel, amplifier and sequencer
* =============================================================================
* The sequencer runs in Icarus through d_cosim. Supplies and bench levels
* ramp up in 1 us while the sequencer is held in reset, because its outputs
* are low until the first clock edge and a powered column with amp_rst low
* has no DC operating point. Rows run back to back from the clock edge at
* 4.25 us, with gain codes 00, 01, 10 and 11 and charges of full, half,
* quarter and full scale, so every row moves the output by about the same
* amount. Two rows at gain 4 follow: an HCG row with a fortieth of full
* scale, which moves FD by about 0.15 V, then an LCG row at quarter scale.
* Each row's start, its photodiode charge window and the run's length come
* from the sequencer's row timing, so the HCG row's longer Amplify step
* moves the row after it. The inputs change half a clock before the middle
* of a row: hcg goes high in the row before the HCG row and low in the HCG
* row itself, where it must not act, and start falls in the last row, so
* that no seventh row begins. The photodiode charge arrives from 0.1 us
* after the transfer step starts to 0.1 us before it ends; the post script
* finds each row from the rises of the sel command and checks that the
* charge lies inside the tx pulse.

.include $ROOT/spice/column_amp.spice
.include $ROOT/spice/saslin_column.spice

.include $ROOT/build/rtl/row_timing.spice

.param charge_fs = 5.6e-15
.param row_load = 100f

* row lengths in clocks, and the start of each row
.param lcg_clocks = {fd_reset_clocks + settle_clocks + sample_clocks + transfer_clocks
+                    + amplify_clocks + release_clocks}
.param hcg_clocks = {lcg_clocks - amplify_clocks + amplify_hcg_clocks}
.param row1 = 4.25u
.param row2 = {row1 + clock * lcg_clocks}
.param row3 = {row2 + clock * lcg_clocks}
.param row4 = {row3 + clock * lcg_clocks}
.param row5 = {row4 + clock * lcg_clocks}
.param row6 = {row5 + clock * hcg_clocks}
.csparam stop_time = {row6 + clock * (lcg_clocks + 1)}

* input changes, half a clock before the middle of a row
.param lcg_middle = {clock * (floor(lcg_clocks / 2) - 0.5)}
.param hcg_middle = {clock * (floor(hcg_clocks / 2) - 0.5)}

* charge window into a row, and the current's length at full value, so
* that it delivers the charge (10 ns edges)
.param charge_on  = {clock * (fd_reset_clocks + settle_clocks + sample_clocks) + 100n}
.param charge_off = {charge_on + clock * transfer_clocks - 200n}
.param charge_len = {charge_off - charge_on - 10n}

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

* 1.2 V bench inputs through 1 kOhm, changing half a period from sampling.
* The clock alone reaches its bridge straight from its source: through
* 1 kOhm into 20 fF it delayed each edge by 14 ps, and resolving that 20 ps
* time constant at every edge took more than half of the run's time points.
vclk    clk_a    vss  pulse(0 {vddl} 0 1n 1n 24n 50n)
vrstn   rstn_s   vss  pwl(0 0 4125n 0 4126n {vddl})
vstart  start_s  vss  pwl(0 0 4225n 0 4226n {vddl} {row6 + lcg_middle} {vddl} {row6 + lcg_middle + 1n} 0)
vgain1  gain1_s  vss  pwl(0 0 {row2 + lcg_middle} 0 {row2 + lcg_middle + 1n} {vddl})
vgain0  gain0_s  vss  pwl(0 0 {row1 + lcg_middle} 0 {row1 + lcg_middle + 1n} {vddl}
+                         {row2 + lcg_middle} {vddl} {row2 + lcg_middle + 1n} 0
+                         {row3 + lcg_middle} 0 {row3 + lcg_middle + 1n} {vddl}
+                         {row4 + lcg_middle} {vddl} {row4 + lcg_middle + 1n} 0)
vhcg    hcg_s    vss  pwl(0 0 {row4 + lcg_middle} 0 {row4 + lcg_middle + 1n} {vddl}
+                         {row5 + hcg_middle} {vddl} {row5 + hcg_middle + 1n} 0)
rrstn   rstn_s   rstn_a   1k
rstart  start_s  start_a  1k
rgain1  gain1_s  gain1_a  1k
rgain0  gain0_s  gain0_a  1k
rhcg    hcg_s    hcg_a    1k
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
* transfers, a fortieth (HCG) and a quarter in the last two
isig    pd       vss  pwl(0 0
+       {row1 + charge_on} 0 {row1 + charge_on + 10n} {charge_fs / charge_len}
+       {row1 + charge_off - 10n} {charge_fs / charge_len} {row1 + charge_off} 0
+       {row2 + charge_on} 0 {row2 + charge_on + 10n} {charge_fs / 2 / charge_len}
+       {row2 + charge_off - 10n} {charge_fs / 2 / charge_len} {row2 + charge_off} 0
+       {row3 + charge_on} 0 {row3 + charge_on + 10n} {charge_fs / 4 / charge_len}
+       {row3 + charge_off - 10n} {charge_fs / 4 / charge_len} {row3 + charge_off} 0
+       {row4 + charge_on} 0 {row4 + charge_on + 10n} {charge_fs / charge_len}
+       {row4 + charge_off - 10n} {charge_fs / charge_len} {row4 + charge_off} 0
+       {row5 + charge_on} 0 {row5 + charge_on + 10n} {charge_fs / 40 / charge_len}
+       {row5 + charge_off - 10n} {charge_fs / 40 / charge_len} {row5 + charge_off} 0
+       {row6 + charge_on} 0 {row6 + charge_on + 10n} {charge_fs / 4 / charge_len}
+       {row6 + charge_off - 10n} {charge_fs / 4 / charge_len} {row6 + charge_off} 0)

xdut    pd col out rst_l tx_l sel_l dcg_l amp_rst_l en_g2_l en_g4_l vrst vref vdcg iref vddl vdd vss
+       saslin_column row_load={row_load}
ccol    col      vss  2p
cout    out      vss  1p

.option method=gear reltol=1e-4
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(out) v(xdut.xpix.fd) v(xdut.tx) v(shs_l) v(xdut.rst) v(xdut.dcg) v(sel_l) @isig[current]
tran 2n $&stop_time 0 10n
linearize v(out) v(xdut.xpix.fd) v(xdut.tx) v(shs_l) v(xdut.rst) v(xdut.dcg) v(sel_l) @isig[current]
wrdata chain.txt v(out) v(xdut.xpix.fd) v(xdut.tx) v(shs_l) v(xdut.rst) v(xdut.dcg) v(sel_l) @isig[current]
.endc
.end
