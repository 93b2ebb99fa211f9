HOUND powerdown: supply current with en low and the clock running

Vdd vdd 0 {vdd}

* 200 kHz clock with en held low, through a source impedance
Vclk clks 0 PULSE(0 {vdd} 1u 5n 5n 2.495u 5u)
Rclk clks clk 1k
Ren en 0 1k

* code 15, every trim switch on
Vtrim ts 0 {vdd}
Rt0 ts t0 1k
Rt1 ts t1 1k
Rt2 ts t2 1k
Rt3 ts t3 1k

Xhound vdd 0 clk en t0 t1 t2 t3 out ready hound
Cload out 0 10p

* the controller's gate netlist alone on its own supply, under the same inputs
Vddd vddd 0 {vdd}
Xctrl vddd 0 clk en run_alone release_alone ready_alone hound_ctrl

.include ip/hound.spice
.include build/ctrl/hound_ctrl_gates.spice

.control
save i(vdd) i(vddd) @m.xhound.xfollow.xmf1.msky130_fd_pr__nfet_03v3_nvt[id] @m.xhound.xfollow.xmf2.msky130_fd_pr__nfet_03v3_nvt[id] @m.xhound.xfollow.xmf3.msky130_fd_pr__nfet_03v3_nvt[id] @m.xhound.xfollow.xmf4.msky130_fd_pr__nfet_03v3_nvt[id] @m.xhound.xfollow.xmf5.msky130_fd_pr__nfet_03v3_nvt[id] @m.xhound.xfollow.xmf6.msky130_fd_pr__nfet_03v3_nvt[id] @m.xhound.xfollow.xmf7.msky130_fd_pr__nfet_03v3_nvt[id] @m.xhound.xfollow.xmf8.msky130_fd_pr__nfet_03v3_nvt[id] @m.xhound.xfollow.xmr1.msky130_fd_pr__nfet_03v3_nvt[id] @m.xhound.xfollow.xmr2.msky130_fd_pr__nfet_03v3_nvt[id] @m.xhound.xout.xmf1.msky130_fd_pr__nfet_03v3_nvt[id] @m.xhound.xout.xmf2.msky130_fd_pr__nfet_03v3_nvt[id]
tran 1u 100u
meas tran idd avg i(vdd) from=50u to=100u
meas tran iddd avg i(vddd) from=50u to=100u
let idd_na = -idd*1e9
let ctrl_na = -iddd*1e9
echo "idd_na = $&idd_na"
echo "ctrl_idd_na = $&ctrl_na"
meas tran i_follow0 avg @m.xhound.xfollow.xmf1.msky130_fd_pr__nfet_03v3_nvt[id] from=50u to=100u
meas tran i_follow1 avg @m.xhound.xfollow.xmf2.msky130_fd_pr__nfet_03v3_nvt[id] from=50u to=100u
meas tran i_follow2 avg @m.xhound.xfollow.xmf3.msky130_fd_pr__nfet_03v3_nvt[id] from=50u to=100u
meas tran i_follow3 avg @m.xhound.xfollow.xmf4.msky130_fd_pr__nfet_03v3_nvt[id] from=50u to=100u
meas tran i_follow4 avg @m.xhound.xfollow.xmf5.msky130_fd_pr__nfet_03v3_nvt[id] from=50u to=100u
meas tran i_follow5 avg @m.xhound.xfollow.xmf6.msky130_fd_pr__nfet_03v3_nvt[id] from=50u to=100u
meas tran i_follow6 avg @m.xhound.xfollow.xmf7.msky130_fd_pr__nfet_03v3_nvt[id] from=50u to=100u
meas tran i_follow7 avg @m.xhound.xfollow.xmf8.msky130_fd_pr__nfet_03v3_nvt[id] from=50u to=100u
let native_follow = abs(i_follow0 + i_follow1 + i_follow2 + i_follow3 + i_follow4 + i_follow5 + i_follow6 + i_follow7)*1e9
meas tran i_replica0 avg @m.xhound.xfollow.xmr1.msky130_fd_pr__nfet_03v3_nvt[id] from=50u to=100u
meas tran i_replica1 avg @m.xhound.xfollow.xmr2.msky130_fd_pr__nfet_03v3_nvt[id] from=50u to=100u
let native_replica = abs(i_replica0 + i_replica1)*1e9
meas tran i_outbuf0 avg @m.xhound.xout.xmf1.msky130_fd_pr__nfet_03v3_nvt[id] from=50u to=100u
meas tran i_outbuf1 avg @m.xhound.xout.xmf2.msky130_fd_pr__nfet_03v3_nvt[id] from=50u to=100u
let native_outbuf = abs(i_outbuf0 + i_outbuf1)*1e9
echo "native_follow_na = $&native_follow"
echo "native_replica_na = $&native_replica"
echo "native_outbuf_na = $&native_outbuf"
.endc
.end
