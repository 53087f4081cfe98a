* dnor_x1, hand written
.subckt dnor_x1 IN PRE DIS OUT VDD VSS
Cw0 OUT VSS 0.25f
Cw1 IN VSS 0.1f
.ends dnor_x1
