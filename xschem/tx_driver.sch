v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {================================================
 tx_driver.sch   row transfer line driver, Miller-ramp fall
================================================} -320 -460 0 0 0.3 0.3 {}
T {tx must fall no faster than about 20 V/us, or TX channel charge spills back into pd,
and must reach 0 V at least 0.45 us before shs. The fall is a Miller ramp, so its slope is
the ramp current over CM (1 uA into 97 fF, about 10 V/us) for any row line from 20 fF to 2 pF.} -320 -340 0 0 0.25 0.25 {}

T {------ ports ------} -320 -200 0 0 0.25 0.25 {}
C {ipin.sym} -300 -140 0 0 {name=p1 lab=in}
C {opin.sym} -300 -100 0 0 {name=p2 lab=out}
C {ipin.sym} -300 -60 0 0 {name=p3 lab=vbn}
C {iopin.sym} -300 -20 0 0 {name=p4 lab=vdd}
C {iopin.sym} -300 20 0 0 {name=p5 lab=vss}

T {------ input inverter ------} 60 -200 0 0 0.25 0.25 {}
N 120 -130 120 -160 {lab=vdd}
C {lab_pin.sym} 120 -160 0 0 {name=l1 lab=vdd}
N 120 -70 120 -40 {lab=inb}
C {lab_pin.sym} 120 -40 0 0 {name=l2 lab=inb}
N 80 -100 40 -100 {lab=in}
C {lab_pin.sym} 40 -100 0 0 {name=l3 lab=in}
N 120 -100 160 -100 {lab=vdd}
C {lab_pin.sym} 160 -100 0 1 {name=l4 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 100 -100 0 0 {name=MINP l=0.4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {small, drives MUP alone} 170 -80 0 0 0.2 0.2 {}
N 120 70 120 40 {lab=inb}
C {lab_pin.sym} 120 40 0 0 {name=l5 lab=inb}
N 120 130 120 160 {lab=vss}
C {lab_pin.sym} 120 160 0 0 {name=l6 lab=vss}
N 80 100 40 100 {lab=in}
C {lab_pin.sym} 40 100 0 0 {name=l7 lab=in}
N 120 100 160 100 {lab=vss}
C {lab_pin.sym} 160 100 0 1 {name=l8 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 100 100 0 0 {name=MINN l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {minimum with margin} 170 120 0 0 0.2 0.2 {}

T {------ pull-up ------} 460 -200 0 0 0.25 0.25 {}
N 520 -130 520 -160 {lab=vdd}
C {lab_pin.sym} 520 -160 0 0 {name=l9 lab=vdd}
N 520 -70 520 -40 {lab=out}
C {lab_pin.sym} 520 -40 0 0 {name=l10 lab=out}
N 480 -100 440 -100 {lab=inb}
C {lab_pin.sym} 440 -100 0 0 {name=l11 lab=inb}
N 520 -100 560 -100 {lab=vdd}
C {lab_pin.sym} 560 -100 0 1 {name=l12 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 500 -100 0 0 {name=MUP l=0.4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {2 pF rises in under 30 ns} 570 -80 0 0 0.2 0.2 {}

T {------ Miller ramp pull-down ------} 460 40 0 0 0.25 0.25 {}
N 520 130 520 100 {lab=out}
C {lab_pin.sym} 520 100 0 0 {name=l13 lab=out}
N 520 190 520 220 {lab=vss}
C {lab_pin.sym} 520 220 0 0 {name=l14 lab=vss}
N 480 160 440 160 {lab=g}
C {lab_pin.sym} 440 160 0 0 {name=l15 lab=g}
N 520 160 560 160 {lab=vss}
C {lab_pin.sym} 560 160 0 1 {name=l16 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 500 160 0 0 {name=MPD l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {22 uA of ramp into 2 pF at Vgs under 0.9 V} 570 180 0 0 0.2 0.2 {}
N 800 130 800 100 {lab=g}
C {lab_pin.sym} 800 100 0 0 {name=l17 lab=g}
N 800 190 800 220 {lab=out}
C {lab_pin.sym} 800 220 0 0 {name=l18 lab=out}
C {sg13g2_pr/cap_cmim.sym} 800 160 0 0 {name=CM model=cap_cmim w=8e-6 l=8e-6 m=1 spiceprefix=X}
T {97 fF, top plate on g; sets the slope} 820 180 0 0 0.2 0.2 {}
N 520 370 520 340 {lab=g}
C {lab_pin.sym} 520 340 0 0 {name=l19 lab=g}
N 520 430 520 460 {lab=vss}
C {lab_pin.sym} 520 460 0 0 {name=l20 lab=vss}
N 480 400 440 400 {lab=in}
C {lab_pin.sym} 440 400 0 0 {name=l21 lab=in}
N 520 400 560 400 {lab=vss}
C {lab_pin.sym} 560 400 0 1 {name=l22 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 500 400 0 0 {name=MHOLD l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {holds g low while tx is high, against CM on the rise} 570 420 0 0 0.2 0.2 {}

T {------ ramp current ------} 960 -200 0 0 0.25 0.25 {}
N 1020 70 1020 40 {lab=pb}
C {lab_pin.sym} 1020 40 0 0 {name=l23 lab=pb}
N 1020 130 1020 160 {lab=vss}
C {lab_pin.sym} 1020 160 0 0 {name=l24 lab=vss}
N 980 100 940 100 {lab=vbn}
C {lab_pin.sym} 940 100 0 0 {name=l25 lab=vbn}
N 1020 100 1060 100 {lab=vss}
C {lab_pin.sym} 1060 100 0 1 {name=l26 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1000 100 0 0 {name=MREF l=8u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {half a vbn unit, 1 uA} 1070 120 0 0 0.2 0.2 {}
N 1020 -130 1020 -160 {lab=vdd}
C {lab_pin.sym} 1020 -160 0 0 {name=l27 lab=vdd}
N 1020 -70 1020 -40 {lab=pb}
C {lab_pin.sym} 1020 -40 0 0 {name=l28 lab=pb}
N 980 -100 940 -100 {lab=pb}
C {lab_pin.sym} 940 -100 0 0 {name=l29 lab=pb}
N 1020 -100 1060 -100 {lab=vdd}
C {lab_pin.sym} 1060 -100 0 1 {name=l30 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 1000 -100 0 0 {name=MPDIO l=4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {long L, 1:1 with MPSRC} 1070 -80 0 0 0.2 0.2 {}
N 1320 -130 1320 -160 {lab=vdd}
C {lab_pin.sym} 1320 -160 0 0 {name=l31 lab=vdd}
N 1320 -70 1320 -40 {lab=g}
C {lab_pin.sym} 1320 -40 0 0 {name=l32 lab=g}
N 1280 -100 1240 -100 {lab=pb}
C {lab_pin.sym} 1240 -100 0 0 {name=l33 lab=pb}
N 1320 -100 1360 -100 {lab=vdd}
C {lab_pin.sym} 1360 -100 0 1 {name=l34 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 1300 -100 0 0 {name=MPSRC l=4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {long L, current flat while g sits near 0.8 V} 1370 -80 0 0 0.2 0.2 {}
