v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {------------------------------------------------------------------------
sokbias_ref.sch   beta-multiplier current reference with trim and start-up
------------------------------------------------------------------------} -400 -900 0 0 0.4 0.4 {}
C {iopin.sym} -400 -700 0 0 {name=p1 lab=VDD}
C {iopin.sym} -400 -670 0 0 {name=p2 lab=VSS}
C {iopin.sym} -400 -640 0 0 {name=p3 lab=TRIM3}
C {iopin.sym} -400 -610 0 0 {name=p4 lab=TRIM2}
C {iopin.sym} -400 -580 0 0 {name=p5 lab=TRIM1}
C {iopin.sym} -400 -550 0 0 {name=p6 lab=TRIM0}
C {iopin.sym} -400 -520 0 0 {name=p7 lab=IOUT}
C {iopin.sym} -400 -490 0 0 {name=p8 lab=VBP}
C {iopin.sym} -400 -460 0 0 {name=p9 lab=VBPC}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 0 0 0 {name=MP1A l=5u w=5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 30 0 1 {name=l1 lab=NG}
C {lab_pin.sym} 180 0 0 0 {name=l2 lab=VBP}
C {lab_pin.sym} 220 -30 0 1 {name=l3 lab=VDD}
C {lab_pin.sym} 220 0 0 1 {name=l4 lab=VDD}
T {core mirror, outer pair of the pMOS row} 290 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 0 0 0 {name=MP1B l=5u w=5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 720 30 0 1 {name=l5 lab=NG}
C {lab_pin.sym} 680 0 0 0 {name=l6 lab=VBP}
C {lab_pin.sym} 720 -30 0 1 {name=l7 lab=VDD}
C {lab_pin.sym} 720 0 0 1 {name=l8 lab=VDD}
T {core mirror, outer pair of the pMOS row} 790 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 0 0 0 {name=MP2A l=5u w=5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 30 0 1 {name=l9 lab=VBP}
C {lab_pin.sym} 1180 0 0 0 {name=l10 lab=VBP}
C {lab_pin.sym} 1220 -30 0 1 {name=l11 lab=VDD}
C {lab_pin.sym} 1220 0 0 1 {name=l12 lab=VDD}
T {diode of VBP, middle pair of the pMOS row} 1290 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1700 0 0 0 {name=MP2B l=5u w=5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1720 30 0 1 {name=l13 lab=VBP}
C {lab_pin.sym} 1680 0 0 0 {name=l14 lab=VBP}
C {lab_pin.sym} 1720 -30 0 1 {name=l15 lab=VDD}
C {lab_pin.sym} 1720 0 0 1 {name=l16 lab=VDD}
T {diode of VBP, middle pair of the pMOS row} 1790 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2200 0 0 0 {name=MPOA l=5u w=5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2220 30 0 1 {name=l17 lab=OUTSRC}
C {lab_pin.sym} 2180 0 0 0 {name=l18 lab=VBP}
C {lab_pin.sym} 2220 -30 0 1 {name=l19 lab=VDD}
C {lab_pin.sym} 2220 0 0 1 {name=l20 lab=VDD}
T {output half, left of the row centre} 2290 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2700 0 0 0 {name=MPOB l=5u w=5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2720 30 0 1 {name=l21 lab=OUTSRC}
C {lab_pin.sym} 2680 0 0 0 {name=l22 lab=VBP}
C {lab_pin.sym} 2720 -30 0 1 {name=l23 lab=VDD}
C {lab_pin.sym} 2720 0 0 1 {name=l24 lab=VDD}
T {output half, right of the row centre} 2790 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2200 300 0 0 {name=MCO l=1u w=20u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2220 330 0 1 {name=l25 lab=IOUT}
C {lab_pin.sym} 2180 300 0 0 {name=l26 lab=VBPC}
C {lab_pin.sym} 2220 270 0 1 {name=l27 lab=OUTSRC}
C {lab_pin.sym} 2220 300 0 1 {name=l28 lab=VDD}
T {cascode in weak inversion, fingers as in the test mirror} 2290 290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 300 0 0 {name=MPC l=10u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 330 0 1 {name=l29 lab=VBPC}
C {lab_pin.sym} 1180 300 0 0 {name=l30 lab=VBPC}
C {lab_pin.sym} 1220 270 0 1 {name=l31 lab=VDD}
C {lab_pin.sym} 1220 300 0 1 {name=l32 lab=VDD}
T {W/L=0.3/10 leaves 0.12 V on the output device} 1290 290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3400 0 0 0 {name=MSU1 l=50u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3420 30 0 1 {name=l33 lab=SU1}
C {lab_pin.sym} 3380 0 0 0 {name=l34 lab=VSS}
C {lab_pin.sym} 3420 -30 0 1 {name=l35 lab=VDD}
C {lab_pin.sym} 3420 0 0 1 {name=l36 lab=VDD}
T {pull-up, 0.15/150 in three pieces under 50 nA} 3490 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3400 300 0 0 {name=MSU2 l=50u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3420 330 0 1 {name=l37 lab=SU2}
C {lab_pin.sym} 3380 300 0 0 {name=l38 lab=VSS}
C {lab_pin.sym} 3420 270 0 1 {name=l39 lab=SU1}
C {lab_pin.sym} 3420 300 0 1 {name=l40 lab=VDD}
T {second piece of the pull-up} 3490 290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3400 600 0 0 {name=MSU3 l=50u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3420 630 0 1 {name=l41 lab=START}
C {lab_pin.sym} 3380 600 0 0 {name=l42 lab=VSS}
C {lab_pin.sym} 3420 570 0 1 {name=l43 lab=SU2}
C {lab_pin.sym} 3420 600 0 1 {name=l44 lab=VDD}
T {third piece of the pull-up} 3490 590 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3400 900 0 0 {name=MSD l=4u w=10u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3420 870 0 1 {name=l45 lab=START}
C {lab_pin.sym} 3380 900 0 0 {name=l46 lab=NG}
C {lab_pin.sym} 3420 930 0 1 {name=l47 lab=VSS}
C {lab_pin.sym} 3420 900 0 1 {name=l48 lab=VSS}
T {copy of M1B, clamps START once the core runs} 3490 890 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3400 1200 0 0 {name=MSK l=1u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3420 1170 0 1 {name=l49 lab=VBP}
C {lab_pin.sym} 3380 1200 0 0 {name=l50 lab=START}
C {lab_pin.sym} 3420 1230 0 1 {name=l51 lab=NG}
C {lab_pin.sym} 3420 1200 0 1 {name=l52 lab=VSS}
T {kick from VBP into NG while START is high} 3490 1190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 700 0 0 {name=M1T l=2u w=40u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 670 0 1 {name=l53 lab=NG}
C {lab_pin.sym} 180 700 0 0 {name=l54 lab=NG}
C {lab_pin.sym} 220 730 0 1 {name=l55 lab=NMID1}
C {lab_pin.sym} 220 700 0 1 {name=l56 lab=VSS}
T {upper half, 8x W/L holds NMID1 near 2 UT} 290 690 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 900 0 0 {name=M1B l=4u w=10u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 870 0 1 {name=l57 lab=NMID1}
C {lab_pin.sym} 180 900 0 0 {name=l58 lab=NG}
C {lab_pin.sym} 220 930 0 1 {name=l59 lab=VSS}
C {lab_pin.sym} 220 900 0 1 {name=l60 lab=VSS}
T {unit, weak inversion at 1 uA, centre of the 3x3} 290 890 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 700 0 0 {name=M2T1 l=2u w=40u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 670 0 1 {name=l61 lab=VBP}
C {lab_pin.sym} 780 700 0 0 {name=l62 lab=NG}
C {lab_pin.sym} 820 730 0 1 {name=l63 lab=NMID2_1}
C {lab_pin.sym} 820 700 0 1 {name=l64 lab=VSS}
T {upper half of M2 unit 1} 890 690 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 900 0 0 {name=M2B1 l=4u w=10u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 870 0 1 {name=l65 lab=NMID2_1}
C {lab_pin.sym} 780 900 0 0 {name=l66 lab=NG}
C {lab_pin.sym} 820 930 0 1 {name=l67 lab=RSRC}
C {lab_pin.sym} 820 900 0 1 {name=l68 lab=VSS}
T {M2 unit 1 of 8, around M1} 890 890 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 700 0 0 {name=M2T2 l=2u w=40u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 670 0 1 {name=l69 lab=VBP}
C {lab_pin.sym} 1380 700 0 0 {name=l70 lab=NG}
C {lab_pin.sym} 1420 730 0 1 {name=l71 lab=NMID2_2}
C {lab_pin.sym} 1420 700 0 1 {name=l72 lab=VSS}
T {upper half of M2 unit 2} 1490 690 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 900 0 0 {name=M2B2 l=4u w=10u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 870 0 1 {name=l73 lab=NMID2_2}
C {lab_pin.sym} 1380 900 0 0 {name=l74 lab=NG}
C {lab_pin.sym} 1420 930 0 1 {name=l75 lab=RSRC}
C {lab_pin.sym} 1420 900 0 1 {name=l76 lab=VSS}
T {M2 unit 2 of 8, around M1} 1490 890 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 700 0 0 {name=M2T3 l=2u w=40u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 670 0 1 {name=l77 lab=VBP}
C {lab_pin.sym} 1980 700 0 0 {name=l78 lab=NG}
C {lab_pin.sym} 2020 730 0 1 {name=l79 lab=NMID2_3}
C {lab_pin.sym} 2020 700 0 1 {name=l80 lab=VSS}
T {upper half of M2 unit 3} 2090 690 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 900 0 0 {name=M2B3 l=4u w=10u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 870 0 1 {name=l81 lab=NMID2_3}
C {lab_pin.sym} 1980 900 0 0 {name=l82 lab=NG}
C {lab_pin.sym} 2020 930 0 1 {name=l83 lab=RSRC}
C {lab_pin.sym} 2020 900 0 1 {name=l84 lab=VSS}
T {M2 unit 3 of 8, around M1} 2090 890 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2600 700 0 0 {name=M2T4 l=2u w=40u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2620 670 0 1 {name=l85 lab=VBP}
C {lab_pin.sym} 2580 700 0 0 {name=l86 lab=NG}
C {lab_pin.sym} 2620 730 0 1 {name=l87 lab=NMID2_4}
C {lab_pin.sym} 2620 700 0 1 {name=l88 lab=VSS}
T {upper half of M2 unit 4} 2690 690 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2600 900 0 0 {name=M2B4 l=4u w=10u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2620 870 0 1 {name=l89 lab=NMID2_4}
C {lab_pin.sym} 2580 900 0 0 {name=l90 lab=NG}
C {lab_pin.sym} 2620 930 0 1 {name=l91 lab=RSRC}
C {lab_pin.sym} 2620 900 0 1 {name=l92 lab=VSS}
T {M2 unit 4 of 8, around M1} 2690 890 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 1200 0 0 {name=M2T5 l=2u w=40u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 1170 0 1 {name=l93 lab=VBP}
C {lab_pin.sym} 780 1200 0 0 {name=l94 lab=NG}
C {lab_pin.sym} 820 1230 0 1 {name=l95 lab=NMID2_5}
C {lab_pin.sym} 820 1200 0 1 {name=l96 lab=VSS}
T {upper half of M2 unit 5} 890 1190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 1400 0 0 {name=M2B5 l=4u w=10u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 1370 0 1 {name=l97 lab=NMID2_5}
C {lab_pin.sym} 780 1400 0 0 {name=l98 lab=NG}
C {lab_pin.sym} 820 1430 0 1 {name=l99 lab=RSRC}
C {lab_pin.sym} 820 1400 0 1 {name=l100 lab=VSS}
T {M2 unit 5 of 8, around M1} 890 1390 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 1200 0 0 {name=M2T6 l=2u w=40u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 1170 0 1 {name=l101 lab=VBP}
C {lab_pin.sym} 1380 1200 0 0 {name=l102 lab=NG}
C {lab_pin.sym} 1420 1230 0 1 {name=l103 lab=NMID2_6}
C {lab_pin.sym} 1420 1200 0 1 {name=l104 lab=VSS}
T {upper half of M2 unit 6} 1490 1190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 1400 0 0 {name=M2B6 l=4u w=10u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 1370 0 1 {name=l105 lab=NMID2_6}
C {lab_pin.sym} 1380 1400 0 0 {name=l106 lab=NG}
C {lab_pin.sym} 1420 1430 0 1 {name=l107 lab=RSRC}
C {lab_pin.sym} 1420 1400 0 1 {name=l108 lab=VSS}
T {M2 unit 6 of 8, around M1} 1490 1390 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 1200 0 0 {name=M2T7 l=2u w=40u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 1170 0 1 {name=l109 lab=VBP}
C {lab_pin.sym} 1980 1200 0 0 {name=l110 lab=NG}
C {lab_pin.sym} 2020 1230 0 1 {name=l111 lab=NMID2_7}
C {lab_pin.sym} 2020 1200 0 1 {name=l112 lab=VSS}
T {upper half of M2 unit 7} 2090 1190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 1400 0 0 {name=M2B7 l=4u w=10u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 1370 0 1 {name=l113 lab=NMID2_7}
C {lab_pin.sym} 1980 1400 0 0 {name=l114 lab=NG}
C {lab_pin.sym} 2020 1430 0 1 {name=l115 lab=RSRC}
C {lab_pin.sym} 2020 1400 0 1 {name=l116 lab=VSS}
T {M2 unit 7 of 8, around M1} 2090 1390 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2600 1200 0 0 {name=M2T8 l=2u w=40u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2620 1170 0 1 {name=l117 lab=VBP}
C {lab_pin.sym} 2580 1200 0 0 {name=l118 lab=NG}
C {lab_pin.sym} 2620 1230 0 1 {name=l119 lab=NMID2_8}
C {lab_pin.sym} 2620 1200 0 1 {name=l120 lab=VSS}
T {upper half of M2 unit 8} 2690 1190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2600 1400 0 0 {name=M2B8 l=4u w=10u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2620 1370 0 1 {name=l121 lab=NMID2_8}
C {lab_pin.sym} 2580 1400 0 0 {name=l122 lab=NG}
C {lab_pin.sym} 2620 1430 0 1 {name=l123 lab=RSRC}
C {lab_pin.sym} 2620 1400 0 1 {name=l124 lab=VSS}
T {M2 unit 8 of 8, around M1} 2690 1390 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 1400 0 0 {name=MNB l=4u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 1370 0 1 {name=l125 lab=VBPC}
C {lab_pin.sym} 180 1400 0 0 {name=l126 lab=NG}
C {lab_pin.sym} 220 1430 0 1 {name=l127 lab=VSS}
C {lab_pin.sym} 220 1400 0 1 {name=l128 lab=VSS}
T {about 0.1 uA for the cascode bias} 290 1390 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 200 1900 0 0 {name=RF1 w=0.5e-6 l=3.6e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 200 1870 0 1 {name=l129 lab=RSRC}
C {lab_pin.sym} 200 1930 0 1 {name=l130 lab=NF1}
T {fixed part} 230 1940 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 500 1900 0 0 {name=RF2 w=0.5e-6 l=3.6e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 500 1870 0 1 {name=l131 lab=NF1}
C {lab_pin.sym} 500 1930 0 1 {name=l132 lab=NF2}
T {fixed part} 530 1940 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 800 1900 0 0 {name=RF3 w=0.5e-6 l=3.6e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 800 1870 0 1 {name=l133 lab=NF2}
C {lab_pin.sym} 800 1930 0 1 {name=l134 lab=NF3}
T {fixed part} 830 1940 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1100 1900 0 0 {name=RF4 w=0.5e-6 l=3.6e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1100 1870 0 1 {name=l135 lab=NF3}
C {lab_pin.sym} 1100 1930 0 1 {name=l136 lab=NF4}
T {fixed part} 1130 1940 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1400 1900 0 0 {name=RF5 w=0.5e-6 l=3.6e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1400 1870 0 1 {name=l137 lab=NF4}
C {lab_pin.sym} 1400 1930 0 1 {name=l138 lab=NF5}
T {fixed part} 1430 1940 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1700 1900 0 0 {name=RF6 w=0.5e-6 l=3.6e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1700 1870 0 1 {name=l139 lab=NF5}
C {lab_pin.sym} 1700 1930 0 1 {name=l140 lab=NF6}
T {fixed part} 1730 1940 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2000 1900 0 0 {name=RF7 w=0.5e-6 l=3.6e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2000 1870 0 1 {name=l141 lab=NF6}
C {lab_pin.sym} 2000 1930 0 1 {name=l142 lab=NF7}
T {fixed part} 2030 1940 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2300 1900 0 0 {name=RF8 w=0.5e-6 l=3.6e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2300 1870 0 1 {name=l143 lab=NF7}
C {lab_pin.sym} 2300 1930 0 1 {name=l144 lab=NF8}
T {fixed part} 2330 1940 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2600 1900 0 0 {name=RF9 w=0.5e-6 l=3.6e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2600 1870 0 1 {name=l145 lab=NF8}
C {lab_pin.sym} 2600 1930 0 1 {name=l146 lab=NF9}
T {fixed part} 2630 1940 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2900 1900 0 0 {name=RF10 w=0.5e-6 l=3.6e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2900 1870 0 1 {name=l147 lab=NF9}
C {lab_pin.sym} 2900 1930 0 1 {name=l148 lab=NF10}
T {fixed part} 2930 1940 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 3200 1900 0 0 {name=RF11 w=0.5e-6 l=3.6e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 3200 1870 0 1 {name=l149 lab=NF10}
C {lab_pin.sym} 3200 1930 0 1 {name=l150 lab=NF11}
T {fixed part} 3230 1940 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 3500 1900 0 0 {name=RF12 w=0.5e-6 l=3.6e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 3500 1870 0 1 {name=l151 lab=NF11}
C {lab_pin.sym} 3500 1930 0 1 {name=l152 lab=NF12}
T {fixed part} 3530 1940 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 3800 1900 0 0 {name=RF13 w=0.5e-6 l=3.6e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 3800 1870 0 1 {name=l153 lab=NF12}
C {lab_pin.sym} 3800 1930 0 1 {name=l154 lab=NF13}
T {fixed part} 3830 1940 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 4100 1900 0 0 {name=RF14 w=0.5e-6 l=3.6e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 4100 1870 0 1 {name=l155 lab=NF13}
C {lab_pin.sym} 4100 1930 0 1 {name=l156 lab=NF14}
T {fixed part} 4130 1940 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 200 2200 0 0 {name=RF15 w=0.5e-6 l=3.6e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 200 2170 0 1 {name=l157 lab=NF14}
C {lab_pin.sym} 200 2230 0 1 {name=l158 lab=NF15}
T {fixed part} 230 2240 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 500 2200 0 0 {name=RF16 w=0.5e-6 l=3.6e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 500 2170 0 1 {name=l159 lab=NF15}
C {lab_pin.sym} 500 2230 0 1 {name=l160 lab=NF16}
T {fixed part} 530 2240 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 800 2200 0 0 {name=RF17 w=0.5e-6 l=3.6e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 800 2170 0 1 {name=l161 lab=NF16}
C {lab_pin.sym} 800 2230 0 1 {name=l162 lab=NF17}
T {fixed part} 830 2240 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1100 2200 0 0 {name=RF18 w=0.5e-6 l=3.6e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1100 2170 0 1 {name=l163 lab=NF17}
C {lab_pin.sym} 1100 2230 0 1 {name=l164 lab=NF18}
T {fixed part} 1130 2240 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1400 2200 0 0 {name=RF19 w=0.5e-6 l=3.6e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1400 2170 0 1 {name=l165 lab=NF18}
C {lab_pin.sym} 1400 2230 0 1 {name=l166 lab=NF19}
T {fixed part} 1430 2240 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1700 2200 0 0 {name=RF20 w=0.5e-6 l=3.6e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1700 2170 0 1 {name=l167 lab=NF19}
C {lab_pin.sym} 1700 2230 0 1 {name=l168 lab=NF20}
T {fixed part} 1730 2240 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2000 2200 0 0 {name=RF21 w=0.5e-6 l=3.6e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2000 2170 0 1 {name=l169 lab=NF20}
C {lab_pin.sym} 2000 2230 0 1 {name=l170 lab=NF21}
T {fixed part} 2030 2240 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2300 2200 0 0 {name=RF22 w=0.5e-6 l=3.6e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2300 2170 0 1 {name=l171 lab=NF21}
C {lab_pin.sym} 2300 2230 0 1 {name=l172 lab=NF22}
T {fixed part} 2330 2240 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2600 2200 0 0 {name=RF23 w=0.5e-6 l=3.6e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2600 2170 0 1 {name=l173 lab=NF22}
C {lab_pin.sym} 2600 2230 0 1 {name=l174 lab=NF23}
T {fixed part} 2630 2240 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2900 2200 0 0 {name=RF24 w=0.5e-6 l=3.6e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2900 2170 0 1 {name=l175 lab=NF23}
C {lab_pin.sym} 2900 2230 0 1 {name=l176 lab=NF24}
T {fixed part} 2930 2240 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 3200 2200 0 0 {name=RF25 w=0.5e-6 l=3.6e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 3200 2170 0 1 {name=l177 lab=NF24}
C {lab_pin.sym} 3200 2230 0 1 {name=l178 lab=NF25}
T {fixed part} 3230 2240 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 3500 2200 0 0 {name=RF26 w=0.5e-6 l=3.6e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 3500 2170 0 1 {name=l179 lab=NF25}
C {lab_pin.sym} 3500 2230 0 1 {name=l180 lab=NF26}
T {fixed part} 3530 2240 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 3800 2200 0 0 {name=RF27 w=0.5e-6 l=3.6e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 3800 2170 0 1 {name=l181 lab=NF26}
C {lab_pin.sym} 3800 2230 0 1 {name=l182 lab=NF27}
T {fixed part} 3830 2240 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 4100 2200 0 0 {name=RF28 w=0.5e-6 l=3.6e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 4100 2170 0 1 {name=l183 lab=NF27}
C {lab_pin.sym} 4100 2230 0 1 {name=l184 lab=RT8}
T {fixed part} 4130 2240 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 200 2500 0 0 {name=R8A w=0.5e-6 l=3.6e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 200 2470 0 1 {name=l185 lab=RT8}
C {lab_pin.sym} 200 2530 0 1 {name=l186 lab=N8_1}
T {trim bit 3} 230 2540 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 500 2500 0 0 {name=R8B w=0.5e-6 l=3.6e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 500 2470 0 1 {name=l187 lab=N8_1}
C {lab_pin.sym} 500 2530 0 1 {name=l188 lab=N8_2}
T {trim bit 3} 530 2540 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 800 2500 0 0 {name=R8C w=0.5e-6 l=3.6e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 800 2470 0 1 {name=l189 lab=N8_2}
C {lab_pin.sym} 800 2530 0 1 {name=l190 lab=N8_3}
T {trim bit 3} 830 2540 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1100 2500 0 0 {name=R8D w=0.5e-6 l=3.6e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1100 2470 0 1 {name=l191 lab=N8_3}
C {lab_pin.sym} 1100 2530 0 1 {name=l192 lab=N8_4}
T {trim bit 3} 1130 2540 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1400 2500 0 0 {name=R8E w=0.5e-6 l=3.6e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1400 2470 0 1 {name=l193 lab=N8_4}
C {lab_pin.sym} 1400 2530 0 1 {name=l194 lab=N8_5}
T {trim bit 3} 1430 2540 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1700 2500 0 0 {name=R8F w=0.5e-6 l=3.6e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1700 2470 0 1 {name=l195 lab=N8_5}
C {lab_pin.sym} 1700 2530 0 1 {name=l196 lab=N8_6}
T {trim bit 3} 1730 2540 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2000 2500 0 0 {name=R8G w=0.5e-6 l=3.6e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2000 2470 0 1 {name=l197 lab=N8_6}
C {lab_pin.sym} 2000 2530 0 1 {name=l198 lab=N8_7}
T {trim bit 3} 2030 2540 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2300 2500 0 0 {name=R8H w=0.5e-6 l=3.6e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2300 2470 0 1 {name=l199 lab=N8_7}
C {lab_pin.sym} 2300 2530 0 1 {name=l200 lab=RT4}
T {trim bit 3} 2330 2540 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 200 2800 0 0 {name=R4A w=0.5e-6 l=3.6e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 200 2770 0 1 {name=l201 lab=RT4}
C {lab_pin.sym} 200 2830 0 1 {name=l202 lab=N4_1}
T {trim bit 2} 230 2840 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 500 2800 0 0 {name=R4B w=0.5e-6 l=3.6e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 500 2770 0 1 {name=l203 lab=N4_1}
C {lab_pin.sym} 500 2830 0 1 {name=l204 lab=N4_2}
T {trim bit 2} 530 2840 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 800 2800 0 0 {name=R4C w=0.5e-6 l=3.6e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 800 2770 0 1 {name=l205 lab=N4_2}
C {lab_pin.sym} 800 2830 0 1 {name=l206 lab=N4_3}
T {trim bit 2} 830 2840 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1100 2800 0 0 {name=R4D w=0.5e-6 l=3.6e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1100 2770 0 1 {name=l207 lab=N4_3}
C {lab_pin.sym} 1100 2830 0 1 {name=l208 lab=RT2}
T {trim bit 2} 1130 2840 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 200 3100 0 0 {name=R2A w=0.5e-6 l=3.6e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 200 3070 0 1 {name=l209 lab=RT2}
C {lab_pin.sym} 200 3130 0 1 {name=l210 lab=N2_1}
T {trim bit 1} 230 3140 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 500 3100 0 0 {name=R2B w=0.5e-6 l=3.6e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 500 3070 0 1 {name=l211 lab=N2_1}
C {lab_pin.sym} 500 3130 0 1 {name=l212 lab=RT1}
T {trim bit 1} 530 3140 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 200 3400 0 0 {name=R1 w=0.5e-6 l=3.6e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 200 3370 0 1 {name=l213 lab=RT1}
C {lab_pin.sym} 200 3430 0 1 {name=l214 lab=VSS}
T {trim bit 0, one unit, about 3%} 230 3440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 3800 0 0 {name=MS8 l=0.13u w=5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 3770 0 1 {name=l215 lab=RT8}
C {lab_pin.sym} 180 3800 0 0 {name=l216 lab=TRIM3}
C {lab_pin.sym} 220 3830 0 1 {name=l217 lab=RT4}
C {lab_pin.sym} 220 3800 0 1 {name=l218 lab=VSS}
T {shorts R8, Ron well below one unit} 290 3790 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 3800 0 0 {name=MS4 l=0.13u w=5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 3770 0 1 {name=l219 lab=RT4}
C {lab_pin.sym} 780 3800 0 0 {name=l220 lab=TRIM2}
C {lab_pin.sym} 820 3830 0 1 {name=l221 lab=RT2}
C {lab_pin.sym} 820 3800 0 1 {name=l222 lab=VSS}
T {shorts R4} 890 3790 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 3800 0 0 {name=MS2 l=0.13u w=5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 3770 0 1 {name=l223 lab=RT2}
C {lab_pin.sym} 1380 3800 0 0 {name=l224 lab=TRIM1}
C {lab_pin.sym} 1420 3830 0 1 {name=l225 lab=RT1}
C {lab_pin.sym} 1420 3800 0 1 {name=l226 lab=VSS}
T {shorts R2} 1490 3790 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 3800 0 0 {name=MS1 l=0.13u w=5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 3770 0 1 {name=l227 lab=RT1}
C {lab_pin.sym} 1980 3800 0 0 {name=l228 lab=TRIM0}
C {lab_pin.sym} 2020 3830 0 1 {name=l229 lab=VSS}
C {lab_pin.sym} 2020 3800 0 1 {name=l230 lab=VSS}
T {shorts R1} 2090 3790 0 0 0.2 0.2 {}
