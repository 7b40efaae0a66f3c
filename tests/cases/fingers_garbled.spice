.subckt amp a g tail vdd
X0 a g tail vdd sg13_hv_pmos ad=3p pd=20u as=1p ps=10u w=10u l=0.5u
X1 tail g a vdd sg13_hv_pmos ad=2x pd=12u as=4p ps=20u w=10u l=0.5u
.ends
