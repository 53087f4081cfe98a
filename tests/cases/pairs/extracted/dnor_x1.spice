* dnor_x1, written for the tests
.subckt dnor_x1 IN PRE DIS OUT VDD VSS
Cw0 OUT VSS 0.25f
Cw1 IN VSS 0.1f
.ends dnor_x1
