nsddl_ph RESET_B release against a rising CLK edge

* Edge under test
* The CLK rise at 3.025 ns is the edge. python3 -m icduo.measure.reset_timing gives
* .param offset, the time from that edge to the RESET_B rise, both at 50%.
.param edge=3.025n

* Supplies
VVDD vdd 0 {vdd}
VVSS vss 0 0

* Clock and reset
VCLK clk 0 PULSE(0 {vdd} 1n 50p 50p 0.95n 2n)
VRESET reset_b 0 PWL(0 0 {edge+offset-25p} 0 {edge+offset+25p} {vdd})

* Generator
X1 clk reset_b pre dis vdd vss nsddl_ph
CPRE pre 0 50f
CDIS dis 0 50f

.control
set num_threads=1
tran 1p 5.2n 0 1p
let supply = v(vdd)[0]

* Sample PRE at the CLK fall after the edge and just before the next rise, and find its peak
meas tran pre_fall find v(pre) at=4.025n
meas tran pre_end find v(pre) at=5n
meas tran pre_max max v(pre) from=3.025n to=5.025n
echo "vdd_v = $&supply"
echo "pre_fall_v = $&pre_fall"
echo "pre_end_v = $&pre_end"
echo "pre_max_v = $&pre_max"
.endc

.end
