* LSCA_X1 X = A, A from the VDDL domain, current amplified
.subckt LSCA_X1 A X VDD VDDL VSS
* SCHMITT INPUT ON VDDL
* A slow edge of A would otherwise hold both pairs open at once and let the latch flip back and forth.
XMPA1 N1 A VDDL VDDL sg13_lv_pmos w=0.26u l=0.13u ng=1
XMPA2 INB A N1 VDDL sg13_lv_pmos w=0.26u l=0.13u ng=1
XMPAF N1 INB VSS VDDL sg13_lv_pmos w=0.26u l=0.5u ng=1
XMNA1 INB A N2 VSS sg13_lv_nmos w=0.26u l=0.13u ng=1
XMNA2 N2 A VSS VSS sg13_lv_nmos w=0.26u l=0.13u ng=1
XMNAF N2 INB VDDL VSS sg13_lv_nmos w=0.26u l=0.5u ng=1
XMNB AP INB VSS VSS sg13_lv_nmos w=0.26u l=0.13u ng=1
XMPB AP INB VDDL VDDL sg13_lv_pmos w=0.26u l=0.13u ng=1

* CURRENT AMPLIFIER
* Each pair conducts only while the input has changed and the latch has not.
XMP1 D D VDD VDD sg13_hv_pmos w=0.3u l=0.45u ng=1
XMN2 D QB P1 VSS sg13_hv_nmos w=0.5u l=0.45u ng=1
XMN1 P1 AP VSS VSS sg13_hv_nmos w=1.84u l=0.45u ng=2
XMN4 D Q P2 VSS sg13_hv_nmos w=0.5u l=0.45u ng=1
XMN3 P2 INB VSS VSS sg13_hv_nmos w=1.84u l=0.45u ng=2

* FIRST STAGE
* The tail current goes to the side that can still flip the latch. SET and RESET are cleared from the input side.
* The cross-coupled pair keeps them from both standing high, and the pull-ups, off transistors, keep the last
* written node high against leakage so that its partner stays low while VDDL is off.
XMP2 T D VDD VDD sg13_hv_pmos w=2.4u l=0.45u ng=2
XMP5 SET Q T VDD sg13_hv_pmos w=0.3u l=0.45u ng=1
XMP6 RESET QB T VDD sg13_hv_pmos w=0.3u l=0.45u ng=1
XMN5 SET INB VSS VSS sg13_hv_nmos w=1.84u l=0.45u ng=2
XMN6 RESET AP VSS VSS sg13_hv_nmos w=1.84u l=0.45u ng=2
XMN9 SET RESET VSS VSS sg13_hv_nmos w=0.3u l=0.45u ng=1
XMN10 RESET SET VSS VSS sg13_hv_nmos w=0.3u l=0.45u ng=1
XMPHS SET VDD VDD VDD sg13_hv_pmos w=1u l=0.45u ng=1
XMPHR RESET VDD VDD VDD sg13_hv_pmos w=1u l=0.45u ng=1

* LATCH
* The written one of SET and RESET holds its side low through MN7 or MN8, and the cross-coupled pMOS hold the
* other side high. MNQB alone of the latch nMOS stays: it ends a state with Q and QB both high, from which
* neither pair could write SET or RESET.
XMN7 QB SET VSS VSS sg13_hv_nmos w=0.5u l=0.45u ng=1
XMN8 Q RESET VSS VSS sg13_hv_nmos w=0.5u l=0.45u ng=1
XMPQ Q QB VDD VDD sg13_hv_pmos w=0.3u l=2u ng=1
XMPQB QB Q VDD VDD sg13_hv_pmos w=0.3u l=2u ng=1
XMNQB QB Q VSS VSS sg13_hv_nmos w=0.3u l=0.45u ng=1

* OUTPUT INVERTER
XMNX X QB VSS VSS sg13_hv_nmos w=0.92u l=0.45u ng=1
XMPX X QB VDD VDD sg13_hv_pmos w=1.43u l=0.45u ng=1
.ends LSCA_X1
