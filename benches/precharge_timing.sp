dnor_x1 PRE pulse width and IN setup

* Schedule
* python3 -m icduo.measure.precharge_timing writes stimulus.spice with the PRE, DIS and IN
* sources and the load. PRE rises at 3 ns (50%) in every run, the evaluation window runs
* 20 ns from there, and OUT is sampled at its end.

* Supplies
VVDD vdd 0 {vdd}
VVSS vss 0 0

* Cell under test
XDUT in pre dis out vdd vss dnor_x1
COUT out 0 {load}

.control
set num_threads=1
tran 2p 23.1n 0 10p
let supply = v(vdd)[0]

* Sample OUT in discharge before DIS falls, at the rise of PRE and at the end of evaluation
meas tran out_start find v(out) at=0.3n
meas tran out_rise find v(out) at=3n
meas tran out_end find v(out) at=23n
echo "vdd_v = $&supply"
echo "out_start_v = $&out_start"
echo "out_rise_v = $&out_rise"
echo "out_end_v = $&out_end"
.endc

.end
