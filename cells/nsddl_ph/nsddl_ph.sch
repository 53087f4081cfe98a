v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {nsddl_ph: CLK divided by two, PRE = Q, DIS = Q & !CLK, Q = 0 while RESET_B = 0} 40 -1040 0 0 0.3 0.3 {}
T {C2MOS master-slave toggle flip-flop with static keepers} 40 -1010 0 0 0.25 0.25 {}
C {ipin.sym} 60 -920 0 0 {name=p1 lab=CLK}
C {ipin.sym} 60 -890 0 0 {name=p2 lab=RESET_B}
C {opin.sym} 160 -920 0 0 {name=p3 lab=PRE}
C {opin.sym} 160 -890 0 0 {name=p4 lab=DIS}
C {iopin.sym} 160 -860 0 0 {name=p5 lab=VDD}
C {iopin.sym} 160 -830 0 0 {name=p6 lab=VSS}
T {clock inverter} 320 -820 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 360 -700 0 0 {name=MCKN l=0.13u w=0.42u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 380 -730 0 1 {name=l1 sig_type=std_logic lab=ckb}
C {lab_pin.sym} 340 -700 0 0 {name=l2 sig_type=std_logic lab=CLK}
C {lab_pin.sym} 380 -670 0 1 {name=l3 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 380 -700 0 1 {name=l4 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 -700 0 0 {name=MCKP l=0.13u w=0.64u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 -730 0 1 {name=l5 sig_type=std_logic lab=ckb}
C {lab_pin.sym} 580 -700 0 0 {name=l6 sig_type=std_logic lab=CLK}
C {lab_pin.sym} 620 -670 0 1 {name=l7 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 620 -700 0 1 {name=l8 sig_type=std_logic lab=VDD}
T {clock buffer, ck for the latches} 320 480 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 360 600 0 0 {name=MCK2N l=0.13u w=0.42u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 380 570 0 1 {name=l201 sig_type=std_logic lab=ck}
C {lab_pin.sym} 340 600 0 0 {name=l202 sig_type=std_logic lab=ckb}
C {lab_pin.sym} 380 630 0 1 {name=l203 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 380 600 0 1 {name=l204 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 600 0 0 {name=MCK2P l=0.13u w=0.64u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 570 0 1 {name=l205 sig_type=std_logic lab=ck}
C {lab_pin.sym} 580 600 0 0 {name=l206 sig_type=std_logic lab=ckb}
C {lab_pin.sym} 620 630 0 1 {name=l207 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 620 600 0 1 {name=l208 sig_type=std_logic lab=VDD}
T {master input, open while CLK = 0} 920 -820 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 -700 0 0 {name=MMIN1 l=0.13u w=0.42u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 980 -730 0 1 {name=l9 sig_type=std_logic lab=m1}
C {lab_pin.sym} 940 -700 0 0 {name=l10 sig_type=std_logic lab=ckb}
C {lab_pin.sym} 980 -670 0 1 {name=l11 sig_type=std_logic lab=mi_n}
C {lab_pin.sym} 980 -700 0 1 {name=l12 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 -700 0 0 {name=MMIN2 l=0.13u w=0.42u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 -730 0 1 {name=l13 sig_type=std_logic lab=mi_n}
C {lab_pin.sym} 1180 -700 0 0 {name=l14 sig_type=std_logic lab=q}
C {lab_pin.sym} 1220 -670 0 1 {name=l15 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1220 -700 0 1 {name=l16 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 960 -580 0 0 {name=MMIP1 l=0.13u w=0.42u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 980 -610 0 1 {name=l17 sig_type=std_logic lab=m1}
C {lab_pin.sym} 940 -580 0 0 {name=l18 sig_type=std_logic lab=ck}
C {lab_pin.sym} 980 -550 0 1 {name=l19 sig_type=std_logic lab=mi_p}
C {lab_pin.sym} 980 -580 0 1 {name=l20 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 -580 0 0 {name=MMIP2 l=0.13u w=0.42u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 -610 0 1 {name=l21 sig_type=std_logic lab=mi_p}
C {lab_pin.sym} 1180 -580 0 0 {name=l22 sig_type=std_logic lab=q}
C {lab_pin.sym} 1220 -550 0 1 {name=l23 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1220 -580 0 1 {name=l24 sig_type=std_logic lab=VDD}
T {master NAND with RESET_B} 1520 -820 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1560 -700 0 0 {name=MMNN1 l=0.13u w=0.42u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1580 -730 0 1 {name=l25 sig_type=std_logic lab=m2}
C {lab_pin.sym} 1540 -700 0 0 {name=l26 sig_type=std_logic lab=m1}
C {lab_pin.sym} 1580 -670 0 1 {name=l27 sig_type=std_logic lab=mn_n}
C {lab_pin.sym} 1580 -700 0 1 {name=l28 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 -700 0 0 {name=MMNN2 l=0.13u w=0.42u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 -730 0 1 {name=l29 sig_type=std_logic lab=mn_n}
C {lab_pin.sym} 1780 -700 0 0 {name=l30 sig_type=std_logic lab=RESET_B}
C {lab_pin.sym} 1820 -670 0 1 {name=l31 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1820 -700 0 1 {name=l32 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1560 -580 0 0 {name=MMNP1 l=0.13u w=0.42u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1580 -610 0 1 {name=l33 sig_type=std_logic lab=m2}
C {lab_pin.sym} 1540 -580 0 0 {name=l34 sig_type=std_logic lab=m1}
C {lab_pin.sym} 1580 -550 0 1 {name=l35 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1580 -580 0 1 {name=l36 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 -580 0 0 {name=MMNP2 l=0.13u w=0.42u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 -610 0 1 {name=l37 sig_type=std_logic lab=m2}
C {lab_pin.sym} 1780 -580 0 0 {name=l38 sig_type=std_logic lab=RESET_B}
C {lab_pin.sym} 1820 -550 0 1 {name=l39 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1820 -580 0 1 {name=l40 sig_type=std_logic lab=VDD}
T {master keeper, open while CLK = 1} 320 -420 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 360 -300 0 0 {name=MMKN1 l=0.13u w=0.30u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 380 -330 0 1 {name=l41 sig_type=std_logic lab=m1}
C {lab_pin.sym} 340 -300 0 0 {name=l42 sig_type=std_logic lab=ck}
C {lab_pin.sym} 380 -270 0 1 {name=l43 sig_type=std_logic lab=mk_n}
C {lab_pin.sym} 380 -300 0 1 {name=l44 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 -300 0 0 {name=MMKN2 l=0.13u w=0.30u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 -330 0 1 {name=l45 sig_type=std_logic lab=mk_n}
C {lab_pin.sym} 580 -300 0 0 {name=l46 sig_type=std_logic lab=m2}
C {lab_pin.sym} 620 -270 0 1 {name=l47 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 620 -300 0 1 {name=l48 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 360 -180 0 0 {name=MMKP1 l=0.13u w=0.30u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 380 -210 0 1 {name=l49 sig_type=std_logic lab=m1}
C {lab_pin.sym} 340 -180 0 0 {name=l50 sig_type=std_logic lab=ckb}
C {lab_pin.sym} 380 -150 0 1 {name=l51 sig_type=std_logic lab=mk_p}
C {lab_pin.sym} 380 -180 0 1 {name=l52 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 -180 0 0 {name=MMKP2 l=0.13u w=0.30u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 -210 0 1 {name=l53 sig_type=std_logic lab=mk_p}
C {lab_pin.sym} 580 -180 0 0 {name=l54 sig_type=std_logic lab=m2}
C {lab_pin.sym} 620 -150 0 1 {name=l55 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 620 -180 0 1 {name=l56 sig_type=std_logic lab=VDD}
T {slave input, open while CLK = 1} 920 -420 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 -300 0 0 {name=MSIN1 l=0.13u w=0.60u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 980 -330 0 1 {name=l57 sig_type=std_logic lab=q}
C {lab_pin.sym} 940 -300 0 0 {name=l58 sig_type=std_logic lab=ck}
C {lab_pin.sym} 980 -270 0 1 {name=l59 sig_type=std_logic lab=si_n}
C {lab_pin.sym} 980 -300 0 1 {name=l60 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 -300 0 0 {name=MSIN2 l=0.13u w=0.60u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 -330 0 1 {name=l61 sig_type=std_logic lab=si_n}
C {lab_pin.sym} 1180 -300 0 0 {name=l62 sig_type=std_logic lab=m2}
C {lab_pin.sym} 1220 -270 0 1 {name=l63 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1220 -300 0 1 {name=l64 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 960 -180 0 0 {name=MSIP1 l=0.13u w=0.60u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 980 -210 0 1 {name=l65 sig_type=std_logic lab=q}
C {lab_pin.sym} 940 -180 0 0 {name=l66 sig_type=std_logic lab=ckb}
C {lab_pin.sym} 980 -150 0 1 {name=l67 sig_type=std_logic lab=si_p}
C {lab_pin.sym} 980 -180 0 1 {name=l68 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 -180 0 0 {name=MSIP2 l=0.13u w=0.60u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 -210 0 1 {name=l69 sig_type=std_logic lab=si_p}
C {lab_pin.sym} 1180 -180 0 0 {name=l70 sig_type=std_logic lab=m2}
C {lab_pin.sym} 1220 -150 0 1 {name=l71 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1220 -180 0 1 {name=l72 sig_type=std_logic lab=VDD}
T {slave NAND with RESET_B} 1520 -420 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1560 -300 0 0 {name=MSNN1 l=0.13u w=0.42u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1580 -330 0 1 {name=l73 sig_type=std_logic lab=qb}
C {lab_pin.sym} 1540 -300 0 0 {name=l74 sig_type=std_logic lab=q}
C {lab_pin.sym} 1580 -270 0 1 {name=l75 sig_type=std_logic lab=sn_n}
C {lab_pin.sym} 1580 -300 0 1 {name=l76 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 -300 0 0 {name=MSNN2 l=0.13u w=0.42u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 -330 0 1 {name=l77 sig_type=std_logic lab=sn_n}
C {lab_pin.sym} 1780 -300 0 0 {name=l78 sig_type=std_logic lab=RESET_B}
C {lab_pin.sym} 1820 -270 0 1 {name=l79 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1820 -300 0 1 {name=l80 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1560 -180 0 0 {name=MSNP1 l=0.13u w=0.42u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1580 -210 0 1 {name=l81 sig_type=std_logic lab=qb}
C {lab_pin.sym} 1540 -180 0 0 {name=l82 sig_type=std_logic lab=q}
C {lab_pin.sym} 1580 -150 0 1 {name=l83 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1580 -180 0 1 {name=l84 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 -180 0 0 {name=MSNP2 l=0.13u w=0.42u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 -210 0 1 {name=l85 sig_type=std_logic lab=qb}
C {lab_pin.sym} 1780 -180 0 0 {name=l86 sig_type=std_logic lab=RESET_B}
C {lab_pin.sym} 1820 -150 0 1 {name=l87 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1820 -180 0 1 {name=l88 sig_type=std_logic lab=VDD}
T {slave keeper, open while CLK = 0} 320 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 360 100 0 0 {name=MSKN1 l=0.13u w=0.30u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 380 70 0 1 {name=l89 sig_type=std_logic lab=q}
C {lab_pin.sym} 340 100 0 0 {name=l90 sig_type=std_logic lab=ckb}
C {lab_pin.sym} 380 130 0 1 {name=l91 sig_type=std_logic lab=sk_n}
C {lab_pin.sym} 380 100 0 1 {name=l92 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 100 0 0 {name=MSKN2 l=0.13u w=0.30u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 70 0 1 {name=l93 sig_type=std_logic lab=sk_n}
C {lab_pin.sym} 580 100 0 0 {name=l94 sig_type=std_logic lab=qb}
C {lab_pin.sym} 620 130 0 1 {name=l95 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 620 100 0 1 {name=l96 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 360 220 0 0 {name=MSKP1 l=0.13u w=0.30u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 380 190 0 1 {name=l97 sig_type=std_logic lab=q}
C {lab_pin.sym} 340 220 0 0 {name=l98 sig_type=std_logic lab=ck}
C {lab_pin.sym} 380 250 0 1 {name=l99 sig_type=std_logic lab=sk_p}
C {lab_pin.sym} 380 220 0 1 {name=l100 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 220 0 0 {name=MSKP2 l=0.13u w=0.30u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 190 0 1 {name=l101 sig_type=std_logic lab=sk_p}
C {lab_pin.sym} 580 220 0 0 {name=l102 sig_type=std_logic lab=qb}
C {lab_pin.sym} 620 250 0 1 {name=l103 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 620 220 0 1 {name=l104 sig_type=std_logic lab=VDD}
T {PRE buffer} 920 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 100 0 0 {name=MPBN l=0.13u w=0.42u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 980 70 0 1 {name=l105 sig_type=std_logic lab=pb}
C {lab_pin.sym} 940 100 0 0 {name=l106 sig_type=std_logic lab=q}
C {lab_pin.sym} 980 130 0 1 {name=l107 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 980 100 0 1 {name=l108 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 100 0 0 {name=MPBP l=0.13u w=0.64u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 70 0 1 {name=l109 sig_type=std_logic lab=pb}
C {lab_pin.sym} 1180 100 0 0 {name=l110 sig_type=std_logic lab=q}
C {lab_pin.sym} 1220 130 0 1 {name=l111 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1220 100 0 1 {name=l112 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 220 0 0 {name=MPDN l=0.13u w=0.80u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 980 190 0 1 {name=l113 sig_type=std_logic lab=PRE}
C {lab_pin.sym} 940 220 0 0 {name=l114 sig_type=std_logic lab=pb}
C {lab_pin.sym} 980 250 0 1 {name=l115 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 980 220 0 1 {name=l116 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 220 0 0 {name=MPDP l=0.13u w=2.40u ng=3 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 190 0 1 {name=l117 sig_type=std_logic lab=PRE}
C {lab_pin.sym} 1180 220 0 0 {name=l118 sig_type=std_logic lab=pb}
C {lab_pin.sym} 1220 250 0 1 {name=l119 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1220 220 0 1 {name=l120 sig_type=std_logic lab=VDD}
T {DIS gate and buffer} 1520 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1560 100 0 0 {name=MDNN1 l=0.13u w=0.42u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1580 70 0 1 {name=l121 sig_type=std_logic lab=disb}
C {lab_pin.sym} 1540 100 0 0 {name=l122 sig_type=std_logic lab=PRE}
C {lab_pin.sym} 1580 130 0 1 {name=l123 sig_type=std_logic lab=dn_n}
C {lab_pin.sym} 1580 100 0 1 {name=l124 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 100 0 0 {name=MDNN2 l=0.13u w=0.42u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 70 0 1 {name=l125 sig_type=std_logic lab=dn_n}
C {lab_pin.sym} 1780 100 0 0 {name=l126 sig_type=std_logic lab=ckb}
C {lab_pin.sym} 1820 130 0 1 {name=l127 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1820 100 0 1 {name=l128 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1560 220 0 0 {name=MDNP1 l=0.13u w=0.64u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1580 190 0 1 {name=l129 sig_type=std_logic lab=disb}
C {lab_pin.sym} 1540 220 0 0 {name=l130 sig_type=std_logic lab=PRE}
C {lab_pin.sym} 1580 250 0 1 {name=l131 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1580 220 0 1 {name=l132 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 220 0 0 {name=MDNP2 l=0.13u w=0.64u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 190 0 1 {name=l133 sig_type=std_logic lab=disb}
C {lab_pin.sym} 1780 220 0 0 {name=l134 sig_type=std_logic lab=ckb}
C {lab_pin.sym} 1820 250 0 1 {name=l135 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1820 220 0 1 {name=l136 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1560 340 0 0 {name=MDDN l=0.13u w=1.20u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1580 310 0 1 {name=l137 sig_type=std_logic lab=DIS}
C {lab_pin.sym} 1540 340 0 0 {name=l138 sig_type=std_logic lab=disb}
C {lab_pin.sym} 1580 370 0 1 {name=l139 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1580 340 0 1 {name=l140 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 340 0 0 {name=MDDP l=0.13u w=2.40u ng=3 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 310 0 1 {name=l141 sig_type=std_logic lab=DIS}
C {lab_pin.sym} 1780 340 0 0 {name=l142 sig_type=std_logic lab=disb}
C {lab_pin.sym} 1820 370 0 1 {name=l143 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1820 340 0 1 {name=l144 sig_type=std_logic lab=VDD}
