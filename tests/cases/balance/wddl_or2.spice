* wddl_or2 in the format of the extracted netlists, with heavy wiring and diffusion on YT and YF
.subckt wddl_or2 AT AF BT BF YT YF VDD VSS
X0 ST AT VDD VDD sg13_lv_pmos ad=0.1596p pd=1.22u as=0.2856p ps=2.36u w=0.84u l=0.13u pre_layout=0
X1 NT BT ST VDD sg13_lv_pmos ad=0.2856p pd=2.36u as=0.1596p ps=1.22u w=0.84u l=0.13u pre_layout=0
X2 NT AT VSS VSS sg13_lv_nmos ad=0.1045p pd=0.93u as=0.187p ps=1.78u w=0.55u l=0.13u pre_layout=0
X3 VSS BT NT VSS sg13_lv_nmos ad=0.187p pd=1.78u as=0.1045p ps=0.93u w=0.55u l=0.13u pre_layout=0
X4 YT NT VDD VDD sg13_lv_pmos ad=0.5376p pd=3.2u as=0.3808p ps=2.92u w=1.12u l=0.13u pre_layout=0
X5 YT NT VSS VSS sg13_lv_nmos ad=0.4292p pd=2.64u as=0.2516p ps=2.16u w=0.74u l=0.13u pre_layout=0
X6 NF AF VDD VDD sg13_lv_pmos ad=0.1596p pd=1.22u as=0.2856p ps=2.36u w=0.84u l=0.13u pre_layout=0
X7 VDD BF NF VDD sg13_lv_pmos ad=0.2856p pd=2.36u as=0.1596p ps=1.22u w=0.84u l=0.13u pre_layout=0
X8 NF AF SF VSS sg13_lv_nmos ad=0.187p pd=1.78u as=0.1045p ps=0.93u w=0.55u l=0.13u pre_layout=0
X9 SF BF VSS VSS sg13_lv_nmos ad=0.1045p pd=0.93u as=0.187p ps=1.78u w=0.55u l=0.13u pre_layout=0
X10 YF NF VDD VDD sg13_lv_pmos ad=0.3808p pd=2.92u as=0.3808p ps=2.92u w=1.12u l=0.13u pre_layout=0
X11 YF NF VSS VSS sg13_lv_nmos ad=0.2516p pd=2.16u as=0.2516p ps=2.16u w=0.74u l=0.13u pre_layout=0
Cw0 AT NT 4.1e-17
Cw1 AT VSS 9.3e-17
Cw2 AT YT 3.2e-17
Cw3 BT NT 3.8e-17
Cw4 BT VSS 8.7e-17
Cw5 NT ST 2.4e-17
Cw6 NT VDD 1.12e-16
Cw7 NT VSS 1.46e-16
Cw8 NT YT 1.35e-16
Cw9 ST VDD 3.1e-17
Cw10 AF NF 3.9e-17
Cw11 AF VSS 9.1e-17
Cw12 BF NF 4.4e-17
Cw13 BF VSS 8.8e-17
Cw14 BF YF 2.9e-17
Cw15 NF SF 2.6e-17
Cw16 NF VDD 1.21e-16
Cw17 NF VSS 1.38e-16
Cw18 NF YF 1.18e-16
Cw19 SF VSS 3.3e-17
Cw20 VDD VSS 2.41e-16
Cw21 VDD YT 7.02e-16
Cw22 VDD YF 5.53e-16
Cw23 VSS YT 2.106e-15
Cw24 VSS YF 1.498e-15
Cw25 YF YT 7.6e-17
.ends wddl_or2
