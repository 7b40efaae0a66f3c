FD capacitance of the pixel in both conversion gains
* =============================================================================
* cfd.sp  C_FD over each mode's swing, follower working
* =============================================================================
* Each pixel follows on its own cascoded column source. FD is held at each
* level through a 1 GH choke, a DC short that is open at 10 kHz, and driven
* there by a 1 A AC current, so C_FD = Im(1/v(fd)) / w. Pixel l has DG on
* (LCG); pixel h has DG off (HCG) and fdx on its own choke at vrst, where
* RST left it. Each sweep starts at the mode's post-reset level (charge_nl
* at tt) and runs down its swing: 0.8 V in LCG, 0.6 V in HCG.

.param top_lcg = 1.47
.param top_hcg = 1.37
.param below   = 0
.csparam top_l = {top_lcg}
.csparam top_h = {top_hcg}

* supplies and bias
vdd     vdd      0    {vdd}
vss     vss      0    0
iref    iref     vss  5u
xbias   iref vbp vbpc vbn vbnc vdd vss bias_tree

* row controls: selected, reset and transfer off, dcg high or low
vvrst   vrst     vss  1.5
vvdcg   vdcg     vss  3.0
vpd     pd       vss  1.5
vsel    sel      vss  {vdd}
voff    off      vss  0

* pixel l, LCG
xpl     pd off off sel vdcg vdcg vrst coll vss pixel
xsrcl   coll vbp vbpc vdd column_source
ccoll   coll     vss  2p
vsetl   setl     vss  {top_lcg - below}
lsetl   setl     xpl.fd 1G
iacl    vss      xpl.fd dc 0 ac 1

* pixel h, HCG
xph     pd off off sel off vdcg vrst colh vss pixel
xsrch   colh vbp vbpc vdd column_source
ccolh   colh     vss  2p
vseth   seth     vss  {top_hcg - below}
lseth   seth     xph.fd 1G
lfdxh   vrst     xph.fdx 1G
iach    vss      xph.fd dc 0 ac 1

.option method=gear reltol=1e-4
.control
set num_threads=1
save v(xpl.fd) v(xph.fd)

* both modes at each step below their post-reset levels, 10 kHz
set lcg_top = "$&top_l"
set hcg_top = "$&top_h"
echo "hcg fd cfd" > cfd.txt
foreach below 0 0.05 0.1 0.15 0.2 0.25 0.3 0.35 0.4 0.45 0.5 0.55 0.6 0.65 0.7 0.75 0.8
  alterparam below = $below
  reset
  ac lin 1 10k 10k
  let level_l = $lcg_top - $below
  let level_h = $hcg_top - $below
  let w = 2 * pi * 1e4
  let c_lcg = imag(1 / v(xpl.fd)) / w
  let c_hcg = imag(1 / v(xph.fd)) / w
  echo "0 $&level_l $&c_lcg" >> cfd.txt
  if $below < 0.61
    echo "1 $&level_h $&c_hcg" >> cfd.txt
  end
  destroy all
end
.endc
.end
