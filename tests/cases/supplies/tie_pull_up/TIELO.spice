* TIELO L_LO = 0, with a pMOS on its output
.subckt TIELO L_LO VDD VSS
XP0 HI HI VDD VDD sg13_hv_pmos w=0.5u l=0.45u ng=1
XN0 L_LO HI VSS VSS sg13_hv_nmos w=1.0u l=0.45u ng=1
XP1 L_LO HI VDD VDD sg13_hv_pmos w=0.5u l=0.45u ng=1
.ends TIELO
