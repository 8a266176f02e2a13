* two fingers that share gate, source and bulk but not the drain
.subckt pair VDD VSS A B C G
X0 A G B VSS sg13_lv_nmos ad=0.2p pd=1.2u as=0.2p ps=1.2u w=1u l=2u pre_layout=0
X1 C G B VSS sg13_lv_nmos ad=0.2p pd=1.2u as=0.2p ps=1.2u w=1u l=2u pre_layout=0
.ends pair
