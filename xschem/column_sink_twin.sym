v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
B 5 -2.5 -62.5 2.5 -57.5 {name=col dir=inout}
B 5 -62.5 -22.5 -57.5 -17.5 {name=vbn dir=in}
B 5 -62.5 17.5 -57.5 22.5 {name=vbnc dir=in}
B 5 -2.5 57.5 2.5 62.5 {name=vss dir=inout}
P 4 5 -60 -60 60 -60 60 60 -60 60 -60 -60 {}
T {@symname} -45 -5 0 0 0.2 0.2 {}
T {@name} -45 -80 0 0 0.2 0.2 {}
T {col} 5 -55 0 0 0.15 0.15 {}
T {vbn} -50 -25 0 0 0.15 0.15 {}
T {vbnc} -50 15 0 0 0.15 0.15 {}
T {vss} 5 40 0 0 0.15 0.15 {}
