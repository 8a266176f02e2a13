* budget case: a MOS instance with a terminal missing
.subckt sokbias_pixel VDD VSS PD
XM1 PD PD VSS sg13_lv_nmos w=0.4u l=16u ng=1 m=1
.ends
