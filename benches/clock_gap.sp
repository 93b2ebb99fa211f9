HOUND clock gap: the whole circuit at code 8 with the clock held low for gap seconds from gap_start

* gap and gap_start come from signoff's --at; the run stops 2 ms after the clock returns
.csparam stop={gap_start + gap + 2m}

Vdd vdd 0 {vdd}

* 200 kHz clock, held low through the gap, and enable, through a source impedance
Vclk_level clk_level 0 PULSE(0 1 1u 5n 5n 2.495u 5u)
Vclock_on clock_on 0 PWL(0 1 {gap_start} 1 {gap_start + 5n} 0 {gap_start + gap} 0 {gap_start + gap + 5n} 1)
Bclk clks 0 V={vdd}*v(clk_level)*v(clock_on)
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
* I_PTAT is read as the drain current of the reference's vbn leg cascode, whose drain is the ladder's
* vbn diode. The ladder is extracted, so its own devices can't be named.
save v(out) v(en) v(clk) v(ready) v(xhound.release) v(xhound.run) @m.xhound.xref.xleg_vbn_cascode.msky130_fd_pr__pfet_01v8_lvt[id]
* trtol stays at 7 under the controller's bridges, as in osc
set xtrtol=7
tran 1u $&stop
linearize v(out) v(en) v(clk) v(ready) v(xhound.release) v(xhound.run) @m.xhound.xref.xleg_vbn_cascode.msky130_fd_pr__pfet_01v8_lvt[id]
let iptat = @m.xhound.xref.xleg_vbn_cascode.msky130_fd_pr__pfet_01v8_lvt[id]
set wr_singlescale
set wr_vecnames
wrdata clock_gap.txt v(out) v(en) v(clk) v(ready) v(xhound.release) v(xhound.run) iptat
.endc
.end
