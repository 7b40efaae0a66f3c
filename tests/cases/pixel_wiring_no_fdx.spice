* pixel drawn without fdx
.subckt pixel pd tx rst sel vrst col vss
C1 fd rst 1.0e-17
C2 fd vss 5.0e-16
.ends pixel
