v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {bias_tree.sch  mirror tree fed by the 5 uA reference} 0 -640 0 0 0.4 0.4 {}
T {Each branch is fed from vbp alone, so vbn and vbnc never wait for vbpc and no bias node can hang.
MPA and MPB are left without cascodes for that reason. Their long L keeps the copy error near 1 %.} 0 -590 0 0 0.25 0.25 {}
N 120 -460 120 -430 {lab=vdd}
N 120 -400 160 -400 {lab=vdd}
N 120 -370 120 -340 {lab=iref}
N 80 -400 80 -350 {lab=iref}
N 80 -350 120 -350 {lab=iref}
N 120 -340 120 -280 {lab=iref}
N 120 -250 160 -250 {lab=vdd}
N 120 -220 120 -190 {lab=vbp}
N 320 -460 320 -430 {lab=vdd}
N 320 -400 360 -400 {lab=vdd}
N 320 -370 320 -280 {lab=vbnc}
N 280 -250 280 -310 {lab=vbnc}
N 280 -310 320 -310 {lab=vbnc}
N 320 -330 360 -330 {lab=vbnc}
N 320 -250 360 -250 {lab=vss}
N 320 -220 320 -190 {lab=vss}
N 520 -460 520 -430 {lab=vdd}
N 520 -400 560 -400 {lab=vdd}
N 520 -370 520 -280 {lab=vbn}
N 520 -330 560 -330 {lab=vbn}
N 520 -250 560 -250 {lab=vss}
N 520 -220 520 -180 {lab=nb}
N 520 -200 560 -200 {lab=nb}
N 520 -150 560 -150 {lab=vss}
N 520 -120 520 -90 {lab=vss}
N 720 -460 720 -430 {lab=vdd}
N 720 -400 760 -400 {lab=vdd}
N 680 -400 680 -340 {lab=vbpc}
N 680 -340 720 -340 {lab=vbpc}
N 720 -370 720 -280 {lab=vbpc}
N 720 -310 760 -310 {lab=vbpc}
N 720 -250 760 -250 {lab=vss}
N 720 -220 720 -180 {lab=np}
N 720 -200 760 -200 {lab=np}
N 720 -150 760 -150 {lab=vss}
N 720 -120 720 -90 {lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 100 -400 0 0 {name=MR l=2u w=15u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
T {five vbp units of 3u/2u per 1 uA,
reference diode. The high Vov lowers
the gm of every vbp copy} 130 -470 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 100 -250 0 0 {name=MRF l=2u w=1.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {about 20 kOhm, gate on vss.
Keeps iref and vbp apart and filters vbp
(about 20 ns with MDEC). Slower, vbp lagged
a vdd step by tens of uV at shs, and the
column current with it} 130 -320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 -400 0 0 {name=MPA l=2u w=6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {two vbp units} 330 -450 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 -250 0 0 {name=MNC l=6u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {high Vov, puts the folding
nodes near 0.4 V} 330 -300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 500 -400 0 0 {name=MPB l=2u w=6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {two vbp units} 530 -450 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 500 -250 0 0 {name=MNB2 l=0.7u w=11.2u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
T {OTA cascode density,
nb copies the folding node} 530 -300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 500 -150 0 0 {name=MNB1 l=8u w=8u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {one vbn unit} 530 -130 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 700 -400 0 0 {name=MPC l=4u w=3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {high Vov, leaves 0.29 V
across the vbp devices} 730 -470 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 700 -250 0 0 {name=MNP2 l=0.7u w=11.2u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
T {OTA cascode density} 730 -300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 700 -150 0 0 {name=MNP1 l=8u w=8u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {one vbn unit} 730 -130 0 0 0.2 0.2 {}
C {lab_pin.sym} 120 -460 0 0 {name=l1 lab=vdd}
C {lab_pin.sym} 160 -400 0 1 {name=l2 lab=vdd}
C {lab_pin.sym} 120 -340 0 0 {name=l3 lab=iref}
C {lab_pin.sym} 80 -250 0 0 {name=l4 lab=vss}
C {lab_pin.sym} 160 -250 0 1 {name=l5 lab=vdd}
C {lab_pin.sym} 120 -190 0 0 {name=l6 lab=vbp}
C {lab_pin.sym} 320 -460 0 0 {name=l7 lab=vdd}
C {lab_pin.sym} 360 -400 0 1 {name=l8 lab=vdd}
C {lab_pin.sym} 280 -400 0 0 {name=l9 lab=vbp}
C {lab_pin.sym} 360 -330 0 1 {name=l10 lab=vbnc}
C {lab_pin.sym} 360 -250 0 1 {name=l11 lab=vss}
C {lab_pin.sym} 320 -190 0 0 {name=l12 lab=vss}
C {lab_pin.sym} 520 -460 0 0 {name=l13 lab=vdd}
C {lab_pin.sym} 560 -400 0 1 {name=l14 lab=vdd}
C {lab_pin.sym} 480 -400 0 0 {name=l15 lab=vbp}
C {lab_pin.sym} 560 -330 0 1 {name=l16 lab=vbn}
C {lab_pin.sym} 480 -250 0 0 {name=l17 lab=vbnc}
C {lab_pin.sym} 560 -250 0 1 {name=l18 lab=vss}
C {lab_pin.sym} 560 -200 0 1 {name=l19 lab=nb}
C {lab_pin.sym} 480 -150 0 0 {name=l20 lab=vbn}
C {lab_pin.sym} 560 -150 0 1 {name=l21 lab=vss}
C {lab_pin.sym} 520 -90 0 0 {name=l22 lab=vss}
C {lab_pin.sym} 720 -460 0 0 {name=l23 lab=vdd}
C {lab_pin.sym} 760 -400 0 1 {name=l24 lab=vdd}
C {lab_pin.sym} 760 -310 0 1 {name=l25 lab=vbpc}
C {lab_pin.sym} 680 -250 0 0 {name=l26 lab=vbnc}
C {lab_pin.sym} 760 -250 0 1 {name=l27 lab=vss}
C {lab_pin.sym} 760 -200 0 1 {name=l28 lab=np}
C {lab_pin.sym} 680 -150 0 0 {name=l29 lab=vbn}
C {lab_pin.sym} 760 -150 0 1 {name=l30 lab=vss}
C {lab_pin.sym} 720 -90 0 0 {name=l31 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 900 -400 0 0 {name=MDEC l=15u w=15u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {gate capacitor, about 1 pF to vdd.
Without it the vbp node noise reaches
the column through the column source} 950 -470 0 0 0.2 0.2 {}
C {lab_pin.sym} 880 -400 0 0 {name=l32 lab=vbp}
C {lab_pin.sym} 920 -430 0 1 {name=l33 lab=vdd}
C {lab_pin.sym} 920 -370 0 1 {name=l34 lab=vdd}
C {lab_pin.sym} 920 -400 0 1 {name=l35 lab=vdd}
C {iopin.sym} -150 -460 0 0 {name=p1 lab=iref}
C {opin.sym} -150 -420 0 0 {name=p2 lab=vbp}
C {opin.sym} -150 -380 0 0 {name=p3 lab=vbpc}
C {opin.sym} -150 -340 0 0 {name=p4 lab=vbn}
C {opin.sym} -150 -300 0 0 {name=p5 lab=vbnc}
C {iopin.sym} -150 -260 0 0 {name=p6 lab=vdd}
C {iopin.sym} -150 -220 0 0 {name=p7 lab=vss}
