* pixel whose junction faces the other way
.subckt pixel pd tx rst sel dcg vdcg vrst col vss
XD1 vdcg fd dpantenna l=0.6u w=0.6u
XMSF drain fd col col sg13_hv_pmos w=2u l=0.5u
.ends pixel
