v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {================================================
 pixel.sch   4T pixel, well-tied PMOS follower, DCG switch
================================================} -80 -460 0 0 0.3 0.3 {}

T {------ ports ------} -80 -340 0 0 0.25 0.25 {}
C {iopin.sym} -60 -280 0 1 {name=p1 lab=pd}
C {ipin.sym} -60 -240 0 0 {name=p2 lab=tx}
C {ipin.sym} -60 -200 0 0 {name=p3 lab=rst}
C {ipin.sym} -60 -160 0 0 {name=p4 lab=sel}
C {ipin.sym} -60 -120 0 0 {name=p8 lab=dcg}
C {iopin.sym} -60 -80 0 1 {name=p9 lab=vdcg}
C {iopin.sym} -60 -40 0 1 {name=p5 lab=vrst}
C {iopin.sym} -60 0 0 1 {name=p6 lab=col}
C {iopin.sym} -60 40 0 1 {name=p7 lab=vss}

T {------ reset and conversion gain switch ------} 120 -340 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 -200 0 0 {name=MRST l=0.45u w=0.3u ng=1 m=1 model="sg13_hv_nmos ad=0.102p pd=1.28u as=56.25f ps=0.71u" spiceprefix=X}
T {minimum size, reset feedthrough} 270 -180 0 0 0.2 0.2 {}
N 220 -230 220 -260 {lab=vrst}
C {lab_pin.sym} 220 -260 0 1 {name=l1 lab=vrst}
N 180 -200 140 -200 {lab=rst}
C {lab_pin.sym} 140 -200 0 0 {name=l2 lab=rst}
N 220 -170 220 -140 {lab=fdx}
C {lab_pin.sym} 220 -140 0 1 {name=l3 lab=fdx}
N 220 -200 260 -200 {lab=vss}
C {lab_pin.sym} 260 -200 0 1 {name=l4 lab=vss}

C {sg13g2_pr/sg13_hv_nmos.sym} 200 -40 0 0 {name=MDG l=0.45u w=0.15u ng=1 m=1 model="sg13_hv_nmos ad=56.25f pd=0.71u as=56.25f ps=0.71u" spiceprefix=X}
T {minimum size: its channel charge and overlap set the HCG reset feedthrough} 270 -20 0 0 0.2 0.2 {}
N 220 -70 220 -100 {lab=fdx}
C {lab_pin.sym} 220 -100 0 1 {name=l21 lab=fdx}
N 180 -40 140 -40 {lab=dcg}
C {lab_pin.sym} 140 -40 0 0 {name=l22 lab=dcg}
N 220 -10 220 20 {lab=fd}
C {lab_pin.sym} 220 20 0 1 {name=l23 lab=fd}
N 220 -40 260 -40 {lab=vss}
C {lab_pin.sym} 260 -40 0 1 {name=l24 lab=vss}
T {dcg is high in reset, in Release and through every LCG read. In an HCG row it
falls two clocks before rst, while RST still holds fdx at vrst, so that DG's
channel charge leaves through fdx and FD keeps only the overlap share.} 120 60 0 0 0.2 0.2 {}

T {------ transfer ------} 120 160 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 260 0 0 {name=MTX l=0.45u w=0.3u ng=1 m=1 model="sg13_hv_nmos ad=56.25f pd=0.71u as=0.102p ps=1.28u" spiceprefix=X}
T {minimum size, channel charge} 270 280 0 0 0.2 0.2 {}
T {tx must fall no faster than about 20 V/us. A faster fall pumps channel
charge into pd and raises the charge nonlinearity to about 1 %.} 120 360 0 0 0.2 0.2 {}
N 220 230 220 200 {lab=fd}
C {lab_pin.sym} 220 200 0 1 {name=l5 lab=fd}
N 180 260 140 260 {lab=tx}
C {lab_pin.sym} 140 260 0 0 {name=l6 lab=tx}
N 220 290 220 320 {lab=pd}
C {lab_pin.sym} 220 320 0 1 {name=l7 lab=pd}
N 220 260 260 260 {lab=vss}
C {lab_pin.sym} 260 260 0 1 {name=l8 lab=vss}

T {------ low conversion gain capacitor ------} 560 -340 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cmim.sym} 600 -200 0 0 {name=CFD model=cap_cmim w=1.65e-6 l=1.65e-6 m=1 spiceprefix=X}
T {4.35 fF on fdx, C_FD about 6 fF in LCG} 620 -160 0 0 0.2 0.2 {}
N 600 -230 600 -260 {lab=fdx}
C {lab_pin.sym} 600 -260 0 1 {name=l9 lab=fdx}
N 600 -170 600 -140 {lab=vss}
C {lab_pin.sym} 600 -140 0 1 {name=l10 lab=vss}

C {capa.sym} 800 -200 0 0 {name=CW2 value=0.9f lvs_ignore=open}
T {fdx wiring of the drawn pixel, 1.31 fF extracted, less the 0.36 fF
of capacitor fringe that CFD already counts and 0.03 fF to col} 820 -160 0 0 0.2 0.2 {}
N 800 -230 800 -260 {lab=fdx}
C {lab_pin.sym} 800 -260 0 1 {name=l25 lab=fdx}
N 800 -170 800 -140 {lab=vss}
C {lab_pin.sym} 800 -140 0 1 {name=l26 lab=vss}

T {------ floating diffusion ------} 560 -60 0 0 0.25 0.25 {}
C {capa.sym} 600 60 0 0 {name=CW1 value=0.57f lvs_ignore=open}
T {fd wiring of the drawn pixel to quiet nets, 0.57 fF extracted:
one metal1 strip from the row down past DCOR to the follower gate} 620 100 0 0 0.2 0.2 {}
N 600 30 600 0 {lab=fd}
C {lab_pin.sym} 600 0 0 1 {name=l11 lab=fd}
N 600 90 600 120 {lab=vss}
C {lab_pin.sym} 600 120 0 1 {name=l12 lab=vss}
C {sg13g2_pr/dpantenna.sym} 800 60 0 0 {name=DCOR model=dpantenna l=0.6u w=0.6u spiceprefix=X}
T {p+ on fd in an n-well on vdcg. Its capacitance rises with fd where the n+
junctions' falls: 0.6 x 0.6 um adds +0.028 fF/V over the HCG swing against the
-0.029 fF/V of the HCG C_FD(V) sweep without it (tt). The well is on vdcg, not vrst:
fd rises 0.5 V above vrst while TX is open in an HCG row.} 820 100 0 0 0.2 0.2 {}
N 800 90 800 120 {lab=fd}
C {lab_pin.sym} 800 120 0 1 {name=l27 lab=fd}
N 800 30 800 0 {lab=vdcg}
C {lab_pin.sym} 800 0 0 1 {name=l28 lab=vdcg}

C {capa.sym} 400 60 0 0 {name=CW3 value=0.23f lvs_ignore=open}
T {fd to col, 0.23 fF extracted,
bootstrapped by the follower} 260 100 0 0 0.2 0.2 {}
N 400 30 400 0 {lab=fd}
C {lab_pin.sym} 400 0 0 1 {name=l29 lab=fd}
N 400 90 400 120 {lab=col}
C {lab_pin.sym} 400 120 0 1 {name=l30 lab=col}

T {fd and fdx are each one contacted strip shared by two devices, smaller than
the two minimum diffusions that the device subcircuits count, so the shared
strips carry the drawn areas} 560 200 0 0 0.2 0.2 {}

T {------ follower and row select ------} 1060 -340 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1140 -200 0 0 {name=MSF l=0.5u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {own n-well on col, no body effect} 1210 -240 0 0 0.2 0.2 {}
T {short and small, Vsg 0.76 V at 2 uA} 1210 -180 0 0 0.2 0.2 {}
T {cgs to col is bootstrapped at DC but divides the settling loop gain.
A long follower (8 um2 of gate) took microseconds to settle.} 1060 100 0 0 0.2 0.2 {}
N 1160 -230 1160 -260 {lab=col}
C {lab_pin.sym} 1160 -260 0 1 {name=l13 lab=col}
N 1120 -200 1080 -200 {lab=fd}
C {lab_pin.sym} 1080 -200 0 0 {name=l14 lab=fd}
N 1160 -170 1160 -140 {lab=drain}
C {lab_pin.sym} 1160 -140 0 1 {name=l15 lab=drain}
N 1160 -200 1200 -200 {lab=col}
C {lab_pin.sym} 1200 -200 0 1 {name=l16 lab=col}

C {sg13g2_pr/sg13_hv_nmos.sym} 1140 0 0 0 {name=MRS l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {switch, a few mV at 2 uA} 1210 20 0 0 0.2 0.2 {}
N 1160 -30 1160 -60 {lab=drain}
C {lab_pin.sym} 1160 -60 0 1 {name=l17 lab=drain}
N 1120 0 1080 0 {lab=sel}
C {lab_pin.sym} 1080 0 0 0 {name=l18 lab=sel}
N 1160 30 1160 60 {lab=vss}
C {lab_pin.sym} 1160 60 0 1 {name=l19 lab=vss}
N 1160 0 1200 0 {lab=vss}
C {lab_pin.sym} 1200 0 0 1 {name=l20 lab=vss}
