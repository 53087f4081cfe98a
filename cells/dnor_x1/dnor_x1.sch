v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {dnor_x1: OUT = !(PRE & (IN | DIS)), precharged high while PRE = 0} 40 -440 0 0 0.3 0.3 {}
T {no keeper: OUT holds its 1 by charge in evaluation} 40 -410 0 0 0.25 0.25 {}
C {ipin.sym} 60 -320 0 0 {name=p1 lab=IN}
C {ipin.sym} 60 -290 0 0 {name=p2 lab=PRE}
C {ipin.sym} 60 -260 0 0 {name=p3 lab=DIS}
C {opin.sym} 160 -320 0 0 {name=p4 lab=OUT}
C {iopin.sym} 160 -290 0 0 {name=p5 lab=VDD}
C {iopin.sym} 160 -260 0 0 {name=p6 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 -300 0 0 {name=M1 l=0.13u w=0.60u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 -330 0 1 {name=l1 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 380 -300 0 0 {name=l2 sig_type=std_logic lab=PRE}
C {lab_pin.sym} 420 -270 0 1 {name=l3 sig_type=std_logic lab=OUT}
C {lab_pin.sym} 420 -300 0 1 {name=l4 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 -150 0 0 {name=M3 l=0.13u w=0.74u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 -180 0 1 {name=l5 sig_type=std_logic lab=OUT}
C {lab_pin.sym} 380 -150 0 0 {name=l6 sig_type=std_logic lab=IN}
C {lab_pin.sym} 420 -120 0 1 {name=l7 sig_type=std_logic lab=n1}
C {lab_pin.sym} 420 -150 0 1 {name=l8 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 -150 0 0 {name=M4 l=0.13u w=0.74u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 -180 0 1 {name=l9 sig_type=std_logic lab=OUT}
C {lab_pin.sym} 580 -150 0 0 {name=l10 sig_type=std_logic lab=DIS}
C {lab_pin.sym} 620 -120 0 1 {name=l11 sig_type=std_logic lab=n1}
C {lab_pin.sym} 620 -150 0 1 {name=l12 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 0 0 0 {name=M2 l=0.13u w=0.74u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 -30 0 1 {name=l13 sig_type=std_logic lab=n1}
C {lab_pin.sym} 380 0 0 0 {name=l14 sig_type=std_logic lab=PRE}
C {lab_pin.sym} 420 30 0 1 {name=l15 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 420 0 0 1 {name=l16 sig_type=std_logic lab=VSS}
