.subckt no_ends IN OUT VDD VSS
XM1 OUT IN VDD VDD sg13_lv_pmos w=0.84u l=0.13u ng=1 m=1
XM2 OUT IN VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
