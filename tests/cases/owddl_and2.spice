** owddl_and2 as xschem writes it, with the schematic path left out
.subckt owddl_and2 AT AF BT BF YT YF VDD VSS
*.PININFO AT:I AF:I BT:I BF:I YT:O YF:O VDD:B VSS:B
XMPAT NT AT VDD VDD sg13_lv_pmos w=0.92u l=0.13u ng=1 m=1
XMPBT NT BT VDD VDD sg13_lv_pmos w=0.92u l=0.13u ng=1 m=1
XMNAT NT AT ST VSS sg13_lv_nmos w=0.52u l=0.13u ng=1 m=1
XMNBT ST BT VSS VSS sg13_lv_nmos w=0.52u l=0.13u ng=1 m=1
XMPIT YT NT VDD VDD sg13_lv_pmos w=1.18u l=0.13u ng=1 m=1
XMNIT YT NT VSS VSS sg13_lv_nmos w=0.78u l=0.13u ng=1 m=1
XMPAF NF AF SF VDD sg13_lv_pmos w=1.03u l=0.13u ng=1 m=1
XMPBF SF BF VDD VDD sg13_lv_pmos w=1.01u l=0.13u ng=1 m=1
XMNAF NF AF VSS VSS sg13_lv_nmos w=0.4u l=0.13u ng=1 m=1
XMNBF NF BF VSS VSS sg13_lv_nmos w=0.4u l=0.13u ng=1 m=1
XMPIF YF NF VDD VDD sg13_lv_pmos w=1.18u l=0.13u ng=1 m=1
XMNIF YF NF VSS VSS sg13_lv_nmos w=0.78u l=0.13u ng=1 m=1
.ends
