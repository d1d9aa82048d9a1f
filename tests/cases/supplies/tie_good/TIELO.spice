* TIELO L_LO = 0
.subckt TIELO L_LO VDD VSS
XP0 HI HI VDD VDD sg13_hv_pmos w=0.5u l=0.45u ng=1
XN0 L_LO HI VSS VSS sg13_hv_nmos w=1.0u l=0.45u ng=1
.ends TIELO
