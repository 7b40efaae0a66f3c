* pixel whose capacitor value is not a number
.subckt pixel pd tx rst sel dcg vdcg vrst col vss
C1 fd rst 1.0e-17
C2 dcg fd two
C8 fdx vss 1.0e-15
.ends pixel
