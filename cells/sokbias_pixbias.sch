v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {------------------------------------------------------------------------
sokbias_pixbias.sch   diode loads of one pixel
------------------------------------------------------------------------} -400 -900 0 0 0.4 0.4 {}
C {iopin.sym} -400 -700 0 0 {name=p1 lab=VDD}
C {iopin.sym} -400 -670 0 0 {name=p2 lab=VSS}
C {iopin.sym} -400 -640 0 0 {name=p3 lab=PS}
C {iopin.sym} -400 -610 0 0 {name=p4 lab=PL}
C {iopin.sym} -400 -580 0 0 {name=p5 lab=NL}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=M1 l=20u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 30 0 1 {name=l1 lab=PS}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=PS}
C {lab_pin.sym} 20 -30 0 1 {name=l3 lab=VDD}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=VDD}
T {partner of the F load, 40 um2 for 1.2% pair match} 90 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 0 0 0 {name=M2 l=10u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 30 0 1 {name=l5 lab=PL}
C {lab_pin.sym} 380 0 0 0 {name=l6 lab=PL}
C {lab_pin.sym} 420 -30 0 1 {name=l7 lab=VDD}
C {lab_pin.sym} 420 0 0 1 {name=l8 lab=VDD}
T {partner of the F' load} 490 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 0 0 0 {name=M3 l=80u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 -30 0 1 {name=l9 lab=NL}
C {lab_pin.sym} 780 0 0 0 {name=l10 lab=NL}
C {lab_pin.sym} 820 30 0 1 {name=l11 lab=VSS}
C {lab_pin.sym} 820 0 0 1 {name=l12 lab=VSS}
T {partner of the R load, long against nMOS DIBL, 80 um2 for the T window} 890 -10 0 0 0.2 0.2 {}
