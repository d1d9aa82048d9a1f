* TIEHI L_HI = 1, with an nMOS on its output
.subckt TIEHI L_HI VDD VSS
XN0 LO LO VSS VSS sg13_hv_nmos w=0.5u l=0.45u ng=1
XP0 L_HI LO VDD VDD sg13_hv_pmos w=1.0u l=0.45u ng=1
XN1 L_HI LO VSS VSS sg13_hv_nmos w=0.5u l=0.45u ng=1
.ends TIEHI
