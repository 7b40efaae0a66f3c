v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
B 5 -82.5 -2.5 -77.5 2.5 {name=in dir=in}
B 5 77.5 -22.5 82.5 -17.5 {name=out dir=out}
B 5 77.5 17.5 82.5 22.5 {name=out_b dir=out}
B 5 -42.5 -62.5 -37.5 -57.5 {name=vddl dir=inout}
B 5 37.5 -62.5 42.5 -57.5 {name=vdd dir=inout}
B 5 -2.5 57.5 2.5 62.5 {name=vss dir=inout}
P 4 5 -60 -40 60 -40 60 40 -60 40 -60 -40 {}
L 4 -80 0 -60 0 {}
L 4 60 -20 80 -20 {}
L 4 60 20 80 20 {}
L 4 -40 -60 -40 -40 {}
L 4 40 -60 40 -40 {}
L 4 0 40 0 60 {}
T {in} -55 -6 0 0 0.15 0.15 {}
T {out} 55 -26 0 1 0.15 0.15 {}
T {out_b} 55 14 0 1 0.15 0.15 {}
T {vddl} -50 -36 0 0 0.15 0.15 {}
T {vdd} 30 -36 0 0 0.15 0.15 {}
T {vss} -8 24 0 0 0.15 0.15 {}
T {@symname} -40 -12 0 0 0.2 0.2 {}
T {@name} -60 -60 0 0 0.2 0.2 {}
