* a width that is not a number
.subckt pair VDD VSS A B G
X0 A G B VSS sg13_lv_nmos ad=0.2p pd=1.2u as=0.2p ps=1.2u w=wide l=2u pre_layout=0
.ends pair
