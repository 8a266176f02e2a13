v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {------------------------------------------------------------------------
sokbias_testmirror.sch   cascoded 1:1 copy of the reference to the tester pin
------------------------------------------------------------------------} -400 -900 0 0 0.4 0.4 {}
C {iopin.sym} -400 -700 0 0 {name=p1 lab=VDD}
C {iopin.sym} -400 -670 0 0 {name=p2 lab=VBP}
C {iopin.sym} -400 -640 0 0 {name=p3 lab=VBPC}
C {iopin.sym} -400 -610 0 0 {name=p4 lab=IPIN}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 0 0 0 {name=MPOA l=5u w=5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 30 0 1 {name=l1 lab=PINSRC}
C {lab_pin.sym} 180 0 0 0 {name=l2 lab=VBP}
C {lab_pin.sym} 220 -30 0 1 {name=l3 lab=VDD}
C {lab_pin.sym} 220 0 0 1 {name=l4 lab=VDD}
T {half of 50 um2, drawn as the two halves of the IOUT copy} 290 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 0 0 0 {name=MPOB l=5u w=5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 720 30 0 1 {name=l9 lab=PINSRC}
C {lab_pin.sym} 680 0 0 0 {name=l10 lab=VBP}
C {lab_pin.sym} 720 -30 0 1 {name=l11 lab=VDD}
C {lab_pin.sym} 720 0 0 1 {name=l12 lab=VDD}
T {second half} 790 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 200 0 0 {name=MCO l=1u w=20u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 230 0 1 {name=l5 lab=IPIN}
C {lab_pin.sym} 180 200 0 0 {name=l6 lab=VBPC}
C {lab_pin.sym} 220 170 0 1 {name=l7 lab=PINSRC}
C {lab_pin.sym} 220 200 0 1 {name=l8 lab=VDD}
T {cascode in weak inversion, pin up to 0.8 V, fingers as in the IOUT copy} 290 190 0 0 0.2 0.2 {}
