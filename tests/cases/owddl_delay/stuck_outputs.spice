* owddl_and2 stand-in whose outputs never leave the spacer, test input of tests/test_owddl_delay.py
.subckt owddl_and2 AT AF BT BF YT YF VDD VSS
R1 YT VSS 1k
R2 YF VSS 1k
.ends owddl_and2
