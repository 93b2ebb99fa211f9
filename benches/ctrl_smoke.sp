hound_ctrl smoke test: sequence, clear and power-down current
* make writes build/ctrl/ctrl_smoke_gates.sp, the same deck on the gate netlist

.include build/ctrl/hound_ctrl_cosim.spice

* Supplies; the controller has its own so that its current is seen alone
vsupply vdd 0 {vdd}
vcontroller vdd_controller 0 {vdd}

* Clock and enable, each through 1 kohm with 5 ns edges
vclock clock_source 0 pulse(0 {vdd} 0 5n 5n 2.495u 5u)
rclock clock_source clk 1k
venable enable_source 0 pwl(0 0 100u 0 100.005u {vdd} 2.7m {vdd} 2.700005m 0 2.8m 0 2.800005m {vdd})
renable enable_source en 1k

xcontroller vdd_controller 0 clk en run release ready hound_ctrl

* Loads: run reaches every analog block, release the op-amp and gain stage, ready the macro pin
crun run 0 50f
crelease release 0 20f
cready ready 0 100f

.save v(en) v(run) v(release) v(ready) i(vcontroller)
* The step is held to 1 us between clock edges, since the default limit of one output step
* would take 150000 steps. With the default reltol, steps across a clock edge grow long enough
* for the kit flip-flops of the gate netlist to race through and miscount.
.option method=gear reltol=1e-4 klu
.tran 100n 3m 0 1u

* Sequence
.meas tran t_en_rise when v(en)={vdd/2} rise=1
.meas tran t_run_rise when v(run)={vdd/2} rise=1
.meas tran t_release_rise when v(release)={vdd/2} rise=1
.meas tran t_ready_rise when v(ready)={vdd/2} rise=1
.meas tran run_after_en_us param='(t_run_rise - t_en_rise) * 1e6'
.meas tran release_after_run_clocks param='(t_release_rise - t_run_rise) * 200e3'
.meas tran ready_after_run_clocks param='(t_ready_rise - t_run_rise) * 200e3'

* Clear when en falls, and a second start
.meas tran t_en_fall when v(en)={vdd/2} fall=1
.meas tran t_run_fall when v(run)={vdd/2} fall=1
.meas tran t_release_fall when v(release)={vdd/2} fall=1
.meas tran t_ready_fall when v(ready)={vdd/2} fall=1
.meas tran run_fall_ns param='(t_run_fall - t_en_fall) * 1e9'
.meas tran release_fall_ns param='(t_release_fall - t_en_fall) * 1e9'
.meas tran ready_fall_ns param='(t_ready_fall - t_en_fall) * 1e9'
.meas tran t_en_rise_again when v(en)={vdd/2} rise=2
.meas tran t_run_rise_again when v(run)={vdd/2} rise=2
.meas tran run_again_after_en_us param='(t_run_rise_again - t_en_rise_again) * 1e6'
.meas tran release_after_restart_max_v max v(release) from=2.75m to=3m
.meas tran ready_after_restart_max_v max v(ready) from=2.75m to=3m

* Controller supply current, averaged over 50 us: before the first start, while counting, after the clear
.meas tran idd_before_start avg i(vcontroller) from=40u to=90u
.meas tran idd_counting avg i(vcontroller) from=1m to=1.05m
.meas tran idd_after_clear avg i(vcontroller) from=2.74m to=2.79m
.meas tran idd_power_down_na param='-idd_before_start * 1e9'
.meas tran idd_counting_na param='-idd_counting * 1e9'
.meas tran idd_after_clear_na param='-idd_after_clear * 1e9'

.end
