v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
B 5 -82.5 -42.5 -77.5 -37.5 {name=in1 dir=in}
B 5 -82.5 -2.5 -77.5 2.5 {name=in2 dir=in}
B 5 -82.5 37.5 -77.5 42.5 {name=in4 dir=in}
B 5 77.5 -22.5 82.5 -17.5 {name=sum dir=inout}
B 5 77.5 17.5 82.5 22.5 {name=out dir=inout}
P 4 5 -80 -60 80 -60 80 60 -80 60 -80 -60 {}
T {@symname} -30 -5 0 0 0.2 0.2 {}
T {@name} -30 -80 0 0 0.2 0.2 {}
T {in1} -70 -45 0 0 0.15 0.15 {}
T {in2} -70 -5 0 0 0.15 0.15 {}
T {in4} -70 35 0 0 0.15 0.15 {}
T {sum} 45 -25 0 0 0.15 0.15 {}
T {out} 45 15 0 0 0.15 0.15 {}
