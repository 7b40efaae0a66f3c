v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {================================================
 level_shifter.sch   vddl to vdd level shifter
================================================} -80 -620 0 0 0.3 0.3 {}

T {------ input inverter (vddl) ------} -80 -500 0 0 0.25 0.25 {}
T {------ cross-coupled latch (vdd) ------} 240 -500 0 0 0.25 0.25 {}
T {------ output buffers (vdd) ------} 720 -500 0 0 0.25 0.25 {}

C {ipin.sym} -80 -300 0 0 {name=p1 lab=in}
C {opin.sym} 880 -250 0 0 {name=p2 lab=out}
C {opin.sym} 1130 -250 0 0 {name=p3 lab=out_b}
C {iopin.sym} -60 -440 0 1 {name=p4 lab=vddl}
C {iopin.sym} 40 -440 0 1 {name=p5 lab=vdd}
C {iopin.sym} 140 -440 0 1 {name=p6 lab=vss}

C {sg13g2_pr/sg13_lv_pmos.sym} 0 -300 0 0 {name=M1 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {lv, twice M2 for a centred trip} 60 -330 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -150 0 0 {name=M2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {lv minimum} 60 -120 0 0 0.2 0.2 {}
N -80 -300 -20 -300 {lab=in}
N -20 -300 -20 -150 {lab=in}
N 20 -270 20 -220 {lab=in_b}
N 20 -220 20 -180 {lab=in_b}
N 20 -220 80 -220 {lab=in_b}
C {lab_pin.sym} 80 -220 0 1 {name=l1 lab=in_b}
N 20 -330 20 -360 {lab=vddl}
C {lab_pin.sym} 20 -360 0 1 {name=l2 lab=vddl}
N 20 -300 60 -300 {lab=vddl}
C {lab_pin.sym} 60 -300 0 1 {name=l3 lab=vddl}
N 20 -120 20 -90 {lab=vss}
C {lab_pin.sym} 20 -90 0 1 {name=l4 lab=vss}
N 20 -150 60 -150 {lab=vss}
C {lab_pin.sym} 60 -150 0 1 {name=l5 lab=vss}

C {sg13g2_pr/sg13_hv_pmos.sym} 300 -350 0 0 {name=M5 l=1.5u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {long L, M3 wins 10:1 at ss, 3.6 V} 180 -450 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 -150 0 0 {name=M3 l=0.45u w=10u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
T {wide, Vgs only 1.08 V} 180 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 560 -350 0 1 {name=M6 l=1.5u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {as M5} 600 -400 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 560 -150 0 1 {name=M4 l=0.45u w=10u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
T {as M3} 600 -110 0 0 0.2 0.2 {}
N 320 -320 320 -250 {lab=q_b}
N 320 -250 320 -180 {lab=q_b}
N 320 -250 380 -250 {lab=q_b}
C {lab_pin.sym} 380 -250 0 1 {name=l6 lab=q_b}
N 540 -320 540 -250 {lab=q}
N 540 -250 540 -180 {lab=q}
N 540 -250 480 -250 {lab=q}
C {lab_pin.sym} 480 -250 0 0 {name=l7 lab=q}
N 280 -350 250 -350 {lab=q}
C {lab_pin.sym} 250 -350 0 0 {name=l8 lab=q}
N 580 -350 610 -350 {lab=q_b}
C {lab_pin.sym} 610 -350 0 1 {name=l9 lab=q_b}
N 280 -150 250 -150 {lab=in}
C {lab_pin.sym} 250 -150 0 0 {name=l10 lab=in}
N 580 -150 610 -150 {lab=in_b}
C {lab_pin.sym} 610 -150 0 1 {name=l11 lab=in_b}
N 320 -380 320 -410 {lab=vdd}
C {lab_pin.sym} 320 -410 0 1 {name=l12 lab=vdd}
N 320 -350 350 -350 {lab=vdd}
C {lab_pin.sym} 350 -350 0 1 {name=l13 lab=vdd}
N 540 -380 540 -410 {lab=vdd}
C {lab_pin.sym} 540 -410 0 0 {name=l14 lab=vdd}
N 540 -350 510 -350 {lab=vdd}
C {lab_pin.sym} 510 -350 0 0 {name=l15 lab=vdd}
N 320 -120 320 -90 {lab=vss}
C {lab_pin.sym} 320 -90 0 1 {name=l16 lab=vss}
N 320 -150 350 -150 {lab=vss}
C {lab_pin.sym} 350 -150 0 1 {name=l17 lab=vss}
N 540 -120 540 -90 {lab=vss}
C {lab_pin.sym} 540 -90 0 0 {name=l18 lab=vss}
N 540 -150 510 -150 {lab=vss}
C {lab_pin.sym} 510 -150 0 0 {name=l19 lab=vss}
C {capa.sym} 380 -220 0 0 {name=C1 value=2f lvs_ignore=open}
C {capa.sym} 480 -220 0 0 {name=C2 value=2f lvs_ignore=open}
N 380 -190 380 -170 {lab=vss}
C {lab_pin.sym} 380 -170 0 1 {name=l20 lab=vss}
N 480 -190 480 -170 {lab=vss}
C {lab_pin.sym} 480 -170 0 0 {name=l21 lab=vss}
T {wire load} 390 -210 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_hv_pmos.sym} 800 -350 0 0 {name=M8 l=0.4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {150 fF in about 1 ns} 860 -410 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 -150 0 0 {name=M7 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {150 fF, small load on q_b} 860 -110 0 0 0.2 0.2 {}
N 780 -350 780 -250 {lab=q_b}
N 780 -250 780 -150 {lab=q_b}
N 780 -250 740 -250 {lab=q_b}
C {lab_pin.sym} 740 -250 0 0 {name=l22 lab=q_b}
N 820 -320 820 -250 {lab=out}
N 820 -250 820 -180 {lab=out}
N 820 -250 880 -250 {lab=out}
N 820 -380 820 -410 {lab=vdd}
C {lab_pin.sym} 820 -410 0 1 {name=l23 lab=vdd}
N 820 -350 850 -350 {lab=vdd}
C {lab_pin.sym} 850 -350 0 1 {name=l24 lab=vdd}
N 820 -120 820 -90 {lab=vss}
C {lab_pin.sym} 820 -90 0 1 {name=l25 lab=vss}
N 820 -150 850 -150 {lab=vss}
C {lab_pin.sym} 850 -150 0 1 {name=l26 lab=vss}

C {sg13g2_pr/sg13_hv_pmos.sym} 1050 -350 0 0 {name=M10 l=0.4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {as M8} 1110 -410 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1050 -150 0 0 {name=M9 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {as M7} 1110 -110 0 0 0.2 0.2 {}
N 1030 -350 1030 -250 {lab=q}
N 1030 -250 1030 -150 {lab=q}
N 1030 -250 990 -250 {lab=q}
C {lab_pin.sym} 990 -250 0 0 {name=l27 lab=q}
N 1070 -320 1070 -250 {lab=out_b}
N 1070 -250 1070 -180 {lab=out_b}
N 1070 -250 1130 -250 {lab=out_b}
N 1070 -380 1070 -410 {lab=vdd}
C {lab_pin.sym} 1070 -410 0 1 {name=l28 lab=vdd}
N 1070 -350 1100 -350 {lab=vdd}
C {lab_pin.sym} 1100 -350 0 1 {name=l29 lab=vdd}
N 1070 -120 1070 -90 {lab=vss}
C {lab_pin.sym} 1070 -90 0 1 {name=l30 lab=vss}
N 1070 -150 1100 -150 {lab=vss}
C {lab_pin.sym} 1100 -150 0 1 {name=l31 lab=vss}
