noise estimate of the column at gain 4
* =============================================================================
* noise.sp  reset-phase and amplify-phase noise referred to FD
* =============================================================================
* ngspice has no periodic noise analysis, so this is an estimate from .noise
* of two frozen configurations of the column at gain 4.
*   reset:   amp_rst high, rst low. The charge frozen on the summing node when
*            the reset switch opens is C_sum v(sum) less each unit's C v(plate);
*            bq forms it divided by C_f, which is the output error it leaves.
*            The in2 and in4 plates sit behind the gain switches, so their own
*            voltages are used, not the column's.
*   amplify: amp_rst low, the output noise sampled at shs.
* Each term is referred to FD through the measured FD-to-output gain. Noise
* is integrated from 1 kHz to 10 GHz, and the two terms are added as if
* uncorrelated, so correlated flicker is counted twice.
* Both noise runs dump their contributions; noise.tcl splits each term
* between the amplifier's own devices and the column, its bias and the rest.
* FD, fdx, pd and the summing node have no DC path in these states. Inductors
* of 1 GH set their DC levels; they are open above a few Hz and have no noise.
* In HCG (hcg = 1) dcg is low in both configurations, so FD and fdx each need
* their own. C_FD is read from the FD injection and turns the FD-referred
* noise into electrons.

.include $ROOT/spice/column_amp.spice
.include $ROOT/spice/saslin_column.spice

.param inv_beta = 5.5
.param row_load = 100f
.param gain_col = 4.0
.param hcg      = 0
.csparam hcg_mode = {hcg}

* supplies and bench levels
vdd     vdd      0    {vdd}
vddl    vddl     0    {vddl}
vss     vss      0    0
vvrst   vrst_src vss  1.5
rvrst   vrst_src vrst 1k
cvrst   vrst     vss  10p
vvref   vref_src vss  dc 1.0 ac 0
rvref   vref_src vref 1k
cvref   vref     vss  10p
vvdcg   vdcg_src vss  3.0
rvdcg   vdcg_src vdcg 1k
cvdcg   vdcg     vss  10p
iref_r  iref_r   vss  5u
iref_a  iref_a   vss  5u
vdcgl   dcgl     vss  {vddl * (1 - hcg)}

* reset configuration
xr      pd_r col_r out_r vss vss vddl dcgl vddl vddl vddl vrst vref vdcg iref_r vddl vdd vss
+       saslin_column row_load={row_load}
ccol_r  col_r    vss  2p
cout_r  out_r    vss  1p
lfd_r   xr.xpix.fd vrst 1e9
lfdx_r  xr.xpix.fdx vrst 1e9
lpd_r   pd_r     vrst 1e9
bq      qn       vss  v = {inv_beta} * v(xr.xamp.sum) - {gain_col} / 4 * (v(col_r) + v(xr.xamp.in2) + 2 * v(xr.xamp.in4)) - v(out_r)

* amplify configuration
xa      pd_a col_a out_a vss vss vddl dcgl vss vddl vddl vrst vref vdcg iref_a vddl vdd vss
+       saslin_column row_load={row_load}
ccol_a  col_a    vss  2p
cout_a  out_a    vss  1p
lfd_a   xa.xpix.fd vrst 1e9
lfdx_a  xa.xpix.fdx vrst 1e9
lpd_a   pd_a     vrst 1e9
lsum_a  out_a    xa.xamp.sum 1e9
ifd_a   vss      xa.xpix.fd dc 0 ac 0

* ngspice gives each diode the shot noise of its gmin current as well as
* its own. At the correction junction's 1.5 V reverse bias the default gmin
* alone read as about 50 electrons at FD, and the configuration's 1e-15 S
* still raised the HCG figure at tt from 1.93 to 2.57 electrons, so this
* deck lowers gmin further. At tt no other contribution moved.
.option gmin=1e-18

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* 1/beta from vref to out at 10 kHz
alter @vvref[acmag] = 1
ac lin 1 10k 10k
let inv_beta_out = abs(v(out_a) / v(vref))
set inv_beta = "$&inv_beta_out"

* column and FD to output, and C_FD from the 1 A injection, at 10 kHz
alter @vvref[acmag] = 0
alter @ifd_a[acmag] = 1
ac lin 1 10k 10k
let gain_col_out = abs(v(out_a) / v(col_a))
let gain_fd_out = abs(v(out_a) / v(xa.xpix.fd))
let follower_out = abs(v(col_a) / v(xa.xpix.fd))
let cfd_fd = imag(1 / v(xa.xpix.fd)) / (2 * pi * 1e4)
set gain_col = "$&gain_col_out"
set gain_fd = "$&gain_fd_out"
set cfd = "$&cfd_fd"
print gain_col_out gain_fd_out follower_out cfd_fd
alterparam inv_beta = $inv_beta
alterparam gain_col = $gain_col
reset

* frozen reset charge, then the amplify phase
noise v(qn) vvref dec 20 1k 10g 1
set reset_total = "$&onoise_total"
print all > noise_reset_parts.txt

* noise leaves its integrated plot current, so step back to the spectrum
setplot previous
set reset_spectrum = $curplot
noise v(out_a) vvref dec 20 1k 10g 1
set amplify_total = "$&onoise_total"
print all > noise_amplify_parts.txt

echo "note: .noise estimate of two frozen configurations, not a periodic noise analysis"
echo "inv_beta = $inv_beta" > noise_values.txt
echo "gain_fd = $gain_fd" >> noise_values.txt
echo "reset_total = $reset_total" >> noise_values.txt
echo "amplify_total = $amplify_total" >> noise_values.txt
echo "cfd = $cfd" >> noise_values.txt
echo "hcg = $&hcg_mode" >> noise_values.txt

* both densities referred to FD for the datasheet, from the spectrum plots
setplot previous
let reset_fd = {$reset_spectrum}.onoise_spectrum / $gain_fd
let amplify_fd = onoise_spectrum / $gain_fd
let total_fd = sqrt(reset_fd^2 + amplify_fd^2)
wrdata noise_density.txt reset_fd amplify_fd total_fd
.endc
.end
