v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
B 5 -82.5 -62.5 -77.5 -57.5 {name=inp dir=in}
B 5 -82.5 -42.5 -77.5 -37.5 {name=inn dir=in}
B 5 77.5 -2.5 82.5 2.5 {name=out dir=out}
B 5 -82.5 -2.5 -77.5 2.5 {name=vbp dir=in}
B 5 -82.5 17.5 -77.5 22.5 {name=vbpc dir=in}
B 5 -82.5 37.5 -77.5 42.5 {name=vbn dir=in}
B 5 -82.5 57.5 -77.5 62.5 {name=vbnc dir=in}
B 5 -2.5 -82.5 2.5 -77.5 {name=vdd dir=inout}
B 5 -2.5 77.5 2.5 82.5 {name=vss dir=inout}
P 4 5 -80 -80 80 -80 80 80 -80 80 -80 -80 {}
T {@symname} -15 -5 0 0 0.2 0.2 {}
T {@name} -80 -100 0 0 0.2 0.2 {}
T {inp} -70 -65 0 0 0.15 0.15 {}
T {inn} -70 -45 0 0 0.15 0.15 {}
T {out} 50 -5 0 0 0.15 0.15 {}
T {vbp} -70 -5 0 0 0.15 0.15 {}
T {vbpc} -70 15 0 0 0.15 0.15 {}
T {vbn} -70 35 0 0 0.15 0.15 {}
T {vbnc} -70 55 0 0 0.15 0.15 {}
T {vdd} 5 -75 0 0 0.15 0.15 {}
T {vss} 5 60 0 0 0.15 0.15 {}
