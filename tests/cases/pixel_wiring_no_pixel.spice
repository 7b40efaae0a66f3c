* netlist without the pixel
.subckt column_source col vbp vbpc vdd
C1 col vdd 1.0e-15
.ends column_source
