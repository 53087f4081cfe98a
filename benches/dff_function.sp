nsddl_dff function walk with PRE and DIS from nsddl_ph at a 2 ns clock

* Schedule
* CLK rises at 1.025 ns and every 2 ns after, and RESET_B rises with the CLK fall at 2.025 ns,
* so the CLK rise at 3.025 ns starts the first evaluation. python3 -m icduo.measure.dff_function
* writes stimulus.spice with the IN sources of both driver DNORs and the load.

* Supplies
VVDD vdd 0 {vdd}
VVSS vss 0 0

* Clock and reset
VCLK clk 0 PULSE(0 {vdd} 1n 50p 50p 0.95n 2n)
VRESET reset_b 0 PWL(0 0 2n 0 2.05n {vdd})

* Phase generator with the load of its README beside the cells
XPH clk reset_b pre dis vdd vss nsddl_ph
CPRE pre 0 50f
CDIS dis 0 50f

* Data rails from two dnor_x1
XDRT int pre dis dt vdd vss dnor_x1
XDRF inf pre dis df vdd vss dnor_x1

* Cell under test
XDUT dt df pre dis qt qf vdd vss nsddl_dff
CQT qt 0 {load}
CQF qf 0 {load}

.control
set num_threads=1
tran 1p 36n 0 10p

* Write the waveforms for python3 -m icduo.measure.dff_function
set wr_singlescale
set wr_vecnames
wrdata waves.txt v(vdd) v(clk) v(pre) v(dis) v(dt) v(df) v(qt) v(qf)
.endc

.end
