v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {------------------------------------------------------------------------
sokbias_master.sch   master mirror with delay setting and injector line
------------------------------------------------------------------------} -400 -900 0 0 0.4 0.4 {}
C {iopin.sym} -400 -700 0 0 {name=p1 lab=VDD}
C {iopin.sym} -400 -670 0 0 {name=p2 lab=VSS}
C {iopin.sym} -400 -640 0 0 {name=p3 lab=IIN}
C {iopin.sym} -400 -610 0 0 {name=p4 lab=DSET1}
C {iopin.sym} -400 -580 0 0 {name=p5 lab=DSET0}
C {iopin.sym} -400 -550 0 0 {name=p6 lab=INJ_EN}
C {iopin.sym} -400 -520 0 0 {name=p7 lab=PS[0:16]}
C {iopin.sym} -400 -490 0 0 {name=p8 lab=PL[0:16]}
C {iopin.sym} -400 -460 0 0 {name=p9 lab=NL[0:16]}
C {iopin.sym} -400 -430 0 0 {name=p10 lab=VBPI}
T {Delay-setting decode} 2900 -440 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_or2_1.sym} 3000 -360 0 0 {name=x1 VDD=VDD VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} 2940 -380 0 0 {name=l1 lab=DSET1}
C {lab_pin.sym} 2940 -340 0 0 {name=l2 lab=DSET0}
C {lab_pin.sym} 3060 -360 0 1 {name=l3 lab=en[1]}
T {unit 1 for DSET >= 1} 3090 -370 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_buf_1.sym} 3000 -260 0 0 {name=x2 VDD=VDD VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} 2960 -260 0 0 {name=l4 lab=DSET1}
C {lab_pin.sym} 3040 -260 0 1 {name=l5 lab=en[2]}
T {unit 2 for DSET >= 2} 3090 -270 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_and2_1.sym} 3000 -160 0 0 {name=x3 VDD=VDD VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} 2940 -180 0 0 {name=l6 lab=DSET1}
C {lab_pin.sym} 2940 -140 0 0 {name=l7 lab=DSET0}
C {lab_pin.sym} 3060 -160 0 1 {name=l8 lab=en[3]}
T {unit 3 for DSET = 3} 3090 -170 0 0 0.2 0.2 {}
T {Input bank, unit 0 always on, units 1 to 3 added by the decode} 0 -200 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -80 0 0 {name=MSW0A l=1u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -110 0 1 {name=l9 lab=IIN}
C {lab_pin.sym} -20 -80 0 0 {name=l10 lab=VDD}
C {lab_pin.sym} 20 -50 0 1 {name=l11 lab=iw0}
C {lab_pin.sym} 20 -80 0 1 {name=l12 lab=VSS}
T {always on, matches the drop of units 1 to 3} 90 -90 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 40 0 0 {name=MSW0B l=1u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 10 0 1 {name=l13 lab=iw0}
C {lab_pin.sym} -20 40 0 0 {name=l14 lab=VDD}
C {lab_pin.sym} 20 70 0 1 {name=l15 lab=ic0}
C {lab_pin.sym} 20 40 0 1 {name=l16 lab=VSS}
T {second half of the switch} 90 30 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 160 0 0 {name=MCI0 l=20u w=12u ng=30 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 130 0 1 {name=l17 lab=ic0}
C {lab_pin.sym} -20 160 0 0 {name=l18 lab=IIN}
C {lab_pin.sym} 20 190 0 1 {name=l19 lab=vgn}
C {lab_pin.sym} 20 160 0 1 {name=l20 lab=VSS}
T {cascode diode, 0.4u per finger like the legs} 90 150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 280 0 0 {name=MNI0 l=40u w=60u ng=30 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 250 0 1 {name=l21 lab=vgn}
C {lab_pin.sym} -20 280 0 0 {name=l22 lab=vgn}
C {lab_pin.sym} 20 310 0 1 {name=l23 lab=VSS}
C {lab_pin.sym} 20 280 0 1 {name=l24 lab=VSS}
T {30 leg fingers set 33 nA per leg at DSET 0} 90 270 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 -80 0 0 {name=MSWA[1:3] l=1u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 -110 0 1 {name=l25 lab=IIN}
C {lab_pin.sym} 980 -80 0 0 {name=l26 lab=en[1:3]}
C {lab_pin.sym} 1020 -50 0 1 {name=l27 lab=iw[1:3]}
C {lab_pin.sym} 1020 -80 0 1 {name=l28 lab=VSS}
T {two in series cut the off leakage at ff 70 C} 1090 -90 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 40 0 0 {name=MSWB[1:3] l=1u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 10 0 1 {name=l29 lab=iw[1:3]}
C {lab_pin.sym} 980 40 0 0 {name=l30 lab=en[1:3]}
C {lab_pin.sym} 1020 70 0 1 {name=l31 lab=ic[1:3]}
C {lab_pin.sym} 1020 40 0 1 {name=l32 lab=VSS}
T {small area, gate leakage would add to the unit} 1090 30 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 160 0 0 {name=MCI[1:3] l=20u w=13.2u ng=33 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 130 0 1 {name=l33 lab=ic[1:3]}
C {lab_pin.sym} 980 160 0 0 {name=l34 lab=IIN}
C {lab_pin.sym} 1020 190 0 1 {name=l35 lab=id[1:3]}
C {lab_pin.sym} 1020 160 0 1 {name=l36 lab=VSS}
T {cascode, input-unit density} 1090 150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 280 0 0 {name=MNI[1:3] l=40u w=66u ng=33 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 250 0 1 {name=l37 lab=id[1:3]}
C {lab_pin.sym} 980 280 0 0 {name=l38 lab=vgn}
C {lab_pin.sym} 1020 310 0 1 {name=l39 lab=VSS}
C {lab_pin.sym} 1020 280 0 1 {name=l40 lab=VSS}
T {33 leg fingers, the fall delay steps by 1 us} 1090 270 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1650 160 0 0 {name=MTIA[1:3] l=40u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1670 130 0 1 {name=l41 lab=id[1:3]}
C {lab_pin.sym} 1630 160 0 0 {name=l42 lab=vgn}
C {lab_pin.sym} 1670 190 0 1 {name=l43 lab=it[1:3]}
C {lab_pin.sym} 1670 160 0 1 {name=l44 lab=VSS}
T {3-stack adds a third of a leg} 1740 150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1650 280 0 0 {name=MTIB[1:3] l=40u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1670 250 0 1 {name=l45 lab=it[1:3]}
C {lab_pin.sym} 1630 280 0 0 {name=l46 lab=vgn}
C {lab_pin.sym} 1670 310 0 1 {name=l47 lab=iu[1:3]}
C {lab_pin.sym} 1670 280 0 1 {name=l48 lab=VSS}
T {3-stack} 1740 270 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1650 400 0 0 {name=MTIC[1:3] l=40u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1670 370 0 1 {name=l49 lab=iu[1:3]}
C {lab_pin.sym} 1630 400 0 0 {name=l50 lab=vgn}
C {lab_pin.sym} 1670 430 0 1 {name=l51 lab=VSS}
C {lab_pin.sym} 1670 400 0 1 {name=l52 lab=VSS}
T {3-stack} 1740 390 0 0 0.2 0.2 {}
T {Injector line, a tenth of each input unit, 100 nA at every DSET, off unless INJ_EN} 0 500 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 720 0 0 {name=MSJ0A l=1u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 690 0 1 {name=l53 lab=jc}
C {lab_pin.sym} -20 720 0 0 {name=l54 lab=VDD}
C {lab_pin.sym} 20 750 0 1 {name=l55 lab=jw0}
C {lab_pin.sym} 20 720 0 1 {name=l56 lab=VSS}
T {same stack as the input bank} 90 710 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 840 0 0 {name=MSJ0B l=1u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 810 0 1 {name=l57 lab=jw0}
C {lab_pin.sym} -20 840 0 0 {name=l58 lab=VDD}
C {lab_pin.sym} 20 870 0 1 {name=l59 lab=jc0}
C {lab_pin.sym} 20 840 0 1 {name=l60 lab=VSS}
T {second half of the switch} 90 830 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 960 0 0 {name=MCJ0 l=20u w=1.2u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 930 0 1 {name=l61 lab=jc0}
C {lab_pin.sym} -20 960 0 0 {name=l62 lab=IIN}
C {lab_pin.sym} 20 990 0 1 {name=l63 lab=jd0}
C {lab_pin.sym} 20 960 0 1 {name=l64 lab=VSS}
T {cascode, input-unit density} 90 950 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1080 0 0 {name=MNJ0 l=40u w=6u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1050 0 1 {name=l65 lab=jd0}
C {lab_pin.sym} -20 1080 0 0 {name=l66 lab=vgn}
C {lab_pin.sym} 20 1110 0 1 {name=l67 lab=VSS}
C {lab_pin.sym} 20 1080 0 1 {name=l68 lab=VSS}
T {3 leg fingers, a tenth of unit 0} 90 1070 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 720 0 0 {name=MSJA[1:3] l=1u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 690 0 1 {name=l69 lab=jc}
C {lab_pin.sym} 980 720 0 0 {name=l70 lab=en[1:3]}
C {lab_pin.sym} 1020 750 0 1 {name=l71 lab=jw[1:3]}
C {lab_pin.sym} 1020 720 0 1 {name=l72 lab=VSS}
T {same decode as the input bank} 1090 710 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 840 0 0 {name=MSJB[1:3] l=1u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 810 0 1 {name=l73 lab=jw[1:3]}
C {lab_pin.sym} 980 840 0 0 {name=l74 lab=en[1:3]}
C {lab_pin.sym} 1020 870 0 1 {name=l75 lab=jc[1:3]}
C {lab_pin.sym} 1020 840 0 1 {name=l76 lab=VSS}
T {second half of the switch} 1090 830 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 960 0 0 {name=MCJ[1:3] l=20u w=1.2u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 930 0 1 {name=l77 lab=jc[1:3]}
C {lab_pin.sym} 980 960 0 0 {name=l78 lab=IIN}
C {lab_pin.sym} 1020 990 0 1 {name=l79 lab=jd[1:3]}
C {lab_pin.sym} 1020 960 0 1 {name=l80 lab=VSS}
T {cascode, input-unit density} 1090 950 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 1080 0 0 {name=MNJ[1:3] l=40u w=6u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 1050 0 1 {name=l81 lab=jd[1:3]}
C {lab_pin.sym} 980 1080 0 0 {name=l82 lab=vgn}
C {lab_pin.sym} 1020 1110 0 1 {name=l83 lab=VSS}
C {lab_pin.sym} 1020 1080 0 1 {name=l84 lab=VSS}
T {a tenth of units 1 to 3 with the 3-stack} 1090 1070 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1650 960 0 0 {name=MTJA[1:3] l=40u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1670 930 0 1 {name=l85 lab=jd[1:3]}
C {lab_pin.sym} 1630 960 0 0 {name=l86 lab=vgn}
C {lab_pin.sym} 1670 990 0 1 {name=l87 lab=jt[1:3]}
C {lab_pin.sym} 1670 960 0 1 {name=l88 lab=VSS}
T {3-stack} 1740 950 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1650 1080 0 0 {name=MTJB[1:3] l=40u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1670 1050 0 1 {name=l89 lab=jt[1:3]}
C {lab_pin.sym} 1630 1080 0 0 {name=l90 lab=vgn}
C {lab_pin.sym} 1670 1110 0 1 {name=l91 lab=ju[1:3]}
C {lab_pin.sym} 1670 1080 0 1 {name=l92 lab=VSS}
T {3-stack} 1740 1070 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1650 1200 0 0 {name=MTJC[1:3] l=40u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1670 1170 0 1 {name=l93 lab=ju[1:3]}
C {lab_pin.sym} 1630 1200 0 0 {name=l94 lab=vgn}
C {lab_pin.sym} 1670 1230 0 1 {name=l95 lab=VSS}
C {lab_pin.sym} 1670 1200 0 1 {name=l96 lab=VSS}
T {3-stack} 1740 1190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 840 0 0 {name=MEJ l=0.5u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2420 810 0 1 {name=l97 lab=VBPI}
C {lab_pin.sym} 2380 840 0 0 {name=l98 lab=INJ_EN}
C {lab_pin.sym} 2420 870 0 1 {name=l99 lab=jc}
C {lab_pin.sym} 2420 840 0 1 {name=l100 lab=VSS}
T {INJ_EN switch, branch off in normal mode} 2490 830 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 640 0 0 {name=MPJ l=10u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2420 670 0 1 {name=l101 lab=VBPI}
C {lab_pin.sym} 2380 640 0 0 {name=l102 lab=VBPI}
C {lab_pin.sym} 2420 610 0 1 {name=l103 lab=VDD}
C {lab_pin.sym} 2420 640 0 1 {name=l104 lab=VDD}
T {VBPI diode, 1:1 with each injector} 2490 630 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2900 640 0 0 {name=MPU l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2920 670 0 1 {name=l105 lab=VBPI}
C {lab_pin.sym} 2880 640 0 0 {name=l106 lab=INJ_EN}
C {lab_pin.sym} 2920 610 0 1 {name=l107 lab=VDD}
C {lab_pin.sym} 2920 640 0 1 {name=l108 lab=VDD}
T {pulls VBPI to VDD when INJ_EN is low} 2990 630 0 0 0.2 0.2 {}
T {nMOS to pMOS branch for the NL legs, pMOS cascode bias} 0 1240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1660 0 0 {name=MCD[0:2] l=20u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1630 0 1 {name=l109 lab=vgp}
C {lab_pin.sym} -20 1660 0 0 {name=l110 lab=IIN}
C {lab_pin.sym} 20 1690 0 1 {name=l111 lab=dd[0:2]}
C {lab_pin.sym} 20 1660 0 1 {name=l112 lab=VSS}
T {cascode, leg density} 90 1650 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1780 0 0 {name=MND[0:2] l=40u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1750 0 1 {name=l113 lab=dd[0:2]}
C {lab_pin.sym} -20 1780 0 0 {name=l114 lab=vgn}
C {lab_pin.sym} 20 1810 0 1 {name=l115 lab=VSS}
C {lab_pin.sym} 20 1780 0 1 {name=l116 lab=VSS}
T {three leg units into five diode units} 90 1770 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1300 0 0 {name=MPD[0:4] l=20u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1330 0 1 {name=l117 lab=pds}
C {lab_pin.sym} -20 1300 0 0 {name=l118 lab=vgp}
C {lab_pin.sym} 20 1270 0 1 {name=l119 lab=VDD}
C {lab_pin.sym} 20 1300 0 1 {name=l120 lab=VDD}
T {NL diode units, each equal to an NL leg, I_n = 0.6 I_ps} 90 1290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1460 0 0 {name=MPDC l=2u w=10u ng=5 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1490 0 1 {name=l121 lab=vgp}
C {lab_pin.sym} -20 1460 0 0 {name=l122 lab=vcp}
C {lab_pin.sym} 20 1430 0 1 {name=l123 lab=pds}
C {lab_pin.sym} 20 1460 0 1 {name=l124 lab=VDD}
T {diode cascode, 2u per unit} 90 1450 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 1460 0 0 {name=MPB l=20u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 1490 0 1 {name=l125 lab=vcp}
C {lab_pin.sym} 980 1460 0 0 {name=l126 lab=vcp}
C {lab_pin.sym} 1020 1430 0 1 {name=l127 lab=VDD}
C {lab_pin.sym} 1020 1460 0 1 {name=l128 lab=VDD}
T {high density sets 0.15 V across the pMOS legs} 1090 1450 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 1660 0 0 {name=MCB l=20u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 1630 0 1 {name=l129 lab=vcp}
C {lab_pin.sym} 980 1660 0 0 {name=l130 lab=IIN}
C {lab_pin.sym} 1020 1690 0 1 {name=l131 lab=bd}
C {lab_pin.sym} 1020 1660 0 1 {name=l132 lab=VSS}
T {cascode, leg density} 1090 1650 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 1780 0 0 {name=MNB l=40u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 1750 0 1 {name=l133 lab=bd}
C {lab_pin.sym} 980 1780 0 0 {name=l134 lab=vgn}
C {lab_pin.sym} 1020 1810 0 1 {name=l135 lab=VSS}
C {lab_pin.sym} 1020 1780 0 1 {name=l136 lab=VSS}
T {one leg unit} 1090 1770 0 0 0.2 0.2 {}
T {Legs, one instance per pixel so that every leg draws its own mismatch} 0 2040 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 2180 0 0 {name=MCS[0:16] l=20u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 2150 0 1 {name=l137 lab=PS[0:16]}
C {lab_pin.sym} -20 2180 0 0 {name=l138 lab=IIN}
C {lab_pin.sym} 20 2210 0 1 {name=l139 lab=sm[0:16]}
C {lab_pin.sym} 20 2180 0 1 {name=l140 lab=VSS}
T {PS cascode, 5x main density} 90 2170 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 2300 0 0 {name=MNS[0:16] l=40u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 2270 0 1 {name=l141 lab=sm[0:16]}
C {lab_pin.sym} -20 2300 0 0 {name=l142 lab=vgn}
C {lab_pin.sym} 20 2330 0 1 {name=l143 lab=VSS}
C {lab_pin.sym} 20 2300 0 1 {name=l144 lab=VSS}
T {PS leg, 80 um2 for 1.5% at 7.7 nA} 90 2290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 2180 0 0 {name=MCL[0:16] l=20u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 2150 0 1 {name=l145 lab=PL[0:16]}
C {lab_pin.sym} 980 2180 0 0 {name=l146 lab=IIN}
C {lab_pin.sym} 1020 2210 0 1 {name=l147 lab=lm[0:16]}
C {lab_pin.sym} 1020 2180 0 1 {name=l148 lab=VSS}
T {PL cascode, same as PS} 1090 2170 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 2300 0 0 {name=MNL[0:16] l=40u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 2270 0 1 {name=l149 lab=lm[0:16]}
C {lab_pin.sym} 980 2300 0 0 {name=l150 lab=vgn}
C {lab_pin.sym} 1020 2330 0 1 {name=l151 lab=VSS}
C {lab_pin.sym} 1020 2300 0 1 {name=l152 lab=VSS}
T {PL leg, equal to PS so that F' recovers as fast as F} 1090 2290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 2180 0 0 {name=MPN[0:16] l=20u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 2210 0 1 {name=l153 lab=nm[0:16]}
C {lab_pin.sym} 1980 2180 0 0 {name=l154 lab=vgp}
C {lab_pin.sym} 2020 2150 0 1 {name=l155 lab=VDD}
C {lab_pin.sym} 2020 2180 0 1 {name=l156 lab=VDD}
T {NL leg, 40 um2} 2090 2170 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 2300 0 0 {name=MPC[0:16] l=2u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 2330 0 1 {name=l157 lab=NL[0:16]}
C {lab_pin.sym} 1980 2300 0 0 {name=l158 lab=vcp}
C {lab_pin.sym} 2020 2270 0 1 {name=l159 lab=nm[0:16]}
C {lab_pin.sym} 2020 2300 0 1 {name=l160 lab=VDD}
T {NL cascode} 2090 2290 0 0 0.2 0.2 {}
