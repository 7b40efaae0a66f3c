v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {tx_driver.sch  row transfer line, fast rise, current-limited fall} -320 -300 0 0 0.4 0.4 {}
T {TX must turn off slowly, otherwise its channel charge spills back into the photodiode.
The fall slope is the vbn unit current into the row line, about 20 V/us into 100 fF.} -320 -250 0 0 0.25 0.25 {}

T {input inverter} 60 -180 0 0 0.25 0.25 {}
N 120 -130 120 -160 {lab=vdd}
N 120 -70 120 -40 {lab=inb}
N 80 -100 40 -100 {lab=in}
N 120 -100 160 -100 {lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 100 -100 0 0 {name=MINP l=0.4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {small, drives two gates} 170 -80 0 0 0.2 0.2 {}
C {lab_pin.sym} 120 -160 0 0 {name=l1 lab=vdd}
C {lab_pin.sym} 120 -40 0 0 {name=l2 lab=inb}
C {lab_pin.sym} 40 -100 0 0 {name=l3 lab=in}
C {lab_pin.sym} 160 -100 2 0 {name=l4 lab=vdd}
N 120 70 120 40 {lab=inb}
N 120 130 120 160 {lab=vss}
N 80 100 40 100 {lab=in}
N 120 100 160 100 {lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 100 100 0 0 {name=MINN l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {minimum with margin} 170 120 0 0 0.2 0.2 {}
C {lab_pin.sym} 120 40 0 0 {name=l5 lab=inb}
C {lab_pin.sym} 120 160 0 0 {name=l6 lab=vss}
C {lab_pin.sym} 40 100 0 0 {name=l7 lab=in}
C {lab_pin.sym} 160 100 2 0 {name=l8 lab=vss}

T {output stage} 460 -180 0 0 0.25 0.25 {}
N 520 -130 520 -160 {lab=vdd}
N 520 -70 520 -40 {lab=out}
N 480 -100 440 -100 {lab=inb}
N 520 -100 560 -100 {lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 500 -100 0 0 {name=MUP l=0.4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {fast rise of the row line} 570 -80 0 0 0.2 0.2 {}
C {lab_pin.sym} 520 -160 0 0 {name=l9 lab=vdd}
C {lab_pin.sym} 520 -40 0 0 {name=l10 lab=out}
C {lab_pin.sym} 440 -100 0 0 {name=l11 lab=inb}
C {lab_pin.sym} 560 -100 2 0 {name=l12 lab=vdd}
N 520 70 520 40 {lab=out}
N 520 130 520 160 {lab=ramp}
N 480 100 440 100 {lab=inb}
N 520 100 560 100 {lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 500 100 0 0 {name=MSW l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {switch, far below the sink in resistance} 570 120 0 0 0.2 0.2 {}
C {lab_pin.sym} 520 40 0 0 {name=l13 lab=out}
C {lab_pin.sym} 520 160 0 0 {name=l14 lab=ramp}
C {lab_pin.sym} 440 100 0 0 {name=l15 lab=inb}
C {lab_pin.sym} 560 100 2 0 {name=l16 lab=vss}
N 520 270 520 240 {lab=ramp}
N 520 330 520 360 {lab=vss}
N 480 300 440 300 {lab=vbn}
N 520 300 560 300 {lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 500 300 0 0 {name=MSNK l=8u w=8u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {one vbn unit, 2 uA sets the fall slope} 570 320 0 0 0.2 0.2 {}
C {lab_pin.sym} 520 240 0 0 {name=l17 lab=ramp}
C {lab_pin.sym} 520 360 0 0 {name=l18 lab=vss}
C {lab_pin.sym} 440 300 0 0 {name=l19 lab=vbn}
C {lab_pin.sym} 560 300 2 0 {name=l20 lab=vss}

C {ipin.sym} -300 0 0 0 {name=p1 lab=in}
C {opin.sym} -300 30 0 0 {name=p2 lab=out}
C {ipin.sym} -300 60 0 0 {name=p3 lab=vbn}
C {iopin.sym} -300 90 0 0 {name=p4 lab=vdd}
C {iopin.sym} -300 120 0 0 {name=p5 lab=vss}
