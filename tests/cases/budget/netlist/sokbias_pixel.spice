* budget case: a pixel with the devices that the groups name
.subckt sokbias_pixel VDD VSS PD VPS VPL VN FPN FP DIR
XM1 PD PD VSS VSS sg13_lv_nmos w=0.4u l=16u ng=1 m=1
XM2 F PD VSS VSS sg13_lv_nmos w=0.4u l=16u ng=1 m=1
XM5 F VPS VDD VDD sg13_lv_pmos w=2.4u l=20u ng=1 m=1
XC1 F VSS cap_cmim w=3u l=3u m=1
XMI1P FB F VDD VDD sg13_lv_pmos w=0.15u l=4u ng=1 m=1
XM8 R VN VSS VSS sg13_lv_nmos w=1u l=80u ng=1 m=1
x1 F R T VDD VSS sg13g2_xor2_1
.ends
