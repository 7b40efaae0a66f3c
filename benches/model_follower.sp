follower transfer of the pixel for the model
* =============================================================================
* model_follower.sp  column and follower drain against FD, DC through RST
* =============================================================================
* A second pixel with sel low gives the column level of a deselected row.

.param vfd = 1.4

* supplies and bias
vdd     vdd      0    {vdd}
vss     vss      0    0
vvdcg   vdcg     vss  3.0
iref    iref     vss  5u
xbias   iref vbp vbpc vbn vbnc vdd vss bias_tree

* row controls, RST on so that vrst forces FD
von     on       vss  {vdd}
voff    off      vss  0
vset    set      vss  {vfd}
rset    set      vrst 1k
cset    vrst     vss  10p

* selected pixel on its cascoded source
xpix    pd off on on on vdcg vrst col vss pixel
xsrc    col vbp vbpc vdd column_source
ccol    col      vss  2p

* deselected pixel
xoff    pdd off on off on vdcg vrst cold vss pixel
xsrcd   cold vbp vbpc vdd column_source
ccold   cold     vss  2p

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(xpix.fd) v(col) v(xpix.drain) v(cold)

dc vset 0.5 1.55 10m
wrdata model_follower.txt v(xpix.fd) v(col) v(xpix.drain)

op
echo "col_deselected = $&v(cold)" > model_deselected.txt
.endc
.end
