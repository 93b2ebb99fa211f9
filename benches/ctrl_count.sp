HOUND controller alone, counting: the gate netlist from en through 64 clocks
* benches/osc.py adds this controller's power to the osc run, where the RTL behind the bridges draws nothing

.include build/ctrl/hound_ctrl_gates.spice

* The controller has its own supply, so that its current is seen alone
vcontroller vdd_controller 0 {vdd}

* osc's clock and enable, each through 1 kohm with 5 ns edges
vclock clock_source 0 pulse(0 {vdd} 1u 5n 5n 2.495u 5u)
rclock clock_source clk 1k
venable enable_source 0 pwl(0 0 100u 0 100.005u {vdd})
renable enable_source en 1k

xcontroller vdd_controller 0 clk en run release ready hound_ctrl

* The macro's wire loads
crun run 0 40f
crelease release 0 20f

* The smoke deck's settings
.option method=gear reltol=1e-4 klu

.control
save i(vcontroller) v(vdd_controller) v(run) v(xcontroller.count_0) v(xcontroller.count_1) v(xcontroller.count_2)
+ v(xcontroller.count_3) v(xcontroller.count_4) v(xcontroller.count_5) v(xcontroller.count_6)
+ v(xcontroller.count_7) v(xcontroller.count_8) v(xcontroller.count_9)
tran 100n 420u 0 1u

* Power over the 60 clocks from 120 us
meas tran idd avg i(vcontroller) from=120u to=420u
meas tran vsupply avg v(vdd_controller) from=120u to=420u
let power = -idd*vsupply*1e6
echo "ctrl_counting_uw = $&power"

* Count after the last clock. run rises on the second falling clock edge after en (108.5 us), and each
* later falling edge up to 418.5 us counts one, so the count reads 62 unless a count was skipped.
meas tran run_s when v(run)=0.9 rise=1
let count = 0
foreach bit 0 1 2 3 4 5 6 7 8 9
  meas tran level find v(xcontroller.count_$bit) at=419.5u
  let count = count + (level gt vsupply/2)*2^$bit
end
echo "ctrl_count = $&count"
.endc
.end
