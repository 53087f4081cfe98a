** clocked inverter: a series stack in both rows, so the gap inside each stack has no contact
.subckt clocked_inverter A CK CKB Y VDD VSS
XMN1 Y CK x VSS sg13_lv_nmos w=0.42u l=0.13u ng=1 m=1
XMN2 x A VSS VSS sg13_lv_nmos w=0.42u l=0.13u ng=1 m=1
XMP1 Y CKB y VDD sg13_lv_pmos w=0.42u l=0.13u ng=1 m=1
XMP2 y A VDD VDD sg13_lv_pmos w=0.42u l=0.13u ng=1 m=1
.ends
