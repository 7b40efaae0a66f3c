v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {column_source.sch  cascoded PMOS column current source, 2 uA} 0 -420 0 0 0.4 0.4 {}
T {vbp unit is 3u/2u per 1 uA, shared with the OTA tail and the reference} 0 -370 0 0 0.25 0.25 {}
N 220 -260 220 -230 {lab=vdd}
N 220 -150 260 -150 {lab=cs}
N 220 -200 260 -200 {lab=vdd}
N 220 -170 220 -130 {lab=cs}
N 220 -100 260 -100 {lab=vdd}
N 220 -70 220 -40 {lab=col}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 -200 0 0 {name=M1 l=2u w=6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {two vbp units. Low W/L keeps its gm, and with it
the vbp noise it passes to the column, under the follower's} 290 -230 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 -100 0 0 {name=M2 l=1u w=20u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
T {weak inversion, 0.12 V Vdsat,
compliance at 0.4 V headroom} 290 -130 0 0 0.2 0.2 {}
C {lab_pin.sym} 220 -260 0 0 {name=l1 lab=vdd}
C {lab_pin.sym} 260 -150 0 1 {name=l7 lab=cs}
C {lab_pin.sym} 260 -200 0 1 {name=l2 lab=vdd}
C {lab_pin.sym} 260 -100 0 1 {name=l3 lab=vdd}
C {lab_pin.sym} 180 -200 0 0 {name=l4 lab=vbp}
C {lab_pin.sym} 180 -100 0 0 {name=l5 lab=vbpc}
C {lab_pin.sym} 220 -40 0 0 {name=l6 lab=col}
C {iopin.sym} -60 -260 0 0 {name=p1 lab=col}
C {ipin.sym} -60 -220 0 0 {name=p2 lab=vbp}
C {ipin.sym} -60 -180 0 0 {name=p3 lab=vbpc}
C {iopin.sym} -60 -140 0 0 {name=p4 lab=vdd}
