* wddl_or2, written for the tests
.subckt wddl_or2 AT AF BT BF YT YF VDD VSS
Cw0 AT VDD 0.1f
Cw1 AF AT 5e-17
Cw2 AF VSS 0.2f
Cw3 YT VSS 0.4f
.ends wddl_or2
