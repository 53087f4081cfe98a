v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {nsddl_dff: NSDDL flip-flop, QT/QF in evaluation n+1 = DT/DF captured in evaluation n} 40 -1040 0 0 0.3 0.3 {}
T {three return-to-zero stages A, B, C; B is cleared only in an evaluation after a precharge} 40 -1010 0 0 0.25 0.25 {}
C {ipin.sym} 60 -920 0 0 {name=p1 lab=DT}
C {ipin.sym} 60 -890 0 0 {name=p2 lab=DF}
C {ipin.sym} 60 -860 0 0 {name=p3 lab=PRE}
C {ipin.sym} 60 -830 0 0 {name=p4 lab=DIS}
C {opin.sym} 160 -920 0 0 {name=p5 lab=QT}
C {opin.sym} 160 -890 0 0 {name=p6 lab=QF}
C {iopin.sym} 160 -860 0 0 {name=p7 lab=VDD}
C {iopin.sym} 160 -830 0 0 {name=p8 lab=VSS}
T {input inverters} 320 -820 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 360 -700 0 0 {name=MINT l=0.13u w=0.30u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 380 -730 0 1 {name=l1 sig_type=std_logic lab=dfb}
C {lab_pin.sym} 340 -700 0 0 {name=l2 sig_type=std_logic lab=DF}
C {lab_pin.sym} 380 -670 0 1 {name=l3 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 380 -700 0 1 {name=l4 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 -700 0 0 {name=MIPT l=0.13u w=0.42u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 -730 0 1 {name=l5 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 580 -700 0 0 {name=l6 sig_type=std_logic lab=DF}
C {lab_pin.sym} 620 -670 0 1 {name=l7 sig_type=std_logic lab=dfb}
C {lab_pin.sym} 620 -700 0 1 {name=l8 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 -700 0 0 {name=MINF l=0.13u w=0.30u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 860 -730 0 1 {name=l9 sig_type=std_logic lab=dtb}
C {lab_pin.sym} 820 -700 0 0 {name=l10 sig_type=std_logic lab=DT}
C {lab_pin.sym} 860 -670 0 1 {name=l11 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 860 -700 0 1 {name=l12 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1080 -700 0 0 {name=MIPF l=0.13u w=0.42u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1100 -730 0 1 {name=l13 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1060 -700 0 0 {name=l14 sig_type=std_logic lab=DT}
C {lab_pin.sym} 1100 -670 0 1 {name=l15 sig_type=std_logic lab=dtb}
C {lab_pin.sym} 1100 -700 0 1 {name=l16 sig_type=std_logic lab=VDD}
T {stage A} 320 -560 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 360 -440 0 0 {name=MAN1T l=0.13u w=0.42u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 380 -470 0 1 {name=l17 sig_type=std_logic lab=an1_t}
C {lab_pin.sym} 340 -440 0 0 {name=l18 sig_type=std_logic lab=PRE}
C {lab_pin.sym} 380 -410 0 1 {name=l19 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 380 -440 0 1 {name=l20 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 -440 0 0 {name=MAN2T l=0.13u w=0.42u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 -470 0 1 {name=l21 sig_type=std_logic lab=atb}
C {lab_pin.sym} 580 -440 0 0 {name=l22 sig_type=std_logic lab=dfb}
C {lab_pin.sym} 620 -410 0 1 {name=l23 sig_type=std_logic lab=an2_t}
C {lab_pin.sym} 620 -440 0 1 {name=l24 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 -440 0 0 {name=MAN3T l=0.13u w=0.42u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 860 -470 0 1 {name=l25 sig_type=std_logic lab=an2_t}
C {lab_pin.sym} 820 -440 0 0 {name=l26 sig_type=std_logic lab=DT}
C {lab_pin.sym} 860 -410 0 1 {name=l27 sig_type=std_logic lab=an1_t}
C {lab_pin.sym} 860 -440 0 1 {name=l28 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1080 -440 0 0 {name=MAN4T l=0.13u w=0.30u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1100 -470 0 1 {name=l29 sig_type=std_logic lab=atb}
C {lab_pin.sym} 1060 -440 0 0 {name=l30 sig_type=std_logic lab=at}
C {lab_pin.sym} 1100 -410 0 1 {name=l31 sig_type=std_logic lab=an1_t}
C {lab_pin.sym} 1100 -440 0 1 {name=l32 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1320 -440 0 0 {name=MAP1T l=0.13u w=0.30u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1340 -470 0 1 {name=l33 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1300 -440 0 0 {name=l34 sig_type=std_logic lab=PRE}
C {lab_pin.sym} 1340 -410 0 1 {name=l35 sig_type=std_logic lab=atb}
C {lab_pin.sym} 1340 -440 0 1 {name=l36 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1560 -440 0 0 {name=MAP2T l=0.13u w=0.42u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1580 -470 0 1 {name=l37 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1540 -440 0 0 {name=l38 sig_type=std_logic lab=dfb}
C {lab_pin.sym} 1580 -410 0 1 {name=l39 sig_type=std_logic lab=ap1_t}
C {lab_pin.sym} 1580 -440 0 1 {name=l40 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 -440 0 0 {name=MAP3T l=0.13u w=0.42u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 -470 0 1 {name=l41 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1780 -440 0 0 {name=l42 sig_type=std_logic lab=DT}
C {lab_pin.sym} 1820 -410 0 1 {name=l43 sig_type=std_logic lab=ap1_t}
C {lab_pin.sym} 1820 -440 0 1 {name=l44 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 2040 -440 0 0 {name=MAP4T l=0.13u w=0.42u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2060 -470 0 1 {name=l45 sig_type=std_logic lab=ap1_t}
C {lab_pin.sym} 2020 -440 0 0 {name=l46 sig_type=std_logic lab=at}
C {lab_pin.sym} 2060 -410 0 1 {name=l47 sig_type=std_logic lab=atb}
C {lab_pin.sym} 2060 -440 0 1 {name=l48 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 2280 -440 0 0 {name=MAN5T l=0.13u w=0.30u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2300 -470 0 1 {name=l49 sig_type=std_logic lab=at}
C {lab_pin.sym} 2260 -440 0 0 {name=l50 sig_type=std_logic lab=atb}
C {lab_pin.sym} 2300 -410 0 1 {name=l51 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2300 -440 0 1 {name=l52 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 2520 -440 0 0 {name=MAP5T l=0.13u w=0.42u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2540 -470 0 1 {name=l53 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2500 -440 0 0 {name=l54 sig_type=std_logic lab=atb}
C {lab_pin.sym} 2540 -410 0 1 {name=l55 sig_type=std_logic lab=at}
C {lab_pin.sym} 2540 -440 0 1 {name=l56 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 2760 -440 0 0 {name=MAN1F l=0.13u w=0.42u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2780 -470 0 1 {name=l57 sig_type=std_logic lab=an1_f}
C {lab_pin.sym} 2740 -440 0 0 {name=l58 sig_type=std_logic lab=PRE}
C {lab_pin.sym} 2780 -410 0 1 {name=l59 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2780 -440 0 1 {name=l60 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 3000 -440 0 0 {name=MAN2F l=0.13u w=0.42u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3020 -470 0 1 {name=l61 sig_type=std_logic lab=afb}
C {lab_pin.sym} 2980 -440 0 0 {name=l62 sig_type=std_logic lab=dtb}
C {lab_pin.sym} 3020 -410 0 1 {name=l63 sig_type=std_logic lab=an2_f}
C {lab_pin.sym} 3020 -440 0 1 {name=l64 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 3240 -440 0 0 {name=MAN3F l=0.13u w=0.42u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3260 -470 0 1 {name=l65 sig_type=std_logic lab=an2_f}
C {lab_pin.sym} 3220 -440 0 0 {name=l66 sig_type=std_logic lab=DF}
C {lab_pin.sym} 3260 -410 0 1 {name=l67 sig_type=std_logic lab=an1_f}
C {lab_pin.sym} 3260 -440 0 1 {name=l68 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 3480 -440 0 0 {name=MAN4F l=0.13u w=0.30u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3500 -470 0 1 {name=l69 sig_type=std_logic lab=afb}
C {lab_pin.sym} 3460 -440 0 0 {name=l70 sig_type=std_logic lab=af}
C {lab_pin.sym} 3500 -410 0 1 {name=l71 sig_type=std_logic lab=an1_f}
C {lab_pin.sym} 3500 -440 0 1 {name=l72 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 3720 -440 0 0 {name=MAP1F l=0.13u w=0.30u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3740 -470 0 1 {name=l73 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 3700 -440 0 0 {name=l74 sig_type=std_logic lab=PRE}
C {lab_pin.sym} 3740 -410 0 1 {name=l75 sig_type=std_logic lab=afb}
C {lab_pin.sym} 3740 -440 0 1 {name=l76 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 3960 -440 0 0 {name=MAP2F l=0.13u w=0.42u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3980 -470 0 1 {name=l77 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 3940 -440 0 0 {name=l78 sig_type=std_logic lab=dtb}
C {lab_pin.sym} 3980 -410 0 1 {name=l79 sig_type=std_logic lab=ap1_f}
C {lab_pin.sym} 3980 -440 0 1 {name=l80 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 4200 -440 0 0 {name=MAP3F l=0.13u w=0.42u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 4220 -470 0 1 {name=l81 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 4180 -440 0 0 {name=l82 sig_type=std_logic lab=DF}
C {lab_pin.sym} 4220 -410 0 1 {name=l83 sig_type=std_logic lab=ap1_f}
C {lab_pin.sym} 4220 -440 0 1 {name=l84 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 4440 -440 0 0 {name=MAP4F l=0.13u w=0.42u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 4460 -470 0 1 {name=l85 sig_type=std_logic lab=ap1_f}
C {lab_pin.sym} 4420 -440 0 0 {name=l86 sig_type=std_logic lab=af}
C {lab_pin.sym} 4460 -410 0 1 {name=l87 sig_type=std_logic lab=afb}
C {lab_pin.sym} 4460 -440 0 1 {name=l88 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 4680 -440 0 0 {name=MAN5F l=0.13u w=0.30u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4700 -470 0 1 {name=l89 sig_type=std_logic lab=af}
C {lab_pin.sym} 4660 -440 0 0 {name=l90 sig_type=std_logic lab=afb}
C {lab_pin.sym} 4700 -410 0 1 {name=l91 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 4700 -440 0 1 {name=l92 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 4920 -440 0 0 {name=MAP5F l=0.13u w=0.42u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 4940 -470 0 1 {name=l93 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 4900 -440 0 0 {name=l94 sig_type=std_logic lab=afb}
C {lab_pin.sym} 4940 -410 0 1 {name=l95 sig_type=std_logic lab=af}
C {lab_pin.sym} 4940 -440 0 1 {name=l96 sig_type=std_logic lab=VDD}
T {stage B} 320 -300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 360 -180 0 0 {name=MBN1T l=0.13u w=0.42u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 380 -210 0 1 {name=l97 sig_type=std_logic lab=bn1_t}
C {lab_pin.sym} 340 -180 0 0 {name=l98 sig_type=std_logic lab=hb}
C {lab_pin.sym} 380 -150 0 1 {name=l99 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 380 -180 0 1 {name=l100 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 -180 0 0 {name=MBN2T l=0.13u w=0.42u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 -210 0 1 {name=l101 sig_type=std_logic lab=btb}
C {lab_pin.sym} 580 -180 0 0 {name=l102 sig_type=std_logic lab=DIS}
C {lab_pin.sym} 620 -150 0 1 {name=l103 sig_type=std_logic lab=bn2_t}
C {lab_pin.sym} 620 -180 0 1 {name=l104 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 -180 0 0 {name=MBN3T l=0.13u w=0.42u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 860 -210 0 1 {name=l105 sig_type=std_logic lab=bn2_t}
C {lab_pin.sym} 820 -180 0 0 {name=l106 sig_type=std_logic lab=at}
C {lab_pin.sym} 860 -150 0 1 {name=l107 sig_type=std_logic lab=bn1_t}
C {lab_pin.sym} 860 -180 0 1 {name=l108 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1080 -180 0 0 {name=MBN4T l=0.13u w=0.30u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1100 -210 0 1 {name=l109 sig_type=std_logic lab=btb}
C {lab_pin.sym} 1060 -180 0 0 {name=l110 sig_type=std_logic lab=bt}
C {lab_pin.sym} 1100 -150 0 1 {name=l111 sig_type=std_logic lab=bn1_t}
C {lab_pin.sym} 1100 -180 0 1 {name=l112 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1320 -180 0 0 {name=MBP1T l=0.13u w=0.30u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1340 -210 0 1 {name=l113 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1300 -180 0 0 {name=l114 sig_type=std_logic lab=hb}
C {lab_pin.sym} 1340 -150 0 1 {name=l115 sig_type=std_logic lab=btb}
C {lab_pin.sym} 1340 -180 0 1 {name=l116 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1560 -180 0 0 {name=MBP2T l=0.13u w=0.42u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1580 -210 0 1 {name=l117 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1540 -180 0 0 {name=l118 sig_type=std_logic lab=DIS}
C {lab_pin.sym} 1580 -150 0 1 {name=l119 sig_type=std_logic lab=bp1_t}
C {lab_pin.sym} 1580 -180 0 1 {name=l120 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 -180 0 0 {name=MBP3T l=0.13u w=0.42u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 -210 0 1 {name=l121 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1780 -180 0 0 {name=l122 sig_type=std_logic lab=at}
C {lab_pin.sym} 1820 -150 0 1 {name=l123 sig_type=std_logic lab=bp1_t}
C {lab_pin.sym} 1820 -180 0 1 {name=l124 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 2040 -180 0 0 {name=MBP4T l=0.13u w=0.42u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2060 -210 0 1 {name=l125 sig_type=std_logic lab=bp1_t}
C {lab_pin.sym} 2020 -180 0 0 {name=l126 sig_type=std_logic lab=bt}
C {lab_pin.sym} 2060 -150 0 1 {name=l127 sig_type=std_logic lab=btb}
C {lab_pin.sym} 2060 -180 0 1 {name=l128 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 2280 -180 0 0 {name=MBN5T l=0.13u w=0.30u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2300 -210 0 1 {name=l129 sig_type=std_logic lab=bt}
C {lab_pin.sym} 2260 -180 0 0 {name=l130 sig_type=std_logic lab=btb}
C {lab_pin.sym} 2300 -150 0 1 {name=l131 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2300 -180 0 1 {name=l132 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 2520 -180 0 0 {name=MBP5T l=0.13u w=0.42u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2540 -210 0 1 {name=l133 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2500 -180 0 0 {name=l134 sig_type=std_logic lab=btb}
C {lab_pin.sym} 2540 -150 0 1 {name=l135 sig_type=std_logic lab=bt}
C {lab_pin.sym} 2540 -180 0 1 {name=l136 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 2760 -180 0 0 {name=MBN1F l=0.13u w=0.42u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2780 -210 0 1 {name=l137 sig_type=std_logic lab=bn1_f}
C {lab_pin.sym} 2740 -180 0 0 {name=l138 sig_type=std_logic lab=hb}
C {lab_pin.sym} 2780 -150 0 1 {name=l139 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2780 -180 0 1 {name=l140 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 3000 -180 0 0 {name=MBN2F l=0.13u w=0.42u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3020 -210 0 1 {name=l141 sig_type=std_logic lab=bfb}
C {lab_pin.sym} 2980 -180 0 0 {name=l142 sig_type=std_logic lab=DIS}
C {lab_pin.sym} 3020 -150 0 1 {name=l143 sig_type=std_logic lab=bn2_f}
C {lab_pin.sym} 3020 -180 0 1 {name=l144 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 3240 -180 0 0 {name=MBN3F l=0.13u w=0.42u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3260 -210 0 1 {name=l145 sig_type=std_logic lab=bn2_f}
C {lab_pin.sym} 3220 -180 0 0 {name=l146 sig_type=std_logic lab=af}
C {lab_pin.sym} 3260 -150 0 1 {name=l147 sig_type=std_logic lab=bn1_f}
C {lab_pin.sym} 3260 -180 0 1 {name=l148 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 3480 -180 0 0 {name=MBN4F l=0.13u w=0.30u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3500 -210 0 1 {name=l149 sig_type=std_logic lab=bfb}
C {lab_pin.sym} 3460 -180 0 0 {name=l150 sig_type=std_logic lab=bf}
C {lab_pin.sym} 3500 -150 0 1 {name=l151 sig_type=std_logic lab=bn1_f}
C {lab_pin.sym} 3500 -180 0 1 {name=l152 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 3720 -180 0 0 {name=MBP1F l=0.13u w=0.30u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3740 -210 0 1 {name=l153 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 3700 -180 0 0 {name=l154 sig_type=std_logic lab=hb}
C {lab_pin.sym} 3740 -150 0 1 {name=l155 sig_type=std_logic lab=bfb}
C {lab_pin.sym} 3740 -180 0 1 {name=l156 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 3960 -180 0 0 {name=MBP2F l=0.13u w=0.42u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3980 -210 0 1 {name=l157 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 3940 -180 0 0 {name=l158 sig_type=std_logic lab=DIS}
C {lab_pin.sym} 3980 -150 0 1 {name=l159 sig_type=std_logic lab=bp1_f}
C {lab_pin.sym} 3980 -180 0 1 {name=l160 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 4200 -180 0 0 {name=MBP3F l=0.13u w=0.42u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 4220 -210 0 1 {name=l161 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 4180 -180 0 0 {name=l162 sig_type=std_logic lab=af}
C {lab_pin.sym} 4220 -150 0 1 {name=l163 sig_type=std_logic lab=bp1_f}
C {lab_pin.sym} 4220 -180 0 1 {name=l164 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 4440 -180 0 0 {name=MBP4F l=0.13u w=0.42u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 4460 -210 0 1 {name=l165 sig_type=std_logic lab=bp1_f}
C {lab_pin.sym} 4420 -180 0 0 {name=l166 sig_type=std_logic lab=bf}
C {lab_pin.sym} 4460 -150 0 1 {name=l167 sig_type=std_logic lab=bfb}
C {lab_pin.sym} 4460 -180 0 1 {name=l168 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 4680 -180 0 0 {name=MBN5F l=0.13u w=0.30u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4700 -210 0 1 {name=l169 sig_type=std_logic lab=bf}
C {lab_pin.sym} 4660 -180 0 0 {name=l170 sig_type=std_logic lab=bfb}
C {lab_pin.sym} 4700 -150 0 1 {name=l171 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 4700 -180 0 1 {name=l172 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 4920 -180 0 0 {name=MBP5F l=0.13u w=0.42u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 4940 -210 0 1 {name=l173 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 4900 -180 0 0 {name=l174 sig_type=std_logic lab=bfb}
C {lab_pin.sym} 4940 -150 0 1 {name=l175 sig_type=std_logic lab=bf}
C {lab_pin.sym} 4940 -180 0 1 {name=l176 sig_type=std_logic lab=VDD}
T {stage C} 320 -40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 360 80 0 0 {name=MCN1T l=0.13u w=0.42u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 380 50 0 1 {name=l177 sig_type=std_logic lab=cn1_t}
C {lab_pin.sym} 340 80 0 0 {name=l178 sig_type=std_logic lab=dlb}
C {lab_pin.sym} 380 110 0 1 {name=l179 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 380 80 0 1 {name=l180 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 80 0 0 {name=MCN2T l=0.13u w=0.42u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 50 0 1 {name=l181 sig_type=std_logic lab=ctb}
C {lab_pin.sym} 580 80 0 0 {name=l182 sig_type=std_logic lab=bt}
C {lab_pin.sym} 620 110 0 1 {name=l183 sig_type=std_logic lab=cn1_t}
C {lab_pin.sym} 620 80 0 1 {name=l184 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 80 0 0 {name=MCN4T l=0.13u w=0.30u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 860 50 0 1 {name=l185 sig_type=std_logic lab=ctb}
C {lab_pin.sym} 820 80 0 0 {name=l186 sig_type=std_logic lab=ct}
C {lab_pin.sym} 860 110 0 1 {name=l187 sig_type=std_logic lab=cn1_t}
C {lab_pin.sym} 860 80 0 1 {name=l188 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1080 80 0 0 {name=MCP1T l=0.13u w=0.30u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1100 50 0 1 {name=l189 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1060 80 0 0 {name=l190 sig_type=std_logic lab=dlb}
C {lab_pin.sym} 1100 110 0 1 {name=l191 sig_type=std_logic lab=ctb}
C {lab_pin.sym} 1100 80 0 1 {name=l192 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1320 80 0 0 {name=MCP2T l=0.13u w=0.42u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1340 50 0 1 {name=l193 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1300 80 0 0 {name=l194 sig_type=std_logic lab=bt}
C {lab_pin.sym} 1340 110 0 1 {name=l195 sig_type=std_logic lab=cp1_t}
C {lab_pin.sym} 1340 80 0 1 {name=l196 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1560 80 0 0 {name=MCP4T l=0.13u w=0.42u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1580 50 0 1 {name=l197 sig_type=std_logic lab=cp1_t}
C {lab_pin.sym} 1540 80 0 0 {name=l198 sig_type=std_logic lab=ct}
C {lab_pin.sym} 1580 110 0 1 {name=l199 sig_type=std_logic lab=ctb}
C {lab_pin.sym} 1580 80 0 1 {name=l200 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 80 0 0 {name=MCN5T l=0.13u w=0.30u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 50 0 1 {name=l201 sig_type=std_logic lab=ct}
C {lab_pin.sym} 1780 80 0 0 {name=l202 sig_type=std_logic lab=ctb}
C {lab_pin.sym} 1820 110 0 1 {name=l203 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1820 80 0 1 {name=l204 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 2040 80 0 0 {name=MCP5T l=0.13u w=0.42u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2060 50 0 1 {name=l205 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2020 80 0 0 {name=l206 sig_type=std_logic lab=ctb}
C {lab_pin.sym} 2060 110 0 1 {name=l207 sig_type=std_logic lab=ct}
C {lab_pin.sym} 2060 80 0 1 {name=l208 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 2280 80 0 0 {name=MCN1F l=0.13u w=0.42u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2300 50 0 1 {name=l209 sig_type=std_logic lab=cn1_f}
C {lab_pin.sym} 2260 80 0 0 {name=l210 sig_type=std_logic lab=dlb}
C {lab_pin.sym} 2300 110 0 1 {name=l211 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2300 80 0 1 {name=l212 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2520 80 0 0 {name=MCN2F l=0.13u w=0.42u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2540 50 0 1 {name=l213 sig_type=std_logic lab=cfb}
C {lab_pin.sym} 2500 80 0 0 {name=l214 sig_type=std_logic lab=bf}
C {lab_pin.sym} 2540 110 0 1 {name=l215 sig_type=std_logic lab=cn1_f}
C {lab_pin.sym} 2540 80 0 1 {name=l216 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2760 80 0 0 {name=MCN4F l=0.13u w=0.30u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2780 50 0 1 {name=l217 sig_type=std_logic lab=cfb}
C {lab_pin.sym} 2740 80 0 0 {name=l218 sig_type=std_logic lab=cf}
C {lab_pin.sym} 2780 110 0 1 {name=l219 sig_type=std_logic lab=cn1_f}
C {lab_pin.sym} 2780 80 0 1 {name=l220 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 3000 80 0 0 {name=MCP1F l=0.13u w=0.30u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3020 50 0 1 {name=l221 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2980 80 0 0 {name=l222 sig_type=std_logic lab=dlb}
C {lab_pin.sym} 3020 110 0 1 {name=l223 sig_type=std_logic lab=cfb}
C {lab_pin.sym} 3020 80 0 1 {name=l224 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 3240 80 0 0 {name=MCP2F l=0.13u w=0.42u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3260 50 0 1 {name=l225 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 3220 80 0 0 {name=l226 sig_type=std_logic lab=bf}
C {lab_pin.sym} 3260 110 0 1 {name=l227 sig_type=std_logic lab=cp1_f}
C {lab_pin.sym} 3260 80 0 1 {name=l228 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 3480 80 0 0 {name=MCP4F l=0.13u w=0.42u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3500 50 0 1 {name=l229 sig_type=std_logic lab=cp1_f}
C {lab_pin.sym} 3460 80 0 0 {name=l230 sig_type=std_logic lab=cf}
C {lab_pin.sym} 3500 110 0 1 {name=l231 sig_type=std_logic lab=cfb}
C {lab_pin.sym} 3500 80 0 1 {name=l232 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 3720 80 0 0 {name=MCN5F l=0.13u w=0.30u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3740 50 0 1 {name=l233 sig_type=std_logic lab=cf}
C {lab_pin.sym} 3700 80 0 0 {name=l234 sig_type=std_logic lab=cfb}
C {lab_pin.sym} 3740 110 0 1 {name=l235 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 3740 80 0 1 {name=l236 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 3960 80 0 0 {name=MCP5F l=0.13u w=0.42u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3980 50 0 1 {name=l237 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 3940 80 0 0 {name=l238 sig_type=std_logic lab=cfb}
C {lab_pin.sym} 3980 110 0 1 {name=l239 sig_type=std_logic lab=cf}
C {lab_pin.sym} 3980 80 0 1 {name=l240 sig_type=std_logic lab=VDD}
T {discharge latch} 320 220 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 360 340 0 0 {name=MLN1 l=0.13u w=0.42u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 380 310 0 1 {name=l241 sig_type=std_logic lab=ln1}
C {lab_pin.sym} 340 340 0 0 {name=l242 sig_type=std_logic lab=PRE}
C {lab_pin.sym} 380 370 0 1 {name=l243 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 380 340 0 1 {name=l244 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 340 0 0 {name=MLN2 l=0.13u w=0.42u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 310 0 1 {name=l245 sig_type=std_logic lab=dlb}
C {lab_pin.sym} 580 340 0 0 {name=l246 sig_type=std_logic lab=DIS}
C {lab_pin.sym} 620 370 0 1 {name=l247 sig_type=std_logic lab=ln1}
C {lab_pin.sym} 620 340 0 1 {name=l248 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 340 0 0 {name=MLN3 l=0.13u w=0.30u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 860 310 0 1 {name=l249 sig_type=std_logic lab=dlb}
C {lab_pin.sym} 820 340 0 0 {name=l250 sig_type=std_logic lab=dl}
C {lab_pin.sym} 860 370 0 1 {name=l251 sig_type=std_logic lab=ln1}
C {lab_pin.sym} 860 340 0 1 {name=l252 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1080 340 0 0 {name=MLP1 l=0.13u w=0.42u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1100 310 0 1 {name=l253 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1060 340 0 0 {name=l254 sig_type=std_logic lab=PRE}
C {lab_pin.sym} 1100 370 0 1 {name=l255 sig_type=std_logic lab=dlb}
C {lab_pin.sym} 1100 340 0 1 {name=l256 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1320 340 0 0 {name=MLP2 l=0.13u w=0.42u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1340 310 0 1 {name=l257 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1300 340 0 0 {name=l258 sig_type=std_logic lab=DIS}
C {lab_pin.sym} 1340 370 0 1 {name=l259 sig_type=std_logic lab=lp1}
C {lab_pin.sym} 1340 340 0 1 {name=l260 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1560 340 0 0 {name=MLP3 l=0.13u w=0.42u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1580 310 0 1 {name=l261 sig_type=std_logic lab=lp1}
C {lab_pin.sym} 1540 340 0 0 {name=l262 sig_type=std_logic lab=dl}
C {lab_pin.sym} 1580 370 0 1 {name=l263 sig_type=std_logic lab=dlb}
C {lab_pin.sym} 1580 340 0 1 {name=l264 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 340 0 0 {name=MLN4 l=0.13u w=0.30u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 310 0 1 {name=l265 sig_type=std_logic lab=dl}
C {lab_pin.sym} 1780 340 0 0 {name=l266 sig_type=std_logic lab=dlb}
C {lab_pin.sym} 1820 370 0 1 {name=l267 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1820 340 0 1 {name=l268 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 2040 340 0 0 {name=MLP4 l=0.13u w=0.42u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2060 310 0 1 {name=l269 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2020 340 0 0 {name=l270 sig_type=std_logic lab=dlb}
C {lab_pin.sym} 2060 370 0 1 {name=l271 sig_type=std_logic lab=dl}
C {lab_pin.sym} 2060 340 0 1 {name=l272 sig_type=std_logic lab=VDD}
T {reset of B} 320 480 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 360 600 0 0 {name=MHN1 l=0.13u w=0.42u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 380 570 0 1 {name=l273 sig_type=std_logic lab=hb}
C {lab_pin.sym} 340 600 0 0 {name=l274 sig_type=std_logic lab=PRE}
C {lab_pin.sym} 380 630 0 1 {name=l275 sig_type=std_logic lab=hn1}
C {lab_pin.sym} 380 600 0 1 {name=l276 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 600 0 0 {name=MHN2 l=0.13u w=0.42u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 570 0 1 {name=l277 sig_type=std_logic lab=hn1}
C {lab_pin.sym} 580 600 0 0 {name=l278 sig_type=std_logic lab=dlb}
C {lab_pin.sym} 620 630 0 1 {name=l279 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 620 600 0 1 {name=l280 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 840 600 0 0 {name=MHP1 l=0.13u w=0.42u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 860 570 0 1 {name=l281 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 820 600 0 0 {name=l282 sig_type=std_logic lab=PRE}
C {lab_pin.sym} 860 630 0 1 {name=l283 sig_type=std_logic lab=hb}
C {lab_pin.sym} 860 600 0 1 {name=l284 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1080 600 0 0 {name=MHP2 l=0.13u w=0.42u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1100 570 0 1 {name=l285 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1060 600 0 0 {name=l286 sig_type=std_logic lab=dlb}
C {lab_pin.sym} 1100 630 0 1 {name=l287 sig_type=std_logic lab=hb}
C {lab_pin.sym} 1100 600 0 1 {name=l288 sig_type=std_logic lab=VDD}
T {output DNORs} 320 740 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 360 860 0 0 {name=MQ1T l=0.13u w=0.60u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 380 830 0 1 {name=l289 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 340 860 0 0 {name=l290 sig_type=std_logic lab=PRE}
C {lab_pin.sym} 380 890 0 1 {name=l291 sig_type=std_logic lab=QT}
C {lab_pin.sym} 380 860 0 1 {name=l292 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 860 0 0 {name=MQ3T l=0.13u w=0.74u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 830 0 1 {name=l293 sig_type=std_logic lab=QT}
C {lab_pin.sym} 580 860 0 0 {name=l294 sig_type=std_logic lab=cf}
C {lab_pin.sym} 620 890 0 1 {name=l295 sig_type=std_logic lab=qn1_t}
C {lab_pin.sym} 620 860 0 1 {name=l296 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 860 0 0 {name=MQ4T l=0.13u w=0.74u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 860 830 0 1 {name=l297 sig_type=std_logic lab=QT}
C {lab_pin.sym} 820 860 0 0 {name=l298 sig_type=std_logic lab=DIS}
C {lab_pin.sym} 860 890 0 1 {name=l299 sig_type=std_logic lab=qn1_t}
C {lab_pin.sym} 860 860 0 1 {name=l300 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1080 860 0 0 {name=MQ2T l=0.13u w=0.74u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1100 830 0 1 {name=l301 sig_type=std_logic lab=qn1_t}
C {lab_pin.sym} 1060 860 0 0 {name=l302 sig_type=std_logic lab=PRE}
C {lab_pin.sym} 1100 890 0 1 {name=l303 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1100 860 0 1 {name=l304 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1320 860 0 0 {name=MQ1F l=0.13u w=0.60u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1340 830 0 1 {name=l305 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1300 860 0 0 {name=l306 sig_type=std_logic lab=PRE}
C {lab_pin.sym} 1340 890 0 1 {name=l307 sig_type=std_logic lab=QF}
C {lab_pin.sym} 1340 860 0 1 {name=l308 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1560 860 0 0 {name=MQ3F l=0.13u w=0.74u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1580 830 0 1 {name=l309 sig_type=std_logic lab=QF}
C {lab_pin.sym} 1540 860 0 0 {name=l310 sig_type=std_logic lab=ct}
C {lab_pin.sym} 1580 890 0 1 {name=l311 sig_type=std_logic lab=qn1_f}
C {lab_pin.sym} 1580 860 0 1 {name=l312 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 860 0 0 {name=MQ4F l=0.13u w=0.74u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 830 0 1 {name=l313 sig_type=std_logic lab=QF}
C {lab_pin.sym} 1780 860 0 0 {name=l314 sig_type=std_logic lab=DIS}
C {lab_pin.sym} 1820 890 0 1 {name=l315 sig_type=std_logic lab=qn1_f}
C {lab_pin.sym} 1820 860 0 1 {name=l316 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2040 860 0 0 {name=MQ2F l=0.13u w=0.74u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2060 830 0 1 {name=l317 sig_type=std_logic lab=qn1_f}
C {lab_pin.sym} 2020 860 0 0 {name=l318 sig_type=std_logic lab=PRE}
C {lab_pin.sym} 2060 890 0 1 {name=l319 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2060 860 0 1 {name=l320 sig_type=std_logic lab=VSS}
