v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
B 5 -82.5 -42.5 -77.5 -37.5 {name=iref dir=inout}
B 5 77.5 -62.5 82.5 -57.5 {name=vbp dir=out}
B 5 77.5 -22.5 82.5 -17.5 {name=vbpc dir=out}
B 5 77.5 17.5 82.5 22.5 {name=vbn dir=out}
B 5 77.5 57.5 82.5 62.5 {name=vbnc dir=out}
B 5 -2.5 -82.5 2.5 -77.5 {name=vdd dir=inout}
B 5 -2.5 77.5 2.5 82.5 {name=vss dir=inout}
P 4 5 -80 -80 80 -80 80 80 -80 80 -80 -80 {}
T {@symname} -35 -5 0 0 0.2 0.2 {}
T {@name} -80 -100 0 0 0.2 0.2 {}
T {iref} -70 -45 0 0 0.15 0.15 {}
T {vbp} 45 -65 0 0 0.15 0.15 {}
T {vbpc} 45 -25 0 0 0.15 0.15 {}
T {vbn} 45 15 0 0 0.15 0.15 {}
T {vbnc} 45 55 0 0 0.15 0.15 {}
T {vdd} 5 -75 0 0 0.15 0.15 {}
T {vss} 5 60 0 0 0.15 0.15 {}
