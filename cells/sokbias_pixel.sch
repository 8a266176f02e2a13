v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {------------------------------------------------------------------------
sokbias_pixel.sch   motion pixel with delay filters F, F' and R
------------------------------------------------------------------------} -400 -900 0 0 0.4 0.4 {}
C {iopin.sym} -400 -700 0 0 {name=p1 lab=VDD}
C {iopin.sym} -400 -670 0 0 {name=p2 lab=VSS}
C {iopin.sym} -400 -640 0 0 {name=p3 lab=PD}
C {iopin.sym} -400 -610 0 0 {name=p4 lab=VPS}
C {iopin.sym} -400 -580 0 0 {name=p5 lab=VPL}
C {iopin.sym} -400 -550 0 0 {name=p6 lab=VN}
C {iopin.sym} -400 -520 0 0 {name=p7 lab=FPN}
C {iopin.sym} -400 -490 0 0 {name=p8 lab=FP}
C {iopin.sym} -400 -460 0 0 {name=p9 lab=DIR}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=M1 l=16u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=PD}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=PD}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=VSS}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=VSS}
T {photodiode load, W/L=1/40 lifts dark PD, 6.4 um2 for the k_F threshold spread, more would close the T window} 90 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 0 0 0 {name=M2 l=16u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 -30 0 1 {name=l5 lab=F}
C {lab_pin.sym} 380 0 0 0 {name=l6 lab=PD}
C {lab_pin.sym} 420 30 0 1 {name=l7 lab=VSS}
C {lab_pin.sym} 420 0 0 1 {name=l8 lab=VSS}
T {F stage, ratio 1, same unit as M1} 490 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 0 0 0 {name=M3 l=10u w=0.25u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 -30 0 1 {name=l9 lab=FP}
C {lab_pin.sym} 780 0 0 0 {name=l10 lab=PD}
C {lab_pin.sym} 820 30 0 1 {name=l11 lab=VSS}
C {lab_pin.sym} 820 0 0 1 {name=l12 lab=VSS}
T {F' stage, ratio 2 with M4, small to keep the gate off PD} 890 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 0 0 0 {name=M4 l=10u w=0.25u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 -30 0 1 {name=l13 lab=FP}
C {lab_pin.sym} 1180 0 0 0 {name=l14 lab=PD}
C {lab_pin.sym} 1220 30 0 1 {name=l15 lab=VSS}
C {lab_pin.sym} 1220 0 0 1 {name=l16 lab=VSS}
T {F' stage, separate unit} 1290 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 -200 0 0 {name=M5 l=20u w=2.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 -170 0 1 {name=l17 lab=F}
C {lab_pin.sym} 380 -200 0 0 {name=l18 lab=VPS}
C {lab_pin.sym} 420 -230 0 1 {name=l19 lab=VDD}
C {lab_pin.sym} 420 -200 0 1 {name=l20 lab=VDD}
T {F load, 1.2 times the PS diode, centres the 1 us and 4 us delays} 490 -210 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 -200 0 0 {name=M6 l=10u w=5.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 -170 0 1 {name=l21 lab=FP}
C {lab_pin.sym} 780 -200 0 0 {name=l22 lab=VPL}
C {lab_pin.sym} 820 -230 0 1 {name=l23 lab=VDD}
C {lab_pin.sym} 820 -200 0 1 {name=l24 lab=VDD}
T {F' load, 2.7 times the PL diode: F' recovers before F on light-off} 890 -210 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 -200 0 0 {name=M7 l=0.5u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 -170 0 1 {name=l25 lab=R}
C {lab_pin.sym} 1580 -200 0 0 {name=l26 lab=SWG}
C {lab_pin.sym} 1620 -230 0 1 {name=l27 lab=VDD}
C {lab_pin.sym} 1620 -200 0 1 {name=l28 lab=VDD}
T {R switch, on in the dark} 1690 -210 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 0 0 0 {name=M8 l=80u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 -30 0 1 {name=l29 lab=R}
C {lab_pin.sym} 1580 0 0 0 {name=l30 lab=VN}
C {lab_pin.sym} 1620 30 0 1 {name=l31 lab=VSS}
C {lab_pin.sym} 1620 0 0 1 {name=l32 lab=VSS}
T {R load, 80 um2 matched to the NL diode} 1690 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 400 200 0 0 {name=C1 model=cap_cmim w=3u l=3u m=1 spiceprefix=X}
C {lab_pin.sym} 400 170 0 1 {name=l37 lab=F}
C {lab_pin.sym} 400 230 0 1 {name=l38 lab=VSS}
T {sets I_ps for 1 us and the F lag behind F' on light-on} 490 190 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1600 200 0 0 {name=C3 model=cap_cmim w=5.8u l=5.8u m=1 spiceprefix=X}
C {lab_pin.sym} 1600 170 0 1 {name=l41 lab=R}
C {lab_pin.sym} 1600 230 0 1 {name=l42 lab=VSS}
T {R node, holds R 470 ns behind F at ff_hot} 1690 190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 500 0 0 {name=MI1P l=4u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 530 0 1 {name=l43 lab=FB}
C {lab_pin.sym} -20 500 0 0 {name=l44 lab=F}
C {lab_pin.sym} 20 470 0 1 {name=l45 lab=VDD}
C {lab_pin.sym} 20 500 0 1 {name=l46 lab=VDD}
T {long pMOS sets the trip} 90 490 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 620 0 0 {name=MI1N l=1u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 590 0 1 {name=l47 lab=FB}
C {lab_pin.sym} -20 620 0 0 {name=l48 lab=F}
C {lab_pin.sym} 20 650 0 1 {name=l49 lab=FB_S}
C {lab_pin.sym} 20 620 0 1 {name=l50 lab=VSS}
T {switch} 90 610 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 740 0 0 {name=MI1S l=15u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 710 0 1 {name=l51 lab=FB_S}
C {lab_pin.sym} -20 740 0 0 {name=l52 lab=VN}
C {lab_pin.sym} 20 770 0 1 {name=l53 lab=VSS}
C {lab_pin.sym} 20 740 0 1 {name=l54 lab=VSS}
T {4x foot on VN, fast starved fall, crowbar under 0.1 uA} 90 730 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 500 0 0 {name=MI2P l=1u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 530 0 1 {name=l55 lab=FPB}
C {lab_pin.sym} 380 500 0 0 {name=l56 lab=FP}
C {lab_pin.sym} 420 470 0 1 {name=l57 lab=VDD}
C {lab_pin.sym} 420 500 0 1 {name=l58 lab=VDD}
T {stronger pMOS lifts the trip, S leads T} 490 490 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 620 0 0 {name=MI2N l=1u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 590 0 1 {name=l59 lab=FPB}
C {lab_pin.sym} 380 620 0 0 {name=l60 lab=FP}
C {lab_pin.sym} 420 650 0 1 {name=l61 lab=FPB_S}
C {lab_pin.sym} 420 620 0 1 {name=l62 lab=VSS}
T {switch} 490 610 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 740 0 0 {name=MI2S l=15u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 710 0 1 {name=l63 lab=FPB_S}
C {lab_pin.sym} 380 740 0 0 {name=l64 lab=VN}
C {lab_pin.sym} 420 770 0 1 {name=l65 lab=VSS}
C {lab_pin.sym} 420 740 0 1 {name=l66 lab=VSS}
T {4x foot on VN, fast starved fall, crowbar under 0.1 uA} 490 730 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 500 0 0 {name=MI3P l=4u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 530 0 1 {name=l67 lab=RB}
C {lab_pin.sym} 780 500 0 0 {name=l68 lab=R}
C {lab_pin.sym} 820 470 0 1 {name=l69 lab=VDD}
C {lab_pin.sym} 820 500 0 1 {name=l70 lab=VDD}
T {inverter on R} 890 490 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 620 0 0 {name=MI3N l=1u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 590 0 1 {name=l71 lab=RB}
C {lab_pin.sym} 780 620 0 0 {name=l72 lab=R}
C {lab_pin.sym} 820 650 0 1 {name=l73 lab=RB_S}
C {lab_pin.sym} 820 620 0 1 {name=l74 lab=VSS}
T {switch} 890 610 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 740 0 0 {name=MI3S l=15u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 710 0 1 {name=l75 lab=RB_S}
C {lab_pin.sym} 780 740 0 0 {name=l76 lab=VN}
C {lab_pin.sym} 820 770 0 1 {name=l77 lab=VSS}
C {lab_pin.sym} 820 740 0 1 {name=l78 lab=VSS}
T {4x foot on VN, fast starved fall, crowbar under 0.1 uA} 890 730 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 500 0 0 {name=MI4P l=1u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 530 0 1 {name=l79 lab=FPNB}
C {lab_pin.sym} 1180 500 0 0 {name=l80 lab=FPN}
C {lab_pin.sym} 1220 470 0 1 {name=l81 lab=VDD}
C {lab_pin.sym} 1220 500 0 1 {name=l82 lab=VDD}
T {inverter on the neighbour F'} 1290 490 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 620 0 0 {name=MI4N l=1u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 590 0 1 {name=l83 lab=FPNB}
C {lab_pin.sym} 1180 620 0 0 {name=l84 lab=FPN}
C {lab_pin.sym} 1220 650 0 1 {name=l85 lab=FPNB_S}
C {lab_pin.sym} 1220 620 0 1 {name=l86 lab=VSS}
T {switch} 1290 610 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 740 0 0 {name=MI4S l=15u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 710 0 1 {name=l87 lab=FPNB_S}
C {lab_pin.sym} 1180 740 0 0 {name=l88 lab=VN}
C {lab_pin.sym} 1220 770 0 1 {name=l89 lab=VSS}
C {lab_pin.sym} 1220 740 0 1 {name=l90 lab=VSS}
T {4x foot on VN, fast starved fall, crowbar under 0.1 uA} 1290 730 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 500 0 0 {name=MD1 l=1u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 530 0 1 {name=l91 lab=VDD}
C {lab_pin.sym} 1580 500 0 0 {name=l92 lab=F}
C {lab_pin.sym} 1620 470 0 1 {name=l93 lab=VDD}
C {lab_pin.sym} 1620 500 0 1 {name=l94 lab=VDD}
T {dummy gate, matches the neighbour load on F'} 1690 490 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 620 0 0 {name=MD2 l=1u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 590 0 1 {name=l95 lab=VSS}
C {lab_pin.sym} 1580 620 0 0 {name=l96 lab=F}
C {lab_pin.sym} 1620 650 0 1 {name=l97 lab=VSS}
C {lab_pin.sym} 1620 620 0 1 {name=l98 lab=VSS}
T {dummy gate, passes no current} 1690 610 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 900 0 0 {name=MA1P l=1u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 870 0 1 {name=l201 lab=VDD}
C {lab_pin.sym} -20 900 0 0 {name=l202 lab=FB}
C {lab_pin.sym} 20 930 0 1 {name=l203 lab=FBI}
C {lab_pin.sym} 20 900 0 1 {name=l204 lab=VDD}
T {restoring stage, trip near mid-rail} 90 890 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1020 0 0 {name=MA1N l=1u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 990 0 1 {name=l205 lab=FBI}
C {lab_pin.sym} -20 1020 0 0 {name=l206 lab=FB}
C {lab_pin.sym} 20 1050 0 1 {name=l207 lab=VSS}
C {lab_pin.sym} 20 1020 0 1 {name=l208 lab=VSS}
T {small gate keeps the starved node fast} 90 1010 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1150 0 0 {name=MB1P l=2u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1120 0 1 {name=l209 lab=VDD}
C {lab_pin.sym} -20 1150 0 0 {name=l210 lab=FBI}
C {lab_pin.sym} 20 1180 0 1 {name=l211 lab=FBR}
C {lab_pin.sym} 20 1150 0 1 {name=l212 lab=VDD}
T {restored edge into the kit gate, L=2u holds it at 2 to 10 ns} 90 1140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1270 0 0 {name=MB1N l=2u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1240 0 1 {name=l213 lab=FBR}
C {lab_pin.sym} -20 1270 0 0 {name=l214 lab=FBI}
C {lab_pin.sym} 20 1300 0 1 {name=l215 lab=VSS}
C {lab_pin.sym} 20 1270 0 1 {name=l216 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 900 0 0 {name=MA2P l=1u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 870 0 1 {name=l217 lab=VDD}
C {lab_pin.sym} 380 900 0 0 {name=l218 lab=FPB}
C {lab_pin.sym} 420 930 0 1 {name=l219 lab=FPBI}
C {lab_pin.sym} 420 900 0 1 {name=l220 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 1020 0 0 {name=MA2N l=1u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 990 0 1 {name=l221 lab=FPBI}
C {lab_pin.sym} 380 1020 0 0 {name=l222 lab=FPB}
C {lab_pin.sym} 420 1050 0 1 {name=l223 lab=VSS}
C {lab_pin.sym} 420 1020 0 1 {name=l224 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 1150 0 0 {name=MB2P l=2u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 1120 0 1 {name=l225 lab=VDD}
C {lab_pin.sym} 380 1150 0 0 {name=l226 lab=FPBI}
C {lab_pin.sym} 420 1180 0 1 {name=l227 lab=FPBR}
C {lab_pin.sym} 420 1150 0 1 {name=l228 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 1270 0 0 {name=MB2N l=2u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 1240 0 1 {name=l229 lab=FPBR}
C {lab_pin.sym} 380 1270 0 0 {name=l230 lab=FPBI}
C {lab_pin.sym} 420 1300 0 1 {name=l231 lab=VSS}
C {lab_pin.sym} 420 1270 0 1 {name=l232 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 900 0 0 {name=MA3P l=1u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 870 0 1 {name=l233 lab=VDD}
C {lab_pin.sym} 780 900 0 0 {name=l234 lab=RB}
C {lab_pin.sym} 820 930 0 1 {name=l235 lab=RBI}
C {lab_pin.sym} 820 900 0 1 {name=l236 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 1020 0 0 {name=MA3N l=1u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 990 0 1 {name=l237 lab=RBI}
C {lab_pin.sym} 780 1020 0 0 {name=l238 lab=RB}
C {lab_pin.sym} 820 1050 0 1 {name=l239 lab=VSS}
C {lab_pin.sym} 820 1020 0 1 {name=l240 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 1150 0 0 {name=MB3P l=2u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 1120 0 1 {name=l241 lab=VDD}
C {lab_pin.sym} 780 1150 0 0 {name=l242 lab=RBI}
C {lab_pin.sym} 820 1180 0 1 {name=l243 lab=RBR}
C {lab_pin.sym} 820 1150 0 1 {name=l244 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 1270 0 0 {name=MB3N l=2u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 1240 0 1 {name=l245 lab=RBR}
C {lab_pin.sym} 780 1270 0 0 {name=l246 lab=RBI}
C {lab_pin.sym} 820 1300 0 1 {name=l247 lab=VSS}
C {lab_pin.sym} 820 1270 0 1 {name=l248 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 900 0 0 {name=MA4P l=1u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 870 0 1 {name=l249 lab=VDD}
C {lab_pin.sym} 1180 900 0 0 {name=l250 lab=FPNB}
C {lab_pin.sym} 1220 930 0 1 {name=l251 lab=FPNBI}
C {lab_pin.sym} 1220 900 0 1 {name=l252 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 1020 0 0 {name=MA4N l=1u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 990 0 1 {name=l253 lab=FPNBI}
C {lab_pin.sym} 1180 1020 0 0 {name=l254 lab=FPNB}
C {lab_pin.sym} 1220 1050 0 1 {name=l255 lab=VSS}
C {lab_pin.sym} 1220 1020 0 1 {name=l256 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 1150 0 0 {name=MB4P l=2u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 1120 0 1 {name=l257 lab=VDD}
C {lab_pin.sym} 1180 1150 0 0 {name=l258 lab=FPNBI}
C {lab_pin.sym} 1220 1180 0 1 {name=l259 lab=FPNBR}
C {lab_pin.sym} 1220 1150 0 1 {name=l260 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 1270 0 0 {name=MB4N l=2u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 1240 0 1 {name=l261 lab=FPNBR}
C {lab_pin.sym} 1180 1270 0 0 {name=l262 lab=FPNBI}
C {lab_pin.sym} 1220 1300 0 1 {name=l263 lab=VSS}
C {lab_pin.sym} 1220 1270 0 1 {name=l264 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 900 0 0 {name=MSWP l=2u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 870 0 1 {name=l265 lab=VDD}
C {lab_pin.sym} 1580 900 0 0 {name=l266 lab=FPBI}
C {lab_pin.sym} 1620 930 0 1 {name=l267 lab=SWG}
C {lab_pin.sym} 1620 900 0 1 {name=l268 lab=VDD}
T {R switch drive, its own stage so that FPBR and FPNBR load alike} 1690 890 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 1020 0 0 {name=MSWN l=2u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 990 0 1 {name=l269 lab=SWG}
C {lab_pin.sym} 1580 1020 0 0 {name=l270 lab=FPBI}
C {lab_pin.sym} 1620 1050 0 1 {name=l271 lab=VSS}
C {lab_pin.sym} 1620 1020 0 1 {name=l272 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 900 0 0 {name=MD3P l=2u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 870 0 1 {name=l273 lab=VDD}
C {lab_pin.sym} 1980 900 0 0 {name=l274 lab=FPNBI}
C {lab_pin.sym} 2020 930 0 1 {name=l275 lab=VDD}
C {lab_pin.sym} 2020 900 0 1 {name=l276 lab=VDD}
T {dummy gate, equals the switch drive on FPBI} 2090 890 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 1020 0 0 {name=MD3N l=2u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 990 0 1 {name=l277 lab=VSS}
C {lab_pin.sym} 1980 1020 0 0 {name=l278 lab=FPNBI}
C {lab_pin.sym} 2020 1050 0 1 {name=l279 lab=VSS}
C {lab_pin.sym} 2020 1020 0 1 {name=l280 lab=VSS}
T {dummy gate, passes no current} 2090 1010 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_xor2_1.sym} 400 1500 0 0 {name=x1 VDD=VDD VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} 340 1480 0 0 {name=l99 lab=FBR}
C {lab_pin.sym} 340 1520 0 0 {name=l100 lab=RBR}
C {lab_pin.sym} 460 1500 0 1 {name=l101 lab=T}
T {T = F xor R} 490 1490 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_xor2_1.sym} 800 1500 0 0 {name=x2 VDD=VDD VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} 740 1480 0 0 {name=l102 lab=FPBR}
C {lab_pin.sym} 740 1520 0 0 {name=l103 lab=FPNBR}
C {lab_pin.sym} 860 1500 0 1 {name=l104 lab=S}
T {S = F' xor FPN} 890 1490 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_and2_1.sym} 1200 1500 0 0 {name=x3 VDD=VDD VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} 1140 1480 0 0 {name=l105 lab=T}
C {lab_pin.sym} 1140 1520 0 0 {name=l106 lab=S}
C {lab_pin.sym} 1260 1500 0 1 {name=l107 lab=DA}
T {DA = T and S, before the glitch filter} 1290 1530 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 1400 0 0 {name=MG1P l=4u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 1370 0 1 {name=l281 lab=VDD}
C {lab_pin.sym} 1580 1400 0 0 {name=l282 lab=DA}
C {lab_pin.sym} 1620 1430 0 1 {name=l283 lab=DG}
C {lab_pin.sym} 1620 1400 0 1 {name=l284 lab=VDD}
T {glitch filter: L=4u pull-up into DG passes no pulse under about 4 ns} 1690 1390 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 1520 0 0 {name=MG1N l=8u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 1490 0 1 {name=l285 lab=DG}
C {lab_pin.sym} 1580 1520 0 0 {name=l286 lab=DA}
C {lab_pin.sym} 1620 1550 0 1 {name=l287 lab=VSS}
C {lab_pin.sym} 1620 1520 0 1 {name=l288 lab=VSS}
T {L=8u pull-down, matched to the pull-up so a wide pulse keeps its width} 1690 1510 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 1520 0 0 {name=MGC l=2u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 1490 0 1 {name=l289 lab=VSS}
C {lab_pin.sym} 1980 1520 0 0 {name=l290 lab=DG}
C {lab_pin.sym} 2020 1550 0 1 {name=l291 lab=VSS}
C {lab_pin.sym} 2020 1520 0 1 {name=l292 lab=VSS}
T {gate capacitor on DG, 2 um2 sets the filter time with MG1} 2090 1510 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 1400 0 0 {name=MG2P l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2420 1370 0 1 {name=l293 lab=VDD}
C {lab_pin.sym} 2380 1400 0 0 {name=l294 lab=DG}
C {lab_pin.sym} 2420 1430 0 1 {name=l295 lab=DIR}
C {lab_pin.sym} 2420 1400 0 1 {name=l296 lab=VDD}
T {output inverter restores the edge of DIR} 2490 1390 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 1520 0 0 {name=MG2N l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2420 1490 0 1 {name=l297 lab=DIR}
C {lab_pin.sym} 2380 1520 0 0 {name=l298 lab=DG}
C {lab_pin.sym} 2420 1550 0 1 {name=l299 lab=VSS}
C {lab_pin.sym} 2420 1520 0 1 {name=l300 lab=VSS}
T {direction output} 2490 1510 0 0 0.2 0.2 {}
