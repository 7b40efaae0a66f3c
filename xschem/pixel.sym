v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
B 5 -82.5 -62.5 -77.5 -57.5 {name=pd dir=inout}
B 5 -82.5 -32.5 -77.5 -27.5 {name=tx dir=in}
B 5 -82.5 -2.5 -77.5 2.5 {name=rst dir=in}
B 5 -82.5 27.5 -77.5 32.5 {name=sel dir=in}
B 5 -82.5 57.5 -77.5 62.5 {name=dcg dir=in}
B 5 37.5 -102.5 42.5 -97.5 {name=vdcg dir=inout}
B 5 -2.5 -102.5 2.5 -97.5 {name=vrst dir=inout}
B 5 77.5 -2.5 82.5 2.5 {name=col dir=inout}
B 5 -2.5 97.5 2.5 102.5 {name=vss dir=inout}
P 4 5 -60 -80 60 -80 60 80 -60 80 -60 -80 {}
L 4 -80 -60 -60 -60 {}
L 4 -80 -30 -60 -30 {}
L 4 -80 0 -60 0 {}
L 4 -80 30 -60 30 {}
L 4 -80 60 -60 60 {}
L 4 0 -100 0 -80 {}
L 4 40 -100 40 -80 {}
L 4 60 0 80 0 {}
L 4 0 80 0 100 {}
T {pd} -55 -66 0 0 0.15 0.15 {}
T {tx} -55 -36 0 0 0.15 0.15 {}
T {rst} -55 -6 0 0 0.15 0.15 {}
T {sel} -55 24 0 0 0.15 0.15 {}
T {dcg} -55 54 0 0 0.15 0.15 {}
T {vrst} -12 -76 0 0 0.15 0.15 {}
T {vdcg} 28 -76 0 0 0.15 0.15 {}
T {col} 55 -6 0 1 0.15 0.15 {}
T {vss} -10 64 0 0 0.15 0.15 {}
T {@symname} -25 -12 0 0 0.2 0.2 {}
T {@name} -60 -100 0 0 0.2 0.2 {}
