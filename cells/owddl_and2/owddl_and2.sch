v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {owddl_and2: YT = AT & BT, YF = AF | BF} 40 -520 0 0 0.3 0.3 {}
T {first sizes of the oWDDL search, output inverters equal on both rails} 40 -490 0 0 0.25 0.25 {}
C {ipin.sym} 60 -400 0 0 {name=p1 lab=AT}
C {ipin.sym} 60 -370 0 0 {name=p2 lab=AF}
C {ipin.sym} 60 -340 0 0 {name=p3 lab=BT}
C {ipin.sym} 60 -310 0 0 {name=p4 lab=BF}
C {opin.sym} 160 -400 0 0 {name=p5 lab=YT}
C {opin.sym} 160 -370 0 0 {name=p6 lab=YF}
C {iopin.sym} 160 -340 0 0 {name=p7 lab=VDD}
C {iopin.sym} 160 -310 0 0 {name=p8 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 -400 0 0 {name=MPAT l=0.13u w=0.92u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 -430 0 1 {name=l1 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 380 -400 0 0 {name=l2 sig_type=std_logic lab=AT}
C {lab_pin.sym} 420 -370 0 1 {name=l3 sig_type=std_logic lab=NT}
C {lab_pin.sym} 420 -400 0 1 {name=l4 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 -400 0 0 {name=MPBT l=0.13u w=0.92u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 -430 0 1 {name=l5 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 580 -400 0 0 {name=l6 sig_type=std_logic lab=BT}
C {lab_pin.sym} 620 -370 0 1 {name=l7 sig_type=std_logic lab=NT}
C {lab_pin.sym} 620 -400 0 1 {name=l8 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 -250 0 0 {name=MNAT l=0.13u w=0.52u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 -280 0 1 {name=l9 sig_type=std_logic lab=NT}
C {lab_pin.sym} 380 -250 0 0 {name=l10 sig_type=std_logic lab=AT}
C {lab_pin.sym} 420 -220 0 1 {name=l11 sig_type=std_logic lab=ST}
C {lab_pin.sym} 420 -250 0 1 {name=l12 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 -250 0 0 {name=MNBT l=0.13u w=0.52u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 -280 0 1 {name=l13 sig_type=std_logic lab=ST}
C {lab_pin.sym} 580 -250 0 0 {name=l14 sig_type=std_logic lab=BT}
C {lab_pin.sym} 620 -220 0 1 {name=l15 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 620 -250 0 1 {name=l16 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 -400 0 0 {name=MPIT l=0.13u w=1.18u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 -430 0 1 {name=l17 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 780 -400 0 0 {name=l18 sig_type=std_logic lab=NT}
C {lab_pin.sym} 820 -370 0 1 {name=l19 sig_type=std_logic lab=YT}
C {lab_pin.sym} 820 -400 0 1 {name=l20 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 -250 0 0 {name=MNIT l=0.13u w=0.78u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 -280 0 1 {name=l21 sig_type=std_logic lab=YT}
C {lab_pin.sym} 780 -250 0 0 {name=l22 sig_type=std_logic lab=NT}
C {lab_pin.sym} 820 -220 0 1 {name=l23 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 820 -250 0 1 {name=l24 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 -50 0 0 {name=MPAF l=0.13u w=1.03u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 -80 0 1 {name=l25 sig_type=std_logic lab=SF}
C {lab_pin.sym} 380 -50 0 0 {name=l26 sig_type=std_logic lab=AF}
C {lab_pin.sym} 420 -20 0 1 {name=l27 sig_type=std_logic lab=NF}
C {lab_pin.sym} 420 -50 0 1 {name=l28 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 -50 0 0 {name=MPBF l=0.13u w=1.01u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 -80 0 1 {name=l29 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 580 -50 0 0 {name=l30 sig_type=std_logic lab=BF}
C {lab_pin.sym} 620 -20 0 1 {name=l31 sig_type=std_logic lab=SF}
C {lab_pin.sym} 620 -50 0 1 {name=l32 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 100 0 0 {name=MNAF l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 70 0 1 {name=l33 sig_type=std_logic lab=NF}
C {lab_pin.sym} 380 100 0 0 {name=l34 sig_type=std_logic lab=AF}
C {lab_pin.sym} 420 130 0 1 {name=l35 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 420 100 0 1 {name=l36 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 100 0 0 {name=MNBF l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 70 0 1 {name=l37 sig_type=std_logic lab=NF}
C {lab_pin.sym} 580 100 0 0 {name=l38 sig_type=std_logic lab=BF}
C {lab_pin.sym} 620 130 0 1 {name=l39 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 620 100 0 1 {name=l40 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 -50 0 0 {name=MPIF l=0.13u w=1.18u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 -80 0 1 {name=l41 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 780 -50 0 0 {name=l42 sig_type=std_logic lab=NF}
C {lab_pin.sym} 820 -20 0 1 {name=l43 sig_type=std_logic lab=YF}
C {lab_pin.sym} 820 -50 0 1 {name=l44 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 100 0 0 {name=MNIF l=0.13u w=0.78u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 70 0 1 {name=l45 sig_type=std_logic lab=YF}
C {lab_pin.sym} 780 100 0 0 {name=l46 sig_type=std_logic lab=NF}
C {lab_pin.sym} 820 130 0 1 {name=l47 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 820 100 0 1 {name=l48 sig_type=std_logic lab=VSS}
