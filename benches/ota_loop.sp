loop gain of the column amplifier by two injections
* =============================================================================
* ota_loop.sp  amplify-phase and reset-phase loop gain, Tian's method
* =============================================================================
* Run through probe.tcl, which supplies column_amp_probe: the simulated
* column_amp with the OTA's inverting-input gates brought out as inn apart
* from the summing node sum. The probe sits between the two, the single
* point that every feedback path crosses. A 1 GH inductor from out to sum
* sets the DC level of the summing node, which has no DC path in the amplify
* phase; it resonates with the summing node near 10 Hz, far below the sweep.

* supplies and bench levels
vdd     vdd      0    {vdd}
vss     vss      0    0
vvref   vref_src vss  1.0
rvref   vref_src vref 1k
cvref   vref     vss  10p
vvdcg   vdcg_src vss  3.0
rvdcg   vdcg_src vdcg 1k
cvdcg   vdcg     vss  10p
vhi     hi       vss  {vdd}

* amplify phase, gain 1
iref_a  iref_a   vss  5u
vcol_a  cola_src vss  2.3
rcol_a  cola_src col_a 20k
ccol_a  col_a    vss  2p
xbias_a iref_a vbp_a vbpc_a vbn_a vbnc_a vdd vss bias_tree
xamp_a  col_a out_a vref vss hi vss hi vss hi vbp_a vbpc_a vbn_a vbnc_a vdd vss vdcg
+       sum_a inn_a vref column_amp_probe
vt_a    inn_a    sum_a  dc 0 ac 1
it_a    vss      sum_a  dc 0 ac 0
ldc_a   out_a    sum_a  1e9
cload_a out_a    vss  1p

* reset phase, unity feedback through the reset switch
iref_r  iref_r   vss  5u
vcol_r  colr_src vss  2.3
rcol_r  colr_src col_r 20k
ccol_r  col_r    vss  2p
xbias_r iref_r vbp_r vbpc_r vbn_r vbnc_r vdd vss bias_tree
xamp_r  col_r out_r vref vdcg vss vss hi vss hi vbp_r vbpc_r vbn_r vbnc_r vdd vss vdcg
+       sum_r inn_r vref column_amp_probe
vt_r    inn_r    sum_r  dc 0 ac 1
it_r    vss      sum_r  dc 0 ac 0
cload_r out_r    vss  1p

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* voltage injection
ac dec 40 100 1g
let tv_a = -v(sum_a) / v(inn_a)
let tv_r = -v(sum_r) / v(inn_r)

* current injection: Ti is the current into the summing-node side over the
* current into the OTA input, i(vt) being the latter's negative
alter @vt_a[acmag] = 0
alter @vt_r[acmag] = 0
alter @it_a[acmag] = 1
alter @it_r[acmag] = 1
ac dec 40 100 1g
let ti_a = -(1 + i(vt_a)) / i(vt_a)
let ti_r = -(1 + i(vt_r)) / i(vt_r)

* loop gain, T = (Tv Ti - 1) / (Tv + Ti + 2)
let t_a = (ac1.tv_a * ti_a - 1) / (ac1.tv_a + ti_a + 2)
let t_r = (ac1.tv_r * ti_r - 1) / (ac1.tv_r + ti_r + 2)
let re_a = real(t_a)
let im_a = imag(t_a)
let re_r = real(t_r)
let im_r = imag(t_r)
wrdata ota_loop.txt re_a im_a re_r im_r

* gain-1 loop gain in dB and degrees for the datasheet
let magnitude_db = db(t_a)
let phase_deg = cph(t_a) * 180 / pi
wrdata loop_gain.txt magnitude_db phase_deg
.endc
.end
