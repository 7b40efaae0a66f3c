v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {ota.sch  folded-cascode OTA, PMOS input, single-ended} 300 -760 0 0 0.4 0.4 {}
T {inn is the inverting input. The input wells are tied to the tail to remove body effect.} 300 -710 0 0 0.25 0.25 {}
N 520 -620 520 -590 {lab=vdd}
N 520 -560 560 -560 {lab=vdd}
N 520 -530 520 -470 {lab=tail}
N 520 -500 560 -500 {lab=tail}
N 420 -470 520 -470 {lab=tail}
N 520 -470 620 -470 {lab=tail}
N 420 -470 420 -430 {lab=tail}
N 620 -470 620 -430 {lab=tail}
N 420 -400 450 -400 {lab=tail}
N 420 -370 420 -340 {lab=fa}
N 620 -400 650 -400 {lab=tail}
N 620 -370 620 -340 {lab=fb}
N 820 -620 820 -590 {lab=vdd}
N 820 -560 860 -560 {lab=vdd}
N 820 -530 820 -490 {lab=pa}
N 820 -510 860 -510 {lab=pa}
N 820 -460 860 -460 {lab=vdd}
N 820 -430 820 -310 {lab=mg}
N 820 -380 860 -380 {lab=mg}
N 820 -280 860 -280 {lab=vss}
N 820 -250 820 -210 {lab=fa}
N 820 -230 860 -230 {lab=fa}
N 820 -180 860 -180 {lab=vss}
N 820 -150 820 -120 {lab=vss}
N 1120 -620 1120 -590 {lab=vdd}
N 1120 -560 1160 -560 {lab=vdd}
N 1120 -530 1120 -490 {lab=pb}
N 1120 -510 1160 -510 {lab=pb}
N 1120 -460 1160 -460 {lab=vdd}
N 1120 -430 1120 -310 {lab=out}
N 1120 -380 1160 -380 {lab=out}
N 1120 -280 1160 -280 {lab=vss}
N 1120 -250 1120 -210 {lab=fb}
N 1120 -230 1160 -230 {lab=fb}
N 1120 -180 1160 -180 {lab=vss}
N 1120 -150 1120 -120 {lab=vss}
N 1400 -260 1400 -230 {lab=fa}
N 1400 -170 1400 -140 {lab=vss}
N 1500 -260 1500 -230 {lab=fb}
N 1500 -170 1500 -140 {lab=vss}
N 1600 -260 1600 -230 {lab=out}
N 1600 -170 1600 -140 {lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 500 -560 0 0 {name=MT l=2u w=156u ng=12 m=1 model=sg13_hv_pmos spiceprefix=X}
T {52 vbp units, 52 uA, for gain-4 settling.
No cascode (1.2 V to spare)} 580 -620 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 -400 0 0 {name=M1 l=0.5u w=160u ng=16 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 -400 0 0 {name=M2 l=0.5u w=160u ng=16 m=1 model=sg13_hv_pmos spiceprefix=X}
T {gm about 390 uS at ss_hot. Wider adds Cgd
from sum to fb, which moves with out (gain-4 error)} 380 -310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 800 -560 0 0 {name=M7 l=0.4u w=12u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 1100 -560 0 0 {name=M8 l=0.4u w=12u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
T {short L, mirror pole
near 300 MHz} 900 -600 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 800 -460 0 0 {name=M9 l=0.5u w=25u ng=5 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 1100 -460 0 0 {name=M10 l=0.5u w=25u ng=5 m=1 model=sg13_hv_pmos spiceprefix=X}
T {narrow, for less load on out and mg;
leaves 0.25 V on M7 and M8 at ss_cold} 900 -480 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 -280 0 0 {name=M5 l=0.8u w=30u ng=3 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 1100 -280 0 0 {name=M6 l=0.8u w=30u ng=3 m=1 model=sg13_hv_nmos spiceprefix=X}
T {shorter lets fb follow out (gain-4 error),
longer costs reset-phase margin} 900 -320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 -180 0 0 {name=M3 l=8u w=144u ng=18 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 1100 -180 0 0 {name=M4 l=8u w=144u ng=18 m=1 model=sg13_hv_nmos spiceprefix=X}
T {18 vbn units, 36 uA: 26 for the pair, 10 for the
branch. Long L for rout, matching and flicker} 900 -160 0 0 0.2 0.2 {}
C {capa.sym} 1400 -200 0 0 {name=CWA value=10f lvs_ignore=open}
C {capa.sym} 1500 -200 0 0 {name=CWB value=10f lvs_ignore=open}
C {capa.sym} 1600 -200 0 0 {name=CWO value=10f lvs_ignore=open}
T {wiring estimates} 1400 -110 0 0 0.2 0.2 {}
C {lab_pin.sym} 520 -620 0 0 {name=l1 lab=vdd}
C {lab_pin.sym} 560 -560 0 1 {name=l2 lab=vdd}
C {lab_pin.sym} 480 -560 0 0 {name=l3 lab=vbp}
C {lab_pin.sym} 560 -500 0 1 {name=l42 lab=tail}
C {lab_pin.sym} 380 -400 0 0 {name=l4 lab=inp}
C {lab_pin.sym} 450 -400 0 1 {name=l5 lab=tail}
C {lab_pin.sym} 420 -340 0 0 {name=l6 lab=fa}
C {lab_pin.sym} 580 -400 0 0 {name=l7 lab=inn}
C {lab_pin.sym} 650 -400 0 1 {name=l8 lab=tail}
C {lab_pin.sym} 620 -340 0 0 {name=l9 lab=fb}
C {lab_pin.sym} 820 -620 0 0 {name=l10 lab=vdd}
C {lab_pin.sym} 860 -560 0 1 {name=l11 lab=vdd}
C {lab_pin.sym} 780 -560 0 0 {name=l12 lab=mg}
C {lab_pin.sym} 860 -510 0 1 {name=l13 lab=pa}
C {lab_pin.sym} 860 -460 0 1 {name=l14 lab=vdd}
C {lab_pin.sym} 780 -460 0 0 {name=l15 lab=vbpc}
C {lab_pin.sym} 860 -380 0 1 {name=l16 lab=mg}
C {lab_pin.sym} 780 -280 0 0 {name=l17 lab=vbnc}
C {lab_pin.sym} 860 -280 0 1 {name=l18 lab=vss}
C {lab_pin.sym} 860 -230 0 1 {name=l19 lab=fa}
C {lab_pin.sym} 780 -180 0 0 {name=l20 lab=vbn}
C {lab_pin.sym} 860 -180 0 1 {name=l21 lab=vss}
C {lab_pin.sym} 820 -120 0 0 {name=l22 lab=vss}
C {lab_pin.sym} 1120 -620 0 0 {name=l23 lab=vdd}
C {lab_pin.sym} 1160 -560 0 1 {name=l24 lab=vdd}
C {lab_pin.sym} 1080 -560 0 0 {name=l25 lab=mg}
C {lab_pin.sym} 1160 -510 0 1 {name=l26 lab=pb}
C {lab_pin.sym} 1160 -460 0 1 {name=l27 lab=vdd}
C {lab_pin.sym} 1080 -460 0 0 {name=l28 lab=vbpc}
C {lab_pin.sym} 1160 -380 0 1 {name=l29 lab=out}
C {lab_pin.sym} 1080 -280 0 0 {name=l30 lab=vbnc}
C {lab_pin.sym} 1160 -280 0 1 {name=l31 lab=vss}
C {lab_pin.sym} 1160 -230 0 1 {name=l32 lab=fb}
C {lab_pin.sym} 1080 -180 0 0 {name=l33 lab=vbn}
C {lab_pin.sym} 1160 -180 0 1 {name=l34 lab=vss}
C {lab_pin.sym} 1120 -120 0 0 {name=l35 lab=vss}
C {lab_pin.sym} 1400 -260 0 0 {name=l36 lab=fa}
C {lab_pin.sym} 1400 -140 0 0 {name=l37 lab=vss}
C {lab_pin.sym} 1500 -260 0 0 {name=l38 lab=fb}
C {lab_pin.sym} 1500 -140 0 0 {name=l39 lab=vss}
C {lab_pin.sym} 1600 -260 0 0 {name=l40 lab=out}
C {lab_pin.sym} 1600 -140 0 0 {name=l41 lab=vss}
C {ipin.sym} 100 -620 0 0 {name=p1 lab=inp}
C {ipin.sym} 100 -580 0 0 {name=p2 lab=inn}
C {opin.sym} 100 -540 0 0 {name=p3 lab=out}
C {ipin.sym} 100 -500 0 0 {name=p4 lab=vbp}
C {ipin.sym} 100 -460 0 0 {name=p5 lab=vbpc}
C {ipin.sym} 100 -420 0 0 {name=p6 lab=vbn}
C {ipin.sym} 100 -380 0 0 {name=p7 lab=vbnc}
C {iopin.sym} 100 -340 0 0 {name=p8 lab=vdd}
C {iopin.sym} 100 -300 0 0 {name=p9 lab=vss}
