nsddl_ph phases at a 2 ns clock with 50 fF on PRE and DIS

* Schedule
* RESET_B is asserted while the clocks are low and released at a falling edge of CLK1.
.param period=2n
.param edge=50p
.param release=8.025n
.csparam release={release}

* Supplies
VVDD vdd 0 {vdd}
VVSS vss 0 0

* Clocks
* CLK1 rises at 1.025 ns and CLK2 50 ps later, both measured at 50%.
VCLK1 clk1 0 PULSE(0 {vdd} 1n {edge} {edge} {period/2-edge} {period})
VCLK2 clk2 0 PULSE(0 {vdd} {1n+50p} {edge} {edge} {period/2-edge} {period})

* Shared reset
VRESET reset_b 0 PWL(0 {vdd} 0.475n {vdd} 0.525n 0 {release-edge/2} 0 {release+edge/2} {vdd})

* Generators
X1 clk1 reset_b pre1 dis1 vdd vss nsddl_ph
X2 clk2 reset_b pre2 dis2 vdd vss nsddl_ph
CPRE1 pre1 0 50f
CDIS1 dis1 0 50f
CPRE2 pre2 0 50f
CDIS2 dis2 0 50f

* Start X1 from q = 1 and X2 from q = 0
* The master follows !q because both clocks start low.
.ic v(x1.q)={vdd} v(x1.qb)=0 v(x1.m1)=0 v(x1.m2)={vdd}
.ic v(x2.q)=0 v(x2.qb)={vdd} v(x2.m1)={vdd} v(x2.m2)=0

.control
set num_threads=1
tran 5p 42n 0 5p

* Print the release and write the waveforms for python3 -m icduo.measure.phases
let release_ns = release * 1e9
echo "release_ns = $&release_ns"
set wr_singlescale
set wr_vecnames
wrdata phases.txt v(vdd) v(reset_b) v(clk1) v(pre1) v(dis1) v(clk2) v(pre2) v(dis2)
.endc

.end
