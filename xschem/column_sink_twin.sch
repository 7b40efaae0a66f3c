v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {column_sink_twin.sch  cascoded NMOS column sink for the twin, 2 uA} 0 -420 0 0 0.4 0.4 {}
T {vbn unit is 8u/8u per 2 uA, the density of the OTA folding sinks} 0 -370 0 0 0.25 0.25 {}
N 220 -260 220 -230 {lab=col}
N 220 -200 260 -200 {lab=vss}
N 220 -170 220 -130 {lab=cs}
N 220 -150 260 -150 {lab=cs}
N 220 -100 260 -100 {lab=vss}
N 220 -70 220 -40 {lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 -200 0 0 {name=M2 l=1u w=8u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {wide, near weak inversion,
small Vdsat for compliance} 290 -230 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 -100 0 0 {name=M1 l=8u w=8u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {one vbn unit, long L for
rout and mirror matching} 290 -130 0 0 0.2 0.2 {}
C {lab_pin.sym} 220 -260 0 0 {name=l1 lab=col}
C {lab_pin.sym} 260 -200 0 1 {name=l2 lab=vss}
C {lab_pin.sym} 260 -150 0 1 {name=l3 lab=cs}
C {lab_pin.sym} 260 -100 0 1 {name=l4 lab=vss}
C {lab_pin.sym} 220 -40 0 0 {name=l5 lab=vss}
C {lab_pin.sym} 180 -200 0 0 {name=l6 lab=vbnc}
C {lab_pin.sym} 180 -100 0 0 {name=l7 lab=vbn}
C {iopin.sym} -60 -260 0 0 {name=p1 lab=col}
C {ipin.sym} -60 -220 0 0 {name=p2 lab=vbn}
C {ipin.sym} -60 -180 0 0 {name=p3 lab=vbnc}
C {iopin.sym} -60 -140 0 0 {name=p4 lab=vss}
