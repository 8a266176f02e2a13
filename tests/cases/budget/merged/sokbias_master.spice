* budget case: two legs of the master and a shared device
.subckt sokbias_master VDD VSS IIN
+ PS[0] PS[1]
X0 sm[0] vgn VSS VSS sg13_lv_nmos w=2u l=40u pre_layout=0 m=1
X4 PS[0] IIN sm[0] VSS sg13_lv_nmos w=0.4u l=20u pre_layout=0 m=1
X5 PS[1] IIN sm[1] VSS sg13_lv_nmos w=0.4u l=20u pre_layout=0 m=1
X8 vgn vgn VSS VSS sg13_lv_nmos w=2u l=40u pre_layout=0 m=30
Cw0 vgn VSS 1e-15
.ends
