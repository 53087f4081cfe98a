dnor_x1 through precharge, evaluation, discharge and the DIS-to-PRE gap

* Schedule
* tests/test_verilog.py::test_dnor_model_gap writes stimulus.spice with the PRE, DIS and
* IN sources of its schedule and includes it after this title, with the corner and the
* extracted dnor_x1. The run lasts 26 ns and OUT drives 2 fF.

* Supplies
VVDD vdd 0 {vdd}
VVSS vss 0 0

* Cell under test
XDUT in pre dis out vdd vss dnor_x1
COUT out 0 2f

.control
set num_threads=1
tran 2p 26n 0 10p

* Write the waveforms for the test
set wr_singlescale
set wr_vecnames
wrdata waves.txt v(vdd) v(in) v(pre) v(dis) v(out)
.endc

.end
