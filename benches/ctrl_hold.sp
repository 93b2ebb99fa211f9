HOUND controller alone, holding: the gate netlist started at count 512 with run high
* benches/osc.py adds this controller's power to the osc run, where the RTL behind the bridges draws nothing

.include build/ctrl/hound_ctrl_gates.spice

* The controller has its own supply, so that its current is seen alone
vcontroller vdd_controller 0 {vdd}

* osc's clock, through 1 kohm with 5 ns edges, and en high throughout
vclock clock_source 0 pulse(0 {vdd} 1u 5n 5n 2.495u 5u)
rclock clock_source clk 1k
venable enable_source 0 {vdd}
renable enable_source en 1k

xcontroller vdd_controller 0 clk en run release ready hound_ctrl

* The macro's wire loads
crun run 0 40f
crelease release 0 20f

* Count 512 and both synchroniser stages high, set on the master (a_543_47#, a_761_289#) and slave
* (a_1108_47#, a_1283_21#) latches of each kit dfrtp_1, since Q alone would not hold through the first edge.
* The instance names are Yosys's (x192 to x201 are count_0 to count_9, x202 and x203 the synchroniser),
* so a new synthesis must be checked here. osc.py fails when the count does not read 512.
.ic v(xcontroller.x192.a_543_47#)={vdd} v(xcontroller.x192.a_761_289#)=0 v(xcontroller.x192.a_1108_47#)=0 v(xcontroller.x192.a_1283_21#)={vdd}
+ v(xcontroller.x193.a_543_47#)={vdd} v(xcontroller.x193.a_761_289#)=0 v(xcontroller.x193.a_1108_47#)=0 v(xcontroller.x193.a_1283_21#)={vdd}
+ v(xcontroller.x194.a_543_47#)={vdd} v(xcontroller.x194.a_761_289#)=0 v(xcontroller.x194.a_1108_47#)=0 v(xcontroller.x194.a_1283_21#)={vdd}
+ v(xcontroller.x195.a_543_47#)={vdd} v(xcontroller.x195.a_761_289#)=0 v(xcontroller.x195.a_1108_47#)=0 v(xcontroller.x195.a_1283_21#)={vdd}
+ v(xcontroller.x196.a_543_47#)={vdd} v(xcontroller.x196.a_761_289#)=0 v(xcontroller.x196.a_1108_47#)=0 v(xcontroller.x196.a_1283_21#)={vdd}
+ v(xcontroller.x197.a_543_47#)={vdd} v(xcontroller.x197.a_761_289#)=0 v(xcontroller.x197.a_1108_47#)=0 v(xcontroller.x197.a_1283_21#)={vdd}
+ v(xcontroller.x198.a_543_47#)={vdd} v(xcontroller.x198.a_761_289#)=0 v(xcontroller.x198.a_1108_47#)=0 v(xcontroller.x198.a_1283_21#)={vdd}
+ v(xcontroller.x199.a_543_47#)={vdd} v(xcontroller.x199.a_761_289#)=0 v(xcontroller.x199.a_1108_47#)=0 v(xcontroller.x199.a_1283_21#)={vdd}
+ v(xcontroller.x200.a_543_47#)={vdd} v(xcontroller.x200.a_761_289#)=0 v(xcontroller.x200.a_1108_47#)=0 v(xcontroller.x200.a_1283_21#)={vdd}
+ v(xcontroller.x201.a_543_47#)=0 v(xcontroller.x201.a_761_289#)={vdd} v(xcontroller.x201.a_1108_47#)={vdd} v(xcontroller.x201.a_1283_21#)=0
+ v(xcontroller.x202.a_543_47#)=0 v(xcontroller.x202.a_761_289#)={vdd} v(xcontroller.x202.a_1108_47#)={vdd} v(xcontroller.x202.a_1283_21#)=0
+ v(xcontroller.x203.a_543_47#)=0 v(xcontroller.x203.a_761_289#)={vdd} v(xcontroller.x203.a_1108_47#)={vdd} v(xcontroller.x203.a_1283_21#)=0

* The smoke deck's settings
.option method=gear reltol=1e-4 klu

.control
save i(vcontroller) v(vdd_controller) v(ready) v(xcontroller.count_0) v(xcontroller.count_1)
+ v(xcontroller.count_2) v(xcontroller.count_3) v(xcontroller.count_4) v(xcontroller.count_5)
+ v(xcontroller.count_6) v(xcontroller.count_7) v(xcontroller.count_8) v(xcontroller.count_9)
tran 100n 110u 0 1u

* Power over 20 clocks from 10 us
meas tran idd avg i(vcontroller) from=10u to=110u
meas tran vsupply avg v(vdd_controller) from=10u to=110u
let power = -idd*vsupply*1e6
echo "ctrl_holding_uw = $&power"

* Count at the end, and ready low at any time after the start
meas tran ready_min min v(ready) from=10u to=110u
let ready_low = ready_min lt vsupply/2
echo "ctrl_ready_low = $&ready_low"
let count = 0
foreach bit 0 1 2 3 4 5 6 7 8 9
  meas tran level find v(xcontroller.count_$bit) at=109.5u
  let count = count + (level gt vsupply/2)*2^$bit
end
echo "ctrl_count = $&count"
.endc
.end
