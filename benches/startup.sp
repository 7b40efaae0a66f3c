bias start-up after a supply ramp
* =============================================================================
* startup.sp  vdd and iref ramp from zero, bias nodes and currents
* =============================================================================

.include $ROOT/spice/column_amp.spice

* supplies ramp from zero in 10 us, one source per block for its current
vbias   vdd_bias 0    pwl(0 0 10u {vdd})
vsrc    vdd_src  0    pwl(0 0 10u {vdd})
vamp    vdd_amp  0    pwl(0 0 10u {vdd})
vpix    vdd_pix  0    pwl(0 0 10u {vdd})
vss     vss      0    0
iref    iref     vss  pwl(0 0 10u 5u)
vvrst   vrst_src vss  pwl(0 0 10u 1.5)
rvrst   vrst_src vrst 1k
cvrst   vrst     vss  10p
vvdcg   vdcg_src vss  pwl(0 0 10u 3.0)
rvdcg   vdcg_src vdcg 1k
cvdcg   vdcg     vss  10p
vvref   vref_src vss  pwl(0 0 10u 1.0)
rvref   vref_src vref 1k
cvref   vref     vss  10p

* bias, column source and the pixel as its load, FD held at vrst
xbias   iref vbp vbpc vbn vbnc vdd_bias vss bias_tree
xsrc    col vbp vbpc vdd_src column_source
xpix    pd vdd_pix vdd_pix vdd_pix vdd_pix vdcg vrst col vss pixel
ccol    col      vss  2p

* amplifier held in reset at gain 1
xamp    col out vref vdd_amp vss vss vdd_amp vss vdd_amp
+       vbp vbpc vbn vbnc vdd_amp vss vdcg column_amp
cload   out      vss  1p

.option method=gear reltol=1e-4
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(vdd_bias) v(vbp) v(vbpc) v(vbn) v(vbnc) i(vsrc) i(vamp) i(vbias)
tran 10n 100u 0 20n
let column_ua = -1e6 * i(vsrc)
let amplifier_ua = -1e6 * i(vamp)
let bias_ua = -1e6 * i(vbias)
wrdata startup.txt v(vdd_bias) v(vbp) v(vbpc) v(vbn) v(vbnc) column_ua amplifier_ua bias_ua
.endc
.end
