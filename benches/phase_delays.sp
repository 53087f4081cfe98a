nsddl_ph clock to output delays at a 2 ns clock with 50 fF on PRE and DIS

* Supplies
VVDD vdd 0 {vdd}
VVSS vss 0 0

* Clock and reset
* CLK rises at 1.025 ns and every 2 ns after, and RESET_B rises with the CLK fall at 2.025 ns.
VCLK clk 0 PULSE(0 {vdd} 1n 50p 50p 0.95n 2n)
VRESET reset_b 0 PWL(0 0 2n 0 2.05n {vdd})

* Generator
X1 clk reset_b pre dis vdd vss nsddl_ph
CPRE pre 0 50f
CDIS dis 0 50f

.control
set num_threads=1
tran 5p 10n 0 5p
let half = v(vdd)[0] / 2

* Time the second data cycle, which evaluates from the CLK rise at 7.025 ns
meas tran high trig v(clk) val=$&half rise=1 td=6.5n targ v(clk) val=$&half fall=1 td=6.5n
meas tran low trig v(clk) val=$&half fall=1 td=7.5n targ v(clk) val=$&half rise=1 td=7.5n
meas tran pre_rise trig v(clk) val=$&half rise=1 td=6.5n targ v(pre) val=$&half rise=1 td=6.5n
meas tran dis_rise trig v(clk) val=$&half fall=1 td=7.5n targ v(dis) val=$&half rise=1 td=7.5n
meas tran dis_fall trig v(clk) val=$&half rise=1 td=8.5n targ v(dis) val=$&half fall=1 td=8.5n
meas tran pre_fall trig v(clk) val=$&half rise=1 td=8.5n targ v(pre) val=$&half fall=1 td=8.5n

* Print figures in ns
let high_ns = high * 1e9
let low_ns = low * 1e9
let pre_rise_ns = pre_rise * 1e9
let dis_rise_ns = dis_rise * 1e9
let dis_fall_ns = dis_fall * 1e9
let pre_fall_ns = pre_fall * 1e9
echo "high_ns = $&high_ns"
echo "low_ns = $&low_ns"
echo "pre_rise_ns = $&pre_rise_ns"
echo "dis_rise_ns = $&dis_rise_ns"
echo "dis_fall_ns = $&dis_fall_ns"
echo "pre_fall_ns = $&pre_fall_ns"
.endc

.end
