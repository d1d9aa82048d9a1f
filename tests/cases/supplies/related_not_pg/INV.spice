* INV Y = !A
.subckt INV A Y VDD VSS
XN0 Y A VSS VSS sg13_hv_nmos w=1.0u l=0.45u ng=1
XP0 Y A VDD VDD sg13_hv_pmos w=1.43u l=0.45u ng=1
.ends INV
