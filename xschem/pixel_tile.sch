v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {================================================
 pixel_tile.sch   2 x 2 pixels over their column sources
================================================} -80 -860 0 0 0.3 0.3 {}

T {------ ports ------} -440 -700 0 0 0.25 0.25 {}
C {iopin.sym} -400 -640 0 1 {name=p1 lab=pd_a0}
C {iopin.sym} -400 -600 0 1 {name=p2 lab=pd_a1}
C {iopin.sym} -400 -560 0 1 {name=p3 lab=pd_b0}
C {iopin.sym} -400 -520 0 1 {name=p4 lab=pd_b1}
C {ipin.sym} -400 -480 0 0 {name=p5 lab=tx0}
C {ipin.sym} -400 -440 0 0 {name=p6 lab=rst0}
C {ipin.sym} -400 -400 0 0 {name=p7 lab=sel0}
C {ipin.sym} -400 -360 0 0 {name=p8 lab=dcg0}
C {ipin.sym} -400 -320 0 0 {name=p9 lab=tx1}
C {ipin.sym} -400 -280 0 0 {name=p10 lab=rst1}
C {ipin.sym} -400 -240 0 0 {name=p11 lab=sel1}
C {ipin.sym} -400 -200 0 0 {name=p12 lab=dcg1}
C {iopin.sym} -400 -160 0 1 {name=p13 lab=col_a}
C {iopin.sym} -400 -120 0 1 {name=p14 lab=col_b}
C {iopin.sym} -400 -80 0 1 {name=p15 lab=vrst}
C {iopin.sym} -400 -40 0 1 {name=p16 lab=vdcg}
C {ipin.sym} -400 0 0 0 {name=p17 lab=vbp}
C {ipin.sym} -400 40 0 0 {name=p18 lab=vbpc}
C {iopin.sym} -400 80 0 1 {name=p19 lab=vdd}
C {iopin.sym} -400 120 0 1 {name=p20 lab=vss}

T {------ column a ------} 120 -700 0 0 0.25 0.25 {}
C {pixel.sym} 200 -500 0 0 {name=xpixel_a1}
C {lab_pin.sym} 120 -560 0 0 {name=l1 lab=pd_a1}
C {lab_pin.sym} 120 -530 0 0 {name=l2 lab=tx1}
C {lab_pin.sym} 120 -500 0 0 {name=l3 lab=rst1}
C {lab_pin.sym} 120 -470 0 0 {name=l4 lab=sel1}
C {lab_pin.sym} 120 -440 0 0 {name=l5 lab=dcg1}
C {lab_pin.sym} 200 -600 0 1 {name=l6 lab=vrst}
C {lab_pin.sym} 240 -600 0 1 {name=l7 lab=vdcg}
C {lab_pin.sym} 280 -500 0 1 {name=l8 lab=col_a}
C {lab_pin.sym} 200 -400 0 1 {name=l9 lab=vss}
C {pixel.sym} 200 -200 0 0 {name=xpixel_a0}
C {lab_pin.sym} 120 -260 0 0 {name=l10 lab=pd_a0}
C {lab_pin.sym} 120 -230 0 0 {name=l11 lab=tx0}
C {lab_pin.sym} 120 -200 0 0 {name=l12 lab=rst0}
C {lab_pin.sym} 120 -170 0 0 {name=l13 lab=sel0}
C {lab_pin.sym} 120 -140 0 0 {name=l14 lab=dcg0}
C {lab_pin.sym} 200 -300 0 1 {name=l15 lab=vrst}
C {lab_pin.sym} 240 -300 0 1 {name=l16 lab=vdcg}
C {lab_pin.sym} 280 -200 0 1 {name=l17 lab=col_a}
C {lab_pin.sym} 200 -100 0 1 {name=l18 lab=vss}
C {column_source.sym} 200 120 0 0 {name=xsource_a}
C {lab_pin.sym} 200 180 0 1 {name=l19 lab=col_a}
C {lab_pin.sym} 140 100 0 0 {name=l20 lab=vbp}
C {lab_pin.sym} 140 140 0 0 {name=l21 lab=vbpc}
C {lab_pin.sym} 200 60 0 1 {name=l22 lab=vdd}

T {------ column b ------} 720 -700 0 0 0.25 0.25 {}
C {pixel.sym} 800 -500 0 0 {name=xpixel_b1}
C {lab_pin.sym} 720 -560 0 0 {name=l23 lab=pd_b1}
C {lab_pin.sym} 720 -530 0 0 {name=l24 lab=tx1}
C {lab_pin.sym} 720 -500 0 0 {name=l25 lab=rst1}
C {lab_pin.sym} 720 -470 0 0 {name=l26 lab=sel1}
C {lab_pin.sym} 720 -440 0 0 {name=l27 lab=dcg1}
C {lab_pin.sym} 800 -600 0 1 {name=l28 lab=vrst}
C {lab_pin.sym} 840 -600 0 1 {name=l29 lab=vdcg}
C {lab_pin.sym} 880 -500 0 1 {name=l30 lab=col_b}
C {lab_pin.sym} 800 -400 0 1 {name=l31 lab=vss}
C {pixel.sym} 800 -200 0 0 {name=xpixel_b0}
C {lab_pin.sym} 720 -260 0 0 {name=l32 lab=pd_b0}
C {lab_pin.sym} 720 -230 0 0 {name=l33 lab=tx0}
C {lab_pin.sym} 720 -200 0 0 {name=l34 lab=rst0}
C {lab_pin.sym} 720 -170 0 0 {name=l35 lab=sel0}
C {lab_pin.sym} 720 -140 0 0 {name=l36 lab=dcg0}
C {lab_pin.sym} 800 -300 0 1 {name=l37 lab=vrst}
C {lab_pin.sym} 840 -300 0 1 {name=l38 lab=vdcg}
C {lab_pin.sym} 880 -200 0 1 {name=l39 lab=col_b}
C {lab_pin.sym} 800 -100 0 1 {name=l40 lab=vss}
C {column_source.sym} 800 120 0 0 {name=xsource_b}
C {lab_pin.sym} 800 180 0 1 {name=l41 lab=col_b}
C {lab_pin.sym} 740 100 0 0 {name=l42 lab=vbp}
C {lab_pin.sym} 740 140 0 0 {name=l43 lab=vbpc}
C {lab_pin.sym} 800 60 0 1 {name=l44 lab=vdd}
