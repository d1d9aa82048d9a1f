* HVFILL4 fill, 4 sites
.subckt HVFILL4 VDD VSS
.ends HVFILL4
