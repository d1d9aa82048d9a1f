* LSXC_X1 X = A, A from the VDDL domain
.subckt LSXC_X1 A X VDD VDDL VSS
* INPUT INVERTER ON VDDL
XMNA AN A VSS VSS sg13_lv_nmos w=0.26u l=0.13u ng=1
XMPA AN A VDDL VDDL sg13_lv_pmos w=0.26u l=0.13u ng=1

* CROSS-COUPLED STAGE
XMN1 N1 A VSS VSS sg13_hv_nmos w=1.84u l=0.45u ng=2
XMN2 N2 AN VSS VSS sg13_hv_nmos w=1.84u l=0.45u ng=2
XMP1 N1 N2 VDD VDD sg13_hv_pmos w=0.3u l=0.45u ng=1
XMP2 N2 N1 VDD VDD sg13_hv_pmos w=0.3u l=0.45u ng=1

* OUTPUT INVERTER
XMNX X N1 VSS VSS sg13_hv_nmos w=0.92u l=0.45u ng=1
XMPX X N1 VDD VDD sg13_hv_pmos w=1.43u l=0.45u ng=1
.ends LSXC_X1
