* budget case: the pixel bias diodes under extracted names
.subckt sokbias_pixbias VDD VSS PS PL NL
X0 PL PL VDD VDD sg13_lv_pmos w=2u l=10u pre_layout=0 m=1
X2 PS PS VDD VDD sg13_lv_pmos w=2u l=20u pre_layout=0 m=1
X5 NL NL VSS VSS sg13_lv_nmos w=1u l=80u pre_layout=0 m=1
.ends
