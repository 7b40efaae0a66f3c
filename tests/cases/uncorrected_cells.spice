* pixel with its correction junction split over two lines, and a junction
* from fd to vdcg in another cell, which must stay
.subckt pixel pd tx rst sel dcg vdcg vrst col vss
XMTX fd tx pd vss sg13_hv_nmos w=0.3u l=0.45u
XDCOR fd vdcg dpantenna l=0.6u
+ w=0.6u
XMSF drain fd col col sg13_hv_pmos w=2u l=0.5u
.ends pixel
.subckt guard fd vdcg
XD1 fd vdcg dpantenna l=1u w=1u
.ends guard
