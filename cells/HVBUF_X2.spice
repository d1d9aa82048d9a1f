* HVBUF_X2 X = A, an HVINV_X1 stage driving a two-finger output stage
.subckt HVBUF_X2 A X VDD VSS
* INPUT STAGE
XN0 AN A VSS VSS sg13_hv_nmos w=1.0u l=0.45u ng=1
XP0 AN A VDD VDD sg13_hv_pmos w=1.43u l=0.45u ng=1

* OUTPUT STAGE
XN1 X AN VSS VSS sg13_hv_nmos w=2.0u l=0.45u ng=2
XP1 X AN VDD VDD sg13_hv_pmos w=2.86u l=0.45u ng=2
.ends HVBUF_X2
