* dnor_x1 with its three nmos widened to 2.2 um, three fingers of unequal width (735, 735 and 730 nm)
.subckt dnor_x1 IN PRE DIS OUT VDD VSS
*.PININFO IN:I PRE:I DIS:I OUT:O VDD:B VSS:B
XM1 OUT PRE VDD VDD sg13_lv_pmos w=0.60u l=0.13u ng=1 m=1
XM3 OUT IN n1 VSS sg13_lv_nmos w=2.2u l=0.13u ng=1 m=1
XM4 OUT DIS n1 VSS sg13_lv_nmos w=2.2u l=0.13u ng=1 m=1
XM2 n1 PRE VSS VSS sg13_lv_nmos w=2.2u l=0.13u ng=1 m=1
.ends
