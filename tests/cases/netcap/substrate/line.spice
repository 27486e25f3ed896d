* line in the form of an ext2spice netlist, with the substrate written both sub and sub!

.subckt line
C0 wire sub 0.5f **FLOATING
C1 wire sub! 0.25f
C2 sub sub! 1f
.ends
