* HVTIEHI L_HI = 1. The diode-connected nMOS holds the pMOS gate low, so no gate sits on a rail.
.subckt HVTIEHI L_HI VDD VSS
XN0 LO LO VSS VSS sg13_hv_nmos w=0.5u l=0.45u ng=1
XP0 L_HI LO VDD VDD sg13_hv_pmos w=1.0u l=0.45u ng=1
.ends HVTIEHI
