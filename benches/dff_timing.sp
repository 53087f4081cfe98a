nsddl_dff setup, hold and DIS-to-PRE gap with ideal PRE and DIS

* Schedule
* python3 -m icduo.measure.dff_timing writes stimulus.spice with the PRE and DIS sources, the
* IN sources of both driver DNORs and the load. Every walk ends by 18 ns.

* Supplies
VVDD vdd 0 {vdd}
VVSS vss 0 0

* Data rails from two dnor_x1
XDRT int pre dis dt vdd vss dnor_x1
XDRF inf pre dis df vdd vss dnor_x1

* Cell under test
XDUT dt df pre dis qt qf vdd vss nsddl_dff
CQT qt 0 {load}
CQF qf 0 {load}

.control
set num_threads=1
tran 1p 18n 0 10p

* Write the waveforms for python3 -m icduo.measure.dff_timing
set wr_singlescale
set wr_vecnames
wrdata waves.txt v(vdd) v(pre) v(dis) v(dt) v(df) v(qt) v(qf)
.endc

.end
