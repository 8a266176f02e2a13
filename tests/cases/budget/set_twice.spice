* budget case: an instance that already sets mm_ok
.subckt sokbias_pixel VDD VSS PD
XM1 PD PD VSS VSS sg13_lv_nmos w=0.4u l=16u ng=1 m=1 mm_ok=0
.ends
