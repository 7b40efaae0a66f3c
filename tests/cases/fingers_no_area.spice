.subckt amp a g tail vdd
X0 a g tail vdd sg13_hv_pmos pd=20u as=1p ps=10u w=10u l=0.5u
.ends
