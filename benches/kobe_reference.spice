* Kobe paper circuit re-sized for SG13G2, standing in for LSCA_X1 in the study benches
.subckt LSCA_X1 A X VDD VDDL VSS
* INPUT INVERTER ON VDDL
XMNA INB A VSS VSS sg13_lv_nmos w=0.52u l=0.13u ng=2
XMPA INB A VDDL VDDL sg13_lv_pmos w=1.04u l=0.13u ng=4

* CURRENT AMPLIFIER
* The paper gives no sizes. MN1, MN2 and MP1 take the sizes of the input devices and of MP1 in LSCA_X1, so the
* two cells differ in topology and not in the devices that watch the input.
XMP1 D D VDD VDD sg13_hv_pmos w=0.3u l=0.45u ng=1
XMN1 D A P VSS sg13_hv_nmos w=2u l=0.45u ng=2
XMN2 P INB VSS VSS sg13_hv_nmos w=2u l=0.45u ng=2

* FIRST STAGE
* The tail is the 8x mirror of LSCA_X1. VB is on the side of the pMOS gated by A, so VB rises when A falls and
* MN5 pulls Q low.
XMP2 T D VDD VDD sg13_hv_pmos w=2.4u l=0.45u ng=2
XMP3 VB A T VDD sg13_hv_pmos w=1u l=0.45u ng=1
XMP4 M INB T VDD sg13_hv_pmos w=1u l=0.45u ng=1
XMN3 M M VSS VSS sg13_hv_nmos w=0.5u l=0.45u ng=1
XMN4 VB M VSS VSS sg13_hv_nmos w=0.5u l=0.45u ng=1

* SECOND STAGE
* Q is the paper's OUT, held by leakage alone between edges as in the paper. MP5 is the same 8x mirror as the
* tail, which of 2x, 4x and 8x converted lowest.
XMP5 Q D VDD VDD sg13_hv_pmos w=2.4u l=0.45u ng=2
XMN5 Q VB VSS VSS sg13_hv_nmos w=0.5u l=0.45u ng=1

* OUTPUT BUFFER
XMNQB QB Q VSS VSS sg13_hv_nmos w=0.3u l=0.45u ng=1
XMPQB QB Q VDD VDD sg13_hv_pmos w=0.45u l=0.45u ng=1
XMNX X QB VSS VSS sg13_hv_nmos w=0.92u l=0.45u ng=1
XMPX X QB VDD VDD sg13_hv_pmos w=1.43u l=0.45u ng=1
.ends LSCA_X1
