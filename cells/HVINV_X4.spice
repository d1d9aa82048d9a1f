* HVINV_X4 Y = !A, four fingers of the HVINV_X1 devices
.subckt HVINV_X4 A Y VDD VSS
XN0 Y A VSS VSS sg13_hv_nmos w=4.0u l=0.45u ng=4
XP0 Y A VDD VDD sg13_hv_pmos w=5.72u l=0.45u ng=4
.ends HVINV_X4
