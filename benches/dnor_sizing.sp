dnor_x1 sizing against sg13g2_nand2_1

* Load the corner models, supply and temperature
* python3 -m icduo.measure.sizing writes sizing_corner.spice and the kit's .spiceinit
* into the run folder. The .spiceinit puts the model and standard cell folders
* on the source path, so the kit files are found by name.
.include sizing_corner.spice

* Include the cells under test
* ngspice looks for a relative path beside this bench before the run folder.
.include ../build/netlist/dnor_x1.spice
.include sg13g2_stdcell.spice

* Drive the supplies
VVDD vdd 0 {vdd}
VVSS vss 0 0

* Time dnor_x1
* PRE rises at 2 ns to start evaluation, IN rises at 5 ns and PRE falls at 10 ns.
VPRE1 pre1 0 PULSE(0 {vdd} 2n 50p 50p 7.95n 100n)
VIN1 in1 0 PULSE(0 {vdd} 5n 50p 50p 9.95n 100n)
VDIS1 dis1 0 0
XDNOR1 in1 pre1 dis1 out1 vdd vss dnor_x1
COUT1 out1 0 10f

* Time sg13g2_nand2_1
* A is next to Y and takes the edges of IN, while B at the foot is held high.
XNAND y in1 vdd vdd vss sg13g2_nand2_1
CY y 0 10f

* Hold a 1 after precharge, discharge, precharge and evaluation, 20 ns each
VPRE3 pre3 0 PWL(0 0 20n 0 20.05n {vdd} 40n {vdd} 40.05n 0 60n 0 60.05n {vdd} 80n {vdd})
VDIS3 dis3 0 PWL(0 0 20n 0 20.05n {vdd} 40n {vdd} 40.05n 0 80n 0)
VIN3 in3 0 0
XDNOR3 in3 pre3 dis3 out3 vdd vss dnor_x1
COUT3 out3 0 2f

.control
set num_threads=1
tran 2p 80n 0 5p
let supply = v(vdd)[0]
let half = supply / 2

* Measure delays at 50% of VDD
meas tran dnor_fall trig v(in1) val=$&half rise=1 targ v(out1) val=$&half fall=1
meas tran nand2_fall trig v(in1) val=$&half rise=1 targ v(y) val=$&half fall=1
meas tran dnor_rise trig v(pre1) val=$&half fall=1 targ v(out1) val=$&half rise=1
meas tran nand2_rise trig v(in1) val=$&half fall=1 targ v(y) val=$&half rise=1

* Measure the lowest held 1 in evaluation
meas tran held_min min v(out3) from=60.1n to=80n

* Print figures
let dnor_fall_ps = dnor_fall * 1e12
let nand2_fall_ps = nand2_fall * 1e12
let fall_ratio = dnor_fall / nand2_fall
let dnor_rise_ps = dnor_rise * 1e12
let nand2_rise_ps = nand2_rise * 1e12
let held_pct = held_min / supply * 100
echo "vdd_v = $&supply"
echo "dnor_fall_ps = $&dnor_fall_ps"
echo "nand2_fall_ps = $&nand2_fall_ps"
echo "fall_ratio = $&fall_ratio"
echo "dnor_rise_ps = $&dnor_rise_ps"
echo "nand2_rise_ps = $&nand2_rise_ps"
echo "held_pct = $&held_pct"
.endc

.end
