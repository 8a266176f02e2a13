* two fingers of one device, the second drawn the other way round, and a dummy
.subckt pair VDD VSS A B G
X0 A G B VSS sg13_lv_nmos ad=0.2p pd=1.2u as=0.4p ps=2.4u w=1u l=2u pre_layout=0
X1 B G A VSS sg13_lv_nmos ad=0.4p pd=2.4u as=0.2p ps=1.2u w=1u l=2u pre_layout=0
X2 VSS VSS VSS VSS sg13_lv_nmos ad=0.2p pd=1.2u as=9.9n ps=9.9m w=1u l=2u pre_layout=0
Cw0 A VSS 1.5e-15
.ends pair
