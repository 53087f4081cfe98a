.subckt wrong_nodes IN OUT VDD VSS
XM1 OUT IN VDD sg13_lv_pmos w=0.84u l=0.13u ng=1 m=1
.ends
