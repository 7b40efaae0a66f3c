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
the ramp current over CM (1 uA into 97 fF, about 10 V/us) for any row line from 20 fF to 2 pF.
While the line is high, g waits at a replica of MPD's threshold, not at 0 V: a jump from 0 V to the
threshold after the pull-up lets go would reach the line through CM and lift it 0.4 V above vdd.
MUP is turned off over about 15 ns, not in 0.2 ns, so that its channel and overlap charge leave
while MPD still sinks the hold current; a fast turn-off lifts a 20 fF line 0.1 V above vdd.} -320 -340 0 0 0.25 0.25 {}

T {------ ports ------} -320 -200 0 0 0.25 0.25 {}
C {ipin.sym} -300 -140 0 0 {name=p1 lab=in}
C {opin.sym} -300 -100 0 0 {name=p2 lab=out}
C {ipin.sym} -300 -60 0 0 {name=p3 lab=vbn}
C {iopin.sym} -300 -20 0 0 {name=p4 lab=vdd}
C {iopin.sym} -300 20 0 0 {name=p5 lab=vss}

T {------ input inverter ------} 60 -200 0 0 0.25 0.25 {}
N 120 -130 120 -160 {lab=ps}
C {lab_pin.sym} 120 -160 0 0 {name=l1 lab=ps}
N 120 -70 120 -40 {lab=inb}
C {lab_pin.sym} 120 -40 0 0 {name=l2 lab=inb}
N 80 -100 40 -100 {lab=in}
C {lab_pin.sym} 40 -100 0 0 {name=l3 lab=in}
N 120 -100 160 -100 {lab=vdd}
C {lab_pin.sym} 160 -100 0 1 {name=l4 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 100 -100 0 0 {name=MINP l=0.4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {small, drives MUP alone; its pull-up is starved by MPLIM} 210 -90 0 0 0.2 0.2 {}
N 120 70 120 40 {lab=inb}
C {lab_pin.sym} 120 40 0 0 {name=l5 lab=inb}
N 120 130 120 160 {lab=vss}
C {lab_pin.sym} 120 160 0 0 {name=l6 lab=vss}
N 80 100 40 100 {lab=in}
C {lab_pin.sym} 40 100 0 0 {name=l7 lab=in}
N 120 100 160 100 {lab=vss}
C {lab_pin.sym} 160 100 0 1 {name=l8 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 100 100 0 0 {name=MINN l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {minimum with margin} 210 110 0 0 0.2 0.2 {}

T {------ pull-up ------} 560 -200 0 0 0.25 0.25 {}
N 620 -130 620 -160 {lab=vdd}
C {lab_pin.sym} 620 -160 0 0 {name=l9 lab=vdd}
N 620 -70 620 -40 {lab=out}
C {lab_pin.sym} 620 -40 0 0 {name=l10 lab=out}
N 580 -100 540 -100 {lab=inb}
C {lab_pin.sym} 540 -100 0 0 {name=l11 lab=inb}
N 620 -100 660 -100 {lab=vdd}
C {lab_pin.sym} 660 -100 0 1 {name=l12 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 -100 0 0 {name=MUP l=0.4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {2 pF rises in under 30 ns} 710 -90 0 0 0.2 0.2 {}

T {------ Miller ramp pull-down ------} 560 40 0 0 0.25 0.25 {}
N 620 130 620 100 {lab=out}
C {lab_pin.sym} 620 100 0 0 {name=l13 lab=out}
N 620 190 620 220 {lab=vss}
C {lab_pin.sym} 620 220 0 0 {name=l14 lab=vss}
N 580 160 540 160 {lab=g}
C {lab_pin.sym} 540 160 0 0 {name=l15 lab=g}
N 620 160 660 160 {lab=vss}
C {lab_pin.sym} 660 160 0 1 {name=l16 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 160 0 0 {name=MPD l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {2 pF ramp, 18 to 22 uA at Vgs 0.75 to 0.9 V} 710 170 0 0 0.2 0.2 {}
N 1100 130 1100 100 {lab=g}
C {lab_pin.sym} 1100 100 0 0 {name=l17 lab=g}
N 1100 190 1100 220 {lab=out}
C {lab_pin.sym} 1100 220 0 0 {name=l18 lab=out}
C {sg13g2_pr/cap_cmim.sym} 1100 160 0 0 {name=CM model=cap_cmim w=8e-6 l=8e-6 m=1 spiceprefix=X}
T {97 fF, top plate on g, sets the slope} 1200 170 0 0 0.2 0.2 {}
N 620 370 620 340 {lab=g}
C {lab_pin.sym} 620 340 0 0 {name=l19 lab=g}
N 620 430 620 460 {lab=hold}
C {lab_pin.sym} 620 460 0 0 {name=l20 lab=hold}
N 580 400 540 400 {lab=in}
C {lab_pin.sym} 540 400 0 0 {name=l21 lab=in}
N 620 400 660 400 {lab=vss}
C {lab_pin.sym} 660 400 0 1 {name=l22 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 400 0 0 {name=MHOLD l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {holds g at the replica level against CM on the rise} 710 410 0 0 0.2 0.2 {}

T {------ ramp current ------} 1460 -200 0 0 0.25 0.25 {}
N 1520 70 1520 40 {lab=pb}
C {lab_pin.sym} 1520 40 0 0 {name=l23 lab=pb}
N 1520 130 1520 160 {lab=vss}
C {lab_pin.sym} 1520 160 0 0 {name=l24 lab=vss}
N 1480 100 1440 100 {lab=vbn}
C {lab_pin.sym} 1440 100 0 0 {name=l25 lab=vbn}
N 1520 100 1560 100 {lab=vss}
C {lab_pin.sym} 1560 100 0 1 {name=l26 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1500 100 0 0 {name=MREF l=8u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {half a vbn unit, 1 uA} 1610 110 0 0 0.2 0.2 {}
N 1520 -130 1520 -160 {lab=vdd}
C {lab_pin.sym} 1520 -160 0 0 {name=l27 lab=vdd}
N 1520 -70 1520 -40 {lab=pb}
C {lab_pin.sym} 1520 -40 0 0 {name=l28 lab=pb}
N 1480 -100 1440 -100 {lab=pb}
C {lab_pin.sym} 1440 -100 0 0 {name=l29 lab=pb}
N 1520 -100 1560 -100 {lab=vdd}
C {lab_pin.sym} 1560 -100 0 1 {name=l30 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 1500 -100 0 0 {name=MPDIO l=4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {long L, 1:1 with MPSRC} 1610 -90 0 0 0.2 0.2 {}
N 1920 -130 1920 -160 {lab=vdd}
C {lab_pin.sym} 1920 -160 0 0 {name=l31 lab=vdd}
N 1920 -70 1920 -40 {lab=g}
C {lab_pin.sym} 1920 -40 0 0 {name=l32 lab=g}
N 1880 -100 1840 -100 {lab=pb}
C {lab_pin.sym} 1840 -100 0 0 {name=l33 lab=pb}
N 1920 -100 1960 -100 {lab=vdd}
C {lab_pin.sym} 1960 -100 0 1 {name=l34 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 1900 -100 0 0 {name=MPSRC l=4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {long L, flat while g holds 0.45 to 0.9 V} 2010 -90 0 0 0.2 0.2 {}

T {------ hold level ------} 960 300 0 0 0.25 0.25 {}
N 1120 370 1120 340 {lab=hold}
C {lab_pin.sym} 1120 340 0 0 {name=l35 lab=hold}
N 1080 400 1040 400 {lab=hold}
C {lab_pin.sym} 1040 400 0 0 {name=l36 lab=hold}
N 1120 430 1120 460 {lab=vss}
C {lab_pin.sym} 1120 460 0 0 {name=l37 lab=vss}
N 1120 400 1160 400 {lab=vss}
C {lab_pin.sym} 1160 400 0 1 {name=l38 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1100 400 0 0 {name=MREP l=0.45u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {replica of MPD at twice its width, fed by MPSRC
through MHOLD, so g waits just below the ramp's level} 1210 410 0 0 0.2 0.2 {}
N 2720 -130 2720 -160 {lab=vdd}
C {lab_pin.sym} 2720 -160 0 0 {name=l43 lab=vdd}
N 2720 -70 2720 -40 {lab=ps}
C {lab_pin.sym} 2720 -40 0 0 {name=l44 lab=ps}
N 2680 -100 2640 -100 {lab=pb}
C {lab_pin.sym} 2640 -100 0 0 {name=l45 lab=pb}
N 2720 -100 2760 -100 {lab=vdd}
C {lab_pin.sym} 2760 -100 0 1 {name=l46 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 2700 -100 0 0 {name=MPLIM l=4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {1 uA into MUP's gate, about 0.2 V/ns} 2810 -90 0 0 0.2 0.2 {}
