v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {------------------------------------------------------------------------
sokbias_inject.sch   switched test current into a photodiode node
------------------------------------------------------------------------} -400 -900 0 0 0.4 0.4 {}
C {iopin.sym} -400 -700 0 0 {name=p1 lab=VDD}
C {iopin.sym} -400 -670 0 0 {name=p2 lab=VSS}
C {iopin.sym} -400 -640 0 0 {name=p3 lab=VBPI}
C {iopin.sym} -400 -610 0 0 {name=p4 lab=INJ}
C {iopin.sym} -400 -580 0 0 {name=p5 lab=PD}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=MP1 l=10u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 30 0 1 {name=l1 lab=x}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=VBPI}
C {lab_pin.sym} 20 -30 0 1 {name=l3 lab=VDD}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=VDD}
T {1:1 with the VBPI diode, 100 nA} 90 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 200 0 0 {name=MN1 l=0.3u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 170 0 1 {name=l5 lab=x}
C {lab_pin.sym} -20 200 0 0 {name=l6 lab=INJ}
C {lab_pin.sym} 20 230 0 1 {name=l7 lab=PD}
C {lab_pin.sym} 20 200 0 1 {name=l8 lab=VSS}
T {switch into PD, small for a small kick} 90 190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 200 0 0 {name=MN2 l=0.3u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 170 0 1 {name=l9 lab=x}
C {lab_pin.sym} 380 200 0 0 {name=l10 lab=injb}
C {lab_pin.sym} 420 230 0 1 {name=l11 lab=VSS}
C {lab_pin.sym} 420 200 0 1 {name=l12 lab=VSS}
T {steers the current to VSS when off, so x never rises to VDD} 490 190 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 400 -100 0 0 {name=x1 VDD=VDD VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} 360 -100 0 0 {name=l13 lab=INJ}
C {lab_pin.sym} 440 -100 0 1 {name=l14 lab=injb}
T {INJ inverse for the dump switch} 490 -110 0 0 0.2 0.2 {}
