* HVTAP well and substrate ties
.subckt HVTAP VDD VSS
.ends HVTAP
