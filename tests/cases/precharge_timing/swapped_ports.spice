* dnor_x1 with PRE and DIS exchanged
.subckt dnor_x1 IN DIS PRE OUT VDD VSS
X0 OUT IN n1 VSS sg13_lv_nmos w=0.74u l=0.13u
X1 VDD PRE OUT VDD sg13_lv_pmos w=0.6u l=0.13u
X2 n1 DIS OUT VSS sg13_lv_nmos w=0.74u l=0.13u
X3 VSS PRE n1 VSS sg13_lv_nmos w=0.74u l=0.13u
.ends dnor_x1
