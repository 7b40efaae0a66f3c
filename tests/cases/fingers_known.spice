* two fingers of one device in both orientations, and one of another size
.subckt amp a b g
+ vdd vss
X0 a g tail vdd sg13_hv_pmos ad=3p pd=20u as=1p ps=10u w=10u l=0.5u
X1 tail g a vdd sg13_hv_pmos ad=2p ps=20u as=4p pd=12u w=10u l=0.5u
X2 b g tail vdd sg13_hv_pmos ad=5p pd=20u as=1p ps=10u w=20u l=0.5u
X3 vss g vss vss sg13_hv_nmos ad=1p pd=4u as=3p ps=8u w=1u l=0.45u
X4 vss g vss vss sg13_hv_nmos ad=1p pd=4u as=1p ps=4u w=1u l=0.45u
C0 a b 2.5f
.ends
