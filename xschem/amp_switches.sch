v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {amp_switches.sch  CDS reset and input-side gain switches} -320 -200 0 0 0.4 0.4 {}
T {gain units switch on the column side, so every unit stays on sum at every gain} -320 -150 0 0 0.25 0.25 {}

T {reset switch across Cf} 60 -100 0 0 0.25 0.25 {}
N 120 -30 120 -60 {lab=sum}
N 120 30 120 60 {lab=out}
N 80 0 40 0 {lab=amp_rst}
N 120 0 160 0 {lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 100 0 0 0 {name=MRN l=0.45u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {4 um: its pole with the summing node stays clear of the 45 MHz reset-phase crossing} 170 20 0 0 0.2 0.2 {}
C {lab_pin.sym} 120 -60 0 0 {name=l1 lab=sum}
C {lab_pin.sym} 120 60 0 0 {name=l2 lab=out}
C {lab_pin.sym} 40 0 0 0 {name=l3 lab=amp_rst}
C {lab_pin.sym} 160 0 2 0 {name=l4 lab=vss}
N 520 -30 520 -60 {lab=sum}
N 520 30 520 60 {lab=out}
N 480 0 440 0 {lab=amp_rst_b}
N 520 0 560 0 {lab=vquiet}
C {sg13g2_pr/sg13_hv_pmos.sym} 500 0 0 0 {name=MRP l=0.4u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {opposite-sign injection against MRN} 570 20 0 0 0.2 0.2 {}
T {Its well and its gate's high level are on vquiet, not vdd: both face the
summing node, which floats through the read, and on vdd a 10 mV step moved
the output by 140 uV} 570 50 0 0 0.2 0.2 {}
C {lab_pin.sym} 520 -60 0 0 {name=l5 lab=sum}
C {lab_pin.sym} 520 60 0 0 {name=l6 lab=out}
C {lab_pin.sym} 440 0 0 0 {name=l7 lab=amp_rst_b}
C {lab_pin.sym} 560 0 2 0 {name=l8 lab=vquiet}

T {gain-2 unit: column or vref} 60 200 0 0 0.25 0.25 {}
N 120 270 120 240 {lab=col}
N 120 330 120 360 {lab=in2}
N 80 300 40 300 {lab=en_g2}
N 120 300 160 300 {lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 100 300 0 0 {name=M2N l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {low column levels} 170 320 0 0 0.2 0.2 {}
C {lab_pin.sym} 120 240 0 0 {name=l9 lab=col}
C {lab_pin.sym} 120 360 0 0 {name=l10 lab=in2}
C {lab_pin.sym} 40 300 0 0 {name=l11 lab=en_g2}
C {lab_pin.sym} 160 300 2 0 {name=l12 lab=vss}
N 520 270 520 240 {lab=col}
N 520 330 520 360 {lab=in2}
N 480 300 440 300 {lab=en_g2_b}
N 520 300 560 300 {lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 500 300 0 0 {name=M2P l=0.4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {column up to 2.6 V, where the NMOS is off} 570 320 0 0 0.2 0.2 {}
C {lab_pin.sym} 520 240 0 0 {name=l13 lab=col}
C {lab_pin.sym} 520 360 0 0 {name=l14 lab=in2}
C {lab_pin.sym} 440 300 0 0 {name=l15 lab=en_g2_b}
C {lab_pin.sym} 560 300 2 0 {name=l16 lab=vdd}
N 920 270 920 240 {lab=vref}
N 920 330 920 360 {lab=in2}
N 880 300 840 300 {lab=en_g2_b}
N 920 300 960 300 {lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 900 300 0 0 {name=M2RN l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {parks the unit at 1.0 V} 970 320 0 0 0.2 0.2 {}
C {lab_pin.sym} 920 240 0 0 {name=l17 lab=vref}
C {lab_pin.sym} 920 360 0 0 {name=l18 lab=in2}
C {lab_pin.sym} 840 300 0 0 {name=l19 lab=en_g2_b}
C {lab_pin.sym} 960 300 2 0 {name=l20 lab=vss}
N 1320 270 1320 240 {lab=vref}
N 1320 330 1320 360 {lab=in2}
N 1280 300 1240 300 {lab=en_g2}
N 1320 300 1360 300 {lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 1300 300 0 0 {name=M2RP l=0.4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {minimum, balances M2RN} 1370 320 0 0 0.2 0.2 {}
C {lab_pin.sym} 1320 240 0 0 {name=l21 lab=vref}
C {lab_pin.sym} 1320 360 0 0 {name=l22 lab=in2}
C {lab_pin.sym} 1240 300 0 0 {name=l23 lab=en_g2}
C {lab_pin.sym} 1360 300 2 0 {name=l24 lab=vdd}

T {gain-4 pair: column or vref} 60 500 0 0 0.25 0.25 {}
N 120 570 120 540 {lab=col}
N 120 630 120 660 {lab=in4}
N 80 600 40 600 {lab=en_g4}
N 120 600 160 600 {lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 100 600 0 0 {name=M4N l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {as M2N, two units settle in 1 ns} 170 620 0 0 0.2 0.2 {}
C {lab_pin.sym} 120 540 0 0 {name=l25 lab=col}
C {lab_pin.sym} 120 660 0 0 {name=l26 lab=in4}
C {lab_pin.sym} 40 600 0 0 {name=l27 lab=en_g4}
C {lab_pin.sym} 160 600 2 0 {name=l28 lab=vss}
N 520 570 520 540 {lab=col}
N 520 630 520 660 {lab=in4}
N 480 600 440 600 {lab=en_g4_b}
N 520 600 560 600 {lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 500 600 0 0 {name=M4P l=0.4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {as M2P} 570 620 0 0 0.2 0.2 {}
C {lab_pin.sym} 520 540 0 0 {name=l29 lab=col}
C {lab_pin.sym} 520 660 0 0 {name=l30 lab=in4}
C {lab_pin.sym} 440 600 0 0 {name=l31 lab=en_g4_b}
C {lab_pin.sym} 560 600 2 0 {name=l32 lab=vdd}
N 920 570 920 540 {lab=vref}
N 920 630 920 660 {lab=in4}
N 880 600 840 600 {lab=en_g4_b}
N 920 600 960 600 {lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 900 600 0 0 {name=M4RN l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {as M2RN} 970 620 0 0 0.2 0.2 {}
C {lab_pin.sym} 920 540 0 0 {name=l33 lab=vref}
C {lab_pin.sym} 920 660 0 0 {name=l34 lab=in4}
C {lab_pin.sym} 840 600 0 0 {name=l35 lab=en_g4_b}
C {lab_pin.sym} 960 600 2 0 {name=l36 lab=vss}
N 1320 570 1320 540 {lab=vref}
N 1320 630 1320 660 {lab=in4}
N 1280 600 1240 600 {lab=en_g4}
N 1320 600 1360 600 {lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 1300 600 0 0 {name=M4RP l=0.4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {as M2RP} 1370 620 0 0 0.2 0.2 {}
C {lab_pin.sym} 1320 540 0 0 {name=l37 lab=vref}
C {lab_pin.sym} 1320 660 0 0 {name=l38 lab=in4}
C {lab_pin.sym} 1240 600 0 0 {name=l39 lab=en_g4}
C {lab_pin.sym} 1360 600 2 0 {name=l40 lab=vdd}

C {iopin.sym} -300 0 0 0 {name=p1 lab=col}
C {iopin.sym} -300 30 0 0 {name=p2 lab=in2}
C {iopin.sym} -300 60 0 0 {name=p3 lab=in4}
C {iopin.sym} -300 90 0 0 {name=p4 lab=sum}
C {iopin.sym} -300 120 0 0 {name=p5 lab=out}
C {iopin.sym} -300 150 0 0 {name=p6 lab=vref}
C {ipin.sym} -300 200 0 0 {name=p7 lab=amp_rst}
C {ipin.sym} -300 230 0 0 {name=p8 lab=amp_rst_b}
C {ipin.sym} -300 260 0 0 {name=p9 lab=en_g2}
C {ipin.sym} -300 290 0 0 {name=p10 lab=en_g2_b}
C {ipin.sym} -300 320 0 0 {name=p11 lab=en_g4}
C {ipin.sym} -300 350 0 0 {name=p12 lab=en_g4_b}
C {iopin.sym} -300 400 0 0 {name=p13 lab=vdd}
C {iopin.sym} -300 430 0 0 {name=p14 lab=vss}
C {iopin.sym} -300 460 0 0 {name=p15 lab=vquiet}
