* owddl_and2 stand-in of the PDK pair with YT and YF exchanged, test input of tests/test_owddl_delay.py
* It needs the extracted sg13g2_and2_1 and sg13g2_or2_1 beside it.
.subckt owddl_and2 AT AF BT BF YT YF VDD VSS
xtrue YF AT BT VDD VSS sg13g2_and2_1
xfalse YT AF BF VDD VSS sg13g2_or2_1
.ends owddl_and2
