v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
B 5 -102.5 -112.5 -97.5 -107.5 {name=pd_a0 dir=inout}
B 5 -102.5 -92.5 -97.5 -87.5 {name=pd_a1 dir=inout}
B 5 -102.5 -72.5 -97.5 -67.5 {name=pd_b0 dir=inout}
B 5 -102.5 -52.5 -97.5 -47.5 {name=pd_b1 dir=inout}
B 5 -102.5 -32.5 -97.5 -27.5 {name=tx0 dir=in}
B 5 -102.5 -12.5 -97.5 -7.5 {name=rst0 dir=in}
B 5 -102.5 7.5 -97.5 12.5 {name=sel0 dir=in}
B 5 -102.5 27.5 -97.5 32.5 {name=dcg0 dir=in}
B 5 -102.5 47.5 -97.5 52.5 {name=tx1 dir=in}
B 5 -102.5 67.5 -97.5 72.5 {name=rst1 dir=in}
B 5 -102.5 87.5 -97.5 92.5 {name=sel1 dir=in}
B 5 -102.5 107.5 -97.5 112.5 {name=dcg1 dir=in}
B 5 97.5 -22.5 102.5 -17.5 {name=col_a dir=inout}
B 5 97.5 17.5 102.5 22.5 {name=col_b dir=inout}
B 5 -42.5 -152.5 -37.5 -147.5 {name=vrst dir=inout}
B 5 -2.5 -152.5 2.5 -147.5 {name=vdcg dir=inout}
B 5 -42.5 147.5 -37.5 152.5 {name=vbp dir=in}
B 5 -2.5 147.5 2.5 152.5 {name=vbpc dir=in}
B 5 37.5 -152.5 42.5 -147.5 {name=vdd dir=inout}
B 5 37.5 147.5 42.5 152.5 {name=vss dir=inout}
P 4 5 -80 -130 80 -130 80 130 -80 130 -80 -130 {}
L 4 -100 -110 -80 -110 {}
L 4 -100 -90 -80 -90 {}
L 4 -100 -70 -80 -70 {}
L 4 -100 -50 -80 -50 {}
L 4 -100 -30 -80 -30 {}
L 4 -100 -10 -80 -10 {}
L 4 -100 10 -80 10 {}
L 4 -100 30 -80 30 {}
L 4 -100 50 -80 50 {}
L 4 -100 70 -80 70 {}
L 4 -100 90 -80 90 {}
L 4 -100 110 -80 110 {}
L 4 100 -20 80 -20 {}
L 4 100 20 80 20 {}
L 4 -40 -150 -40 -130 {}
L 4 0 -150 0 -130 {}
L 4 -40 150 -40 130 {}
L 4 0 150 0 130 {}
L 4 40 -150 40 -130 {}
L 4 40 150 40 130 {}
T {pd_a0} -75 -114 0 0 0.15 0.15 {}
T {pd_a1} -75 -94 0 0 0.15 0.15 {}
T {pd_b0} -75 -74 0 0 0.15 0.15 {}
T {pd_b1} -75 -54 0 0 0.15 0.15 {}
T {tx0} -75 -34 0 0 0.15 0.15 {}
T {rst0} -75 -14 0 0 0.15 0.15 {}
T {sel0} -75 6 0 0 0.15 0.15 {}
T {dcg0} -75 26 0 0 0.15 0.15 {}
T {tx1} -75 46 0 0 0.15 0.15 {}
T {rst1} -75 66 0 0 0.15 0.15 {}
T {sel1} -75 86 0 0 0.15 0.15 {}
T {dcg1} -75 106 0 0 0.15 0.15 {}
T {col_a} 75 -24 0 1 0.15 0.15 {}
T {col_b} 75 16 0 1 0.15 0.15 {}
T {vrst} -48 -125 0 0 0.15 0.15 {}
T {vdcg} -10 -125 0 0 0.15 0.15 {}
T {vbp} -50 113 0 0 0.15 0.15 {}
T {vbpc} -10 113 0 0 0.15 0.15 {}
T {vdd} 32 -125 0 0 0.15 0.15 {}
T {vss} 32 113 0 0 0.15 0.15 {}
T {@symname} -30 -12 0 0 0.2 0.2 {}
T {@name} -80 -150 0 0 0.2 0.2 {}
