* pixel with known couplings, both net orders
.subckt other a b
C0 fd rst 1e-15
.ends other
.subckt pixel pd tx rst sel dcg vdcg vrst col vss
X0 fd dcg fdx vss sg13_hv_nmos w=0.15u l=0.45u
C1 fd rst 1.0e-17
C2 dcg fd 2.0e-17
C3 fd sel 3.0e-18
C4 sel fd 1.0e-18
C5 fd col
+ 2.0e-16
C6 fd vss 5.0e-16
C7 fdx sel 4.0e-18
C8 fdx vss 1.0e-15
C9 fd fdx 5.0e-17
.ends pixel
