* HVFILL2 fill, 2 sites
.subckt HVFILL2 VDD VSS
.ends HVFILL2
