v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {================================================
 pixel.sch   4T pixel with a well-tied PMOS follower
================================================} -80 -460 0 0 0.3 0.3 {}

T {------ ports ------} -80 -340 0 0 0.25 0.25 {}
C {iopin.sym} -60 -280 0 1 {name=p1 lab=pd}
C {ipin.sym} -60 -240 0 0 {name=p2 lab=tx}
C {ipin.sym} -60 -200 0 0 {name=p3 lab=rst}
C {ipin.sym} -60 -160 0 0 {name=p4 lab=sel}
C {iopin.sym} -60 -120 0 1 {name=p5 lab=vrst}
C {iopin.sym} -60 -80 0 1 {name=p6 lab=col}
C {iopin.sym} -60 -40 0 1 {name=p7 lab=vss}

T {------ reset and transfer ------} 120 -340 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 -200 0 0 {name=MRST l=0.45u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {minimum size, reset feedthrough} 270 -180 0 0 0.2 0.2 {}
N 220 -230 220 -260 {lab=vrst}
C {lab_pin.sym} 220 -260 0 1 {name=l1 lab=vrst}
N 180 -200 140 -200 {lab=rst}
C {lab_pin.sym} 140 -200 0 0 {name=l2 lab=rst}
N 220 -170 220 -140 {lab=fd}
C {lab_pin.sym} 220 -140 0 1 {name=l3 lab=fd}
N 220 -200 260 -200 {lab=vss}
C {lab_pin.sym} 260 -200 0 1 {name=l4 lab=vss}

C {sg13g2_pr/sg13_hv_nmos.sym} 200 0 0 0 {name=MTX l=0.45u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {minimum size, channel charge} 270 20 0 0 0.2 0.2 {}
T {tx must fall no faster than about 20 V/us. A faster fall pumps channel
charge into pd and raises the charge nonlinearity to about 1 %.} 120 100 0 0 0.2 0.2 {}
N 220 -30 220 -60 {lab=fd}
C {lab_pin.sym} 220 -60 0 1 {name=l5 lab=fd}
N 180 0 140 0 {lab=tx}
C {lab_pin.sym} 140 0 0 0 {name=l6 lab=tx}
N 220 30 220 60 {lab=pd}
C {lab_pin.sym} 220 60 0 1 {name=l7 lab=pd}
N 220 0 260 0 {lab=vss}
C {lab_pin.sym} 260 0 0 1 {name=l8 lab=vss}

T {------ floating diffusion ------} 480 -340 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cmim.sym} 520 -100 0 0 {name=CFD model=cap_cmim w=1.65e-6 l=1.65e-6 m=1 spiceprefix=X}
T {4.35 fF linear part, C_FD about 5.5 fF} 540 -60 0 0 0.2 0.2 {}
T {top plate on fd} 540 -40 0 0 0.2 0.2 {}
N 520 -130 520 -160 {lab=fd}
C {lab_pin.sym} 520 -160 0 1 {name=l9 lab=fd}
N 520 -70 520 -40 {lab=vss}
C {lab_pin.sym} 520 -40 0 1 {name=l10 lab=vss}

C {capa.sym} 700 -100 0 0 {name=CW1 value=1.0f lvs_ignore=open}
T {fd wiring of the drawn pixel, 1.36 fF extracted,
less the 0.3 fF of cap fringe that CFD already counts} 720 -60 0 0 0.2 0.2 {}
N 700 -130 700 -160 {lab=fd}
C {lab_pin.sym} 700 -160 0 1 {name=l11 lab=fd}
N 700 -70 700 -40 {lab=vss}
C {lab_pin.sym} 700 -40 0 1 {name=l12 lab=vss}

T {fd is drawn as one contacted strip shared by MTX and MRST, smaller than
the two minimum diffusions that the device subcircuits count, so no extra
junction is added} 480 40 0 0 0.2 0.2 {}

T {------ follower and row select ------} 960 -340 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1040 -200 0 0 {name=MSF l=0.5u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {own n-well on col, no body effect} 1110 -240 0 0 0.2 0.2 {}
T {short and small, Vsg 0.76 V at 2 uA} 1110 -180 0 0 0.2 0.2 {}
T {cgs to col is bootstrapped at DC but divides the settling loop gain.
A long follower (8 um2 of gate) took microseconds to settle.} 960 100 0 0 0.2 0.2 {}
N 1060 -230 1060 -260 {lab=col}
C {lab_pin.sym} 1060 -260 0 1 {name=l13 lab=col}
N 1020 -200 980 -200 {lab=fd}
C {lab_pin.sym} 980 -200 0 0 {name=l14 lab=fd}
N 1060 -170 1060 -140 {lab=drain}
C {lab_pin.sym} 1060 -140 0 1 {name=l15 lab=drain}
N 1060 -200 1100 -200 {lab=col}
C {lab_pin.sym} 1100 -200 0 1 {name=l16 lab=col}

C {sg13g2_pr/sg13_hv_nmos.sym} 1040 0 0 0 {name=MRS l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {switch, a few mV at 2 uA} 1110 20 0 0 0.2 0.2 {}
N 1060 -30 1060 -60 {lab=drain}
C {lab_pin.sym} 1060 -60 0 1 {name=l17 lab=drain}
N 1020 0 980 0 {lab=sel}
C {lab_pin.sym} 980 0 0 0 {name=l18 lab=sel}
N 1060 30 1060 60 {lab=vss}
C {lab_pin.sym} 1060 60 0 1 {name=l19 lab=vss}
N 1060 0 1100 0 {lab=vss}
C {lab_pin.sym} 1100 0 0 1 {name=l20 lab=vss}
