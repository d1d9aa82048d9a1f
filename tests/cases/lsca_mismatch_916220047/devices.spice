* MOS devices with a drawn mismatch sample written in
* Each is the kit's mismatch subcircuit for a device with extracted junctions, with its random draws replaced
* by the numbers wd, ld, dvt and fuo. The model cards still see the nominal w and l, as in the kit.

.subckt sg13_hv_nmos_drawn d g s b
+ w=0.35u l=0.34u ng=1 m=1 mm_ok=1 as=0 ad=0 pd=0 ps=0 trise=0 z1=0.34e-6 z2=0.38e-6 wmin=0.15e-6 rfmode=0
+ pre_layout=1 wd=0.35u ld=0.34u dvt=0 fuo=1
.include /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/sg13g2_moshv_parm.lib
Nsg13_hv_nmos d g s b sg13g2_hv_nmos_psp w='wd' l='ld'
+ as='as' ad='ad' pd='pd' ps='ps' nf='ng' mult='m' dta=trise ngcon=2 delvto='dvt' factuo='fuo'
.ends

.subckt sg13_hv_pmos_drawn d g s b
+ w=0.35u l=0.28u ng=1 m=1 mm_ok=1 as=0 ad=0 pd=0 ps=0 trise=0 z1=0.34e-6 z2=0.38e-6 wmin=0.15e-6 rfmode=0
+ pre_layout=1 wd=0.35u ld=0.34u dvt=0 fuo=1
.include /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/sg13g2_moshv_parm.lib
Nsg13_hv_pmos d g s b sg13g2_hv_pmos_psp w='wd' l='ld'
+ as='as' ad='ad' pd='pd' ps='ps' nf='ng' mult='m' dta=trise ngcon=2 delvto='dvt' factuo='fuo'
.ends

.subckt sg13_lv_nmos_drawn d g s b
+ w=0.35u l=0.34u ng=1 m=1 mm_ok=1 as=0 ad=0 pd=0 ps=0 trise=0 z1=0.34e-6 z2=0.38e-6 wmin=0.15e-6 rfmode=0
+ pre_layout=1 wd=0.35u ld=0.34u dvt=0 fuo=1
.include /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/sg13g2_moslv_parm.lib
Nsg13_lv_nmos d g s b sg13g2_lv_nmos_psp w='wd' l='ld'
+ as='as' ad='ad' pd='pd' ps='ps' nf='ng' mult='m' dta=trise ngcon=2 delvto='dvt' factuo='fuo'
.ends

.subckt sg13_lv_pmos_drawn d g s b
+ w=0.35u l=0.28u ng=1 m=1 mm_ok=1 as=0 ad=0 pd=0 ps=0 trise=0 z1=0.34e-6 z2=0.38e-6 wmin=0.15e-6 rfmode=0
+ pre_layout=1 wd=0.35u ld=0.34u dvt=0 fuo=1
.include /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/sg13g2_moslv_parm.lib
Nsg13_lv_pmos d g s b sg13g2_lv_pmos_psp w='wd' l='ld'
+ as='as' ad='ad' pd='pd' ps='ps' nf='ng' mult='m' dta=trise ngcon=2 delvto='dvt' factuo='fuo'
.ends
