v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {cap_array.sch  CDS input and feedback capacitor units} 0 -260 0 0 0.4 0.4 {}
T {top plates on sum, so the bottom-plate parasitics sit on driven nodes} 0 -210 0 0 0.25 0.25 {}
T {8.6 x 8.6 um units, about 112 fF, 0.12 % sigma each. The column source drives
2 pF and four units, so the size is set by the gain-4 settling against the reset-phase kT/C noise} 0 -180 0 0 0.25 0.25 {}
N 100 -30 100 -80 {lab=sum}
N 100 -80 200 -80 {lab=sum}
N 200 -30 200 -80 {lab=sum}
N 200 -80 300 -80 {lab=sum}
N 300 -30 300 -80 {lab=sum}
N 300 -80 400 -80 {lab=sum}
N 400 -30 400 -80 {lab=sum}
N 400 -80 500 -80 {lab=sum}
N 500 -30 500 -80 {lab=sum}
N 500 -80 640 -80 {lab=sum}
N 100 30 100 100 {lab=in1}
N 200 30 200 100 {lab=in2}
N 300 30 300 100 {lab=in4}
N 300 100 400 100 {lab=in4}
N 400 30 400 100 {lab=in4}
N 500 30 500 100 {lab=out}
N 500 100 640 100 {lab=out}
N 600 -80 600 -30 {lab=sum}
N 600 30 600 50 {lab=0}
C {sg13g2_pr/cap_cmim.sym} 100 0 0 0 {name=C1 model=cap_cmim w=8.6e-6 l=8.6e-6 m=1 spiceprefix=X}
T {Cin unit, always on col} 30 120 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 200 0 0 0 {name=C2 model=cap_cmim w=8.6e-6 l=8.6e-6 m=1 spiceprefix=X}
T {gain-2 unit} 170 140 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 300 0 0 0 {name=C4A model=cap_cmim w=8.6e-6 l=8.6e-6 m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 400 0 0 0 {name=C4B model=cap_cmim w=8.6e-6 l=8.6e-6 m=1 spiceprefix=X}
T {gain-4 pair, own instances for own mismatch draws} 270 120 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 500 0 0 0 {name=CF model=cap_cmim w=8.6e-6 l=8.6e-6 m=1 spiceprefix=X}
T {Cf, one fixed unit} 470 140 0 0 0.2 0.2 {}
C {capa.sym} 600 0 0 0 {name=CW1 value=15f lvs_ignore=open}
C {gnd.sym} 600 50 0 0 {name=l1 lab=0}
T {sum wiring and top-plate vias, estimate} 620 -10 0 0 0.2 0.2 {}
C {ipin.sym} 100 100 0 0 {name=p1 lab=in1}
C {ipin.sym} 200 100 0 0 {name=p2 lab=in2}
C {ipin.sym} 300 100 0 0 {name=p3 lab=in4}
C {iopin.sym} 640 -80 0 0 {name=p4 lab=sum}
C {iopin.sym} 640 100 0 0 {name=p5 lab=out}
