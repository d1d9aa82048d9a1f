* SHIFT X = A, A from the VDDL domain
.subckt SHIFT A X VDD VDDL VSS
* INPUT INVERTER ON VDDL
XMPA1 N1 A VDDL VDDL sg13_lv_pmos w=0.26u l=0.13u ng=1
XMPA2 AN A N1 VDDL sg13_lv_pmos w=0.26u l=0.13u ng=1
XMNA AN A VSS VSS sg13_lv_nmos w=0.26u l=0.13u ng=1

* CROSS-COUPLED STAGE
XMN1 N2 A VSS VSS sg13_hv_nmos w=1.84u l=0.45u ng=2
XMN2 N3 AN VSS VSS sg13_hv_nmos w=1.84u l=0.45u ng=2
XMP1 N2 N3 VDD VDD sg13_hv_pmos w=0.3u l=0.45u ng=1
XMP2 N3 N2 VDD VDD sg13_hv_pmos w=0.3u l=0.45u ng=1

* OUTPUT INVERTER
XMNX X N2 VSS VSS sg13_hv_nmos w=0.92u l=0.45u ng=1
XMPX X N2 VDD VDD sg13_hv_pmos w=1.43u l=0.45u ng=1
.ends SHIFT
