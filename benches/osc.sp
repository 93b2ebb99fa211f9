HOUND osc: the whole circuit from enable at code 8, 3 ms

Vdd vdd 0 {vdd}

* 200 kHz clock and enable, through a source impedance
Vclk clks 0 PULSE(0 {vdd} 1u 5n 5n 2.495u 5u)
Rclk clks clk 1k
Ven ens 0 PWL(0 0 100u 0 100.005u {vdd})
Ren ens en 1k

* code 8
Rt0 t0 0 1k
Rt1 t1 0 1k
Rt2 t2 0 1k
Vt3 t3s 0 {vdd}
Rt3 t3s t3 1k

Xhound vdd 0 clk en t0 t1 t2 t3 out ready hound
Cload out 0 10p

.include ip/hound.spice
.include build/ctrl/hound_ctrl_cosim.spice

.control
save v(out) v(en) v(ready) v(vdd) i(vdd) v(xhound.drive) v(xhound.release)
* The controller's XSPICE bridges make ngspice cut trtol from 7 to 1 for every device, which more than
* doubles the timepoints. xtrtol keeps the default of 7. ready rises 512 clocks after en, near 2.67 ms.
set xtrtol=7
tran 1u 3m
meas tran idd avg i(vdd) from=2m to=3m
meas tran vsupply avg v(vdd) from=2m to=3m
let power = -idd*vsupply*1e6
echo "power_uw = $&power"
meas tran ready_ms when v(ready)=0.9 rise=1
let ready_ms = ready_ms*1e3
echo "ready_ms = $&ready_ms"
meas tran release_s when v(xhound.release)=0.9 rise=1
meas tran drive_held find v(xhound.drive) at=release_s
let after = release_s + 20u
meas tran drive_after find v(xhound.drive) at=after
let release_step_mv = (drive_after - drive_held)*1e3
echo "release_step_mv = $&release_step_mv"
rusage totcputime
linearize v(out) v(en) v(xhound.drive)
set wr_singlescale
set wr_vecnames
wrdata osc.txt v(out) v(en) v(xhound.drive)
.endc
.end
