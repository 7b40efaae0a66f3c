follower nonlinearity, PMOS pixel against its NMOS twin
* =============================================================================
* sf_twin.sp  DC sweeps of FD through RST, each follower over its own window
* =============================================================================
* The PMOS window starts at the post-reset FD level at typical (1.43 V); the
* twin's starts at 2.2 V, high enough that its cascoded sink stays saturated
* at the bottom of the window. Both windows run 0.8 V down.

.param top_pmos = 1.43
.param top_twin = 2.2

* supplies and row controls, RST on so that vrst forces FD
vdd     vdd      0    {vdd}
vss     vss      0    0
vvdcg   vdcg     vss  3.0
vtx     tx       vss  0
vrst    rst      vss  {vdd}
vsel    sel      vss  {vdd}
iref    iref     vss  5u
xbias   iref vbp vbpc vbn vbnc vdd vss bias_tree

* PMOS pixel on its cascoded source
vsetp   setp     vss  {top_pmos}
rsetp   setp     vrstp 1k
csetp   vrstp    vss  10p
xpix    pdp tx rst sel rst vdcg vrstp colp vss pixel
xsrc    colp vbp vbpc vdd column_source
ccolp   colp     vss  2p

* NMOS twin on its cascoded sink
vsett   sett     vss  {top_twin}
rsett   sett     vrstt 1k
csett   vrstt    vss  10p
xtwin   pdt tx rst sel vrstt colt vdd vss pixel_twin
xsink   colt vbn vbnc vss column_sink_twin
ccolt   colt     vss  2p

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(xpix.fd) v(colp) v(xtwin.fd) v(colt)

dc vsetp 0.63 1.43 5m
wrdata sf_pmos.txt v(xpix.fd) v(colp)

dc vsett 1.4 2.2 5m
wrdata sf_twin.txt v(xtwin.fd) v(colt)
.endc
.end
