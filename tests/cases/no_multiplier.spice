.subckt no_multiplier IN OUT VDD VSS
XM1 OUT IN VDD VDD sg13_lv_pmos w=0.84u l=0.13u ng=1
.ends
