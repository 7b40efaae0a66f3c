v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
B 5 -102.5 -142.5 -97.5 -137.5 {name=col dir=inout}
B 5 -102.5 -122.5 -97.5 -117.5 {name=in2 dir=inout}
B 5 -102.5 -102.5 -97.5 -97.5 {name=in4 dir=inout}
B 5 -102.5 -82.5 -97.5 -77.5 {name=sum dir=inout}
B 5 -102.5 -62.5 -97.5 -57.5 {name=out dir=inout}
B 5 -102.5 -42.5 -97.5 -37.5 {name=vref dir=inout}
B 5 -102.5 -2.5 -97.5 2.5 {name=amp_rst dir=in}
B 5 -102.5 17.5 -97.5 22.5 {name=amp_rst_b dir=in}
B 5 -102.5 37.5 -97.5 42.5 {name=en_g2 dir=in}
B 5 -102.5 57.5 -97.5 62.5 {name=en_g2_b dir=in}
B 5 -102.5 77.5 -97.5 82.5 {name=en_g4 dir=in}
B 5 -102.5 97.5 -97.5 102.5 {name=en_g4_b dir=in}
B 5 97.5 -142.5 102.5 -137.5 {name=vdd dir=inout}
B 5 97.5 137.5 102.5 142.5 {name=vss dir=inout}
B 5 97.5 -2.5 102.5 2.5 {name=vquiet dir=inout}
P 4 5 -100 -160 100 -160 100 160 -100 160 -100 -160 {}
T {@symname} -40 -5 0 0 0.2 0.2 {}
T {@name} -40 -180 0 0 0.2 0.2 {}
