* pixel with two junctions from fd to vdcg
.subckt pixel pd tx rst sel dcg vdcg vrst col vss
XD1 fd vdcg dpantenna l=0.6u w=0.6u
XD2 fd vdcg dpantenna l=0.6u w=0.6u
XMSF drain fd col col sg13_hv_pmos w=2u l=0.5u
.ends pixel
