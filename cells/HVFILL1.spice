* HVFILL1 fill, one site
.subckt HVFILL1 VDD VSS
.ends HVFILL1
