* nsddl_dff with PRE and DIS exchanged in its port list
.subckt nsddl_dff DT DF DIS PRE QT QF VDD VSS
.ends
