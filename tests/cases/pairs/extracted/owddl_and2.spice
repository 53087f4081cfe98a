* owddl_and2, written for the tests
.subckt owddl_and2 AT AF BT BF YT YF VDD VSS
Cw0 YT VDD 0.2f
Cw1 VSS YT 1.5e-16
Cw2 YT nt 50a
Cw3 YF VSS 0.3f
Cw4 AT BT 0.1f
.ends owddl_and2
