FD capacitance of the pixel for the model
* =============================================================================
* model_pixel.sp  C_FD against FD level in both conversion gain modes
* =============================================================================
* FD is held at each level through a 1 GH choke, a DC short that is open at
* 10 kHz, and driven there by a 1 A AC current, so C_FD = Im(1/v(fd)) / w.
* Pixel a follows with its column on the cascoded source. Pixel b is the same
* with its column held at a's DC level but quiet at AC, so the difference
* of the two readings is the follower's gate-source capacitance times its
* gain. Pixel b's vdcg returns through a source of its own, whose current
* gives FD's capacitance to vdcg: the correction junction and FD's wiring to
* vdcg. It is read on b, because a's column follows FD and its own wiring
* to vdcg would add about 0.16 fF that does not load FD.
*
* In LCG dcg is at its 3.0 V line level and rst is off, so FD and fdx are
* one node. In HCG dcg is low and rst on, so fdx sits at vrst behind DG.

.param vfd = 1.4
.param hcg = 0

* supplies and bias
vdd     vdd      0    {vdd}
vss     vss      0    0
iref    iref     vss  5u
xbias   iref vbp vbpc vbn vbnc vdd vss bias_tree

* row controls of pixels a and b: selected, transfer off
vvrst   vrst     vss  1.5
vvdcgb  vdcgb    vss  3.0
vvdcga  vdcga    vss  3.0
vpd     pd       vss  1.5
vsel    sel      vss  {vdd}
voff    off      vss  0
vdcg    dcg      vss  {3.0 * (1 - hcg)}
vrst    rst      vss  {vdd * hcg}

* pixel a, following
xpa     pd off rst sel dcg vdcga vrst cola vss pixel
xsrca   cola vbp vbpc vdd column_source
ccola   cola     vss  2p
vseta   seta     vss  {vfd}
lseta   seta     xpa.fd 1G
iaca    vss      xpa.fd dc 0 ac 1

* pixel b, column held at a's level
lcopy   cola     copy 1G
ccopy   copy     vss  1
ehold   colb     vss  copy vss 1
xpb     pd off rst sel dcg vdcgb vrst colb vss pixel
vsetb   setb     vss  {vfd}
lsetb   setb     xpb.fd 1G
iacb    vss      xpb.fd dc 0 ac 1

.option method=gear reltol=1e-4
.control
set num_threads=1

* C_FD and the correction at each level, 10 kHz, LCG then HCG
save v(xpa.fd) v(xpb.fd) v(cola) i(vvdcgb)
foreach mode 0 1
  alterparam hcg = $mode
  set file = model_cfd_{$mode}.txt
  echo "fd c_follow c_held gain_ac c_cor" > $file
  foreach level 0.55 0.6 0.65 0.7 0.75 0.8 0.85 0.9 0.95 1.0 1.05 1.1 1.15 1.2 1.25 1.3 1.35 1.4 1.45 1.5
    alterparam vfd = $level
    reset
    ac lin 1 10k 10k
    let w = 2 * pi * 1e4
    let c_follow = imag(1 / v(xpa.fd)) / w
    let c_held = imag(1 / v(xpb.fd)) / w
    let gain_ac = real(v(cola) / v(xpa.fd))
    let c_cor = imag(i(vvdcgb) / v(xpb.fd)) / w
    echo "$level $&c_follow $&c_held $&gain_ac $&c_cor" >> $file
    destroy all
  end
end
.endc
.end
