* hound_phases: non-overlapping two-phase clock

.subckt hound_phases vdd vss clk run phi1 phi2

* input gate, clk_n = not (clk and run)
* While run is low only this gate's inputs move, and its output stays high.
Xgate_clk_p clk_n clk vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 as=0.12 ad=0.12 ps=1.42 pd=1.42 $ L=0.5, a minimum-length PMOS leaks nA at fast 70 C
Xgate_run_p clk_n run vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 as=0.12 ad=0.12 ps=1.42 pd=1.42 $ L=0.5 for leakage
Xgate_clk_n clk_n clk gate_mid vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42 $ minimum
Xgate_run_n gate_mid run vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42 $ minimum

* gated clock and enable inverters
Xclk_on_p clk_on clk_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 as=0.12 ad=0.12 ps=1.42 pd=1.42 $ L=0.5 for leakage
Xclk_on_n clk_on clk_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42 $ minimum
Xrun_n_p run_n run vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 as=0.12 ad=0.12 ps=1.42 pd=1.42 $ L=0.5 for leakage
Xrun_n_n run_n run vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42 $ minimum

* phase 1 gate, NOR of clk_n, phi2 and run_n
* The series PMOS next to the output (gate on the static run_n) is long, so the output rises slowly and sets
* the non-overlap (about 13 ns at fast, 35 ns at slow), while the parallel NMOS ends a phase at once.
Xnor1_phi_p nor1_a phi2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 as=0.12 ad=0.12 ps=1.42 pd=1.42 $ small load on phi2
Xnor1_clk_p nor1_b clk_n nor1_a vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 as=0.12 ad=0.12 ps=1.42 pd=1.42 $ small load on clk_n
Xnor1_run_p nor1 run_n nor1_b vdd sky130_fd_pr__pfet_01v8 w=0.42 l=12 as=0.12 ad=0.12 ps=1.42 pd=1.42 $ long, sets the delay
Xnor1_phi_n nor1 phi2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42 $ minimum
Xnor1_clk_n nor1 clk_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42 $ minimum
Xnor1_run_n nor1 run_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42 $ minimum

* phase 1 buffer
Xbuf1_p buf1 nor1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=2 as=0.12 ad=0.12 ps=1.42 pd=1.42 $ long, limits the crowbar current on the slow edge
Xbuf1_n buf1 nor1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 as=0.12 ad=0.12 ps=1.42 pd=1.42 $ long, limits the crowbar current
Xout1_p phi1 buf1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 as=0.24 ad=0.24 ps=2.26 pd=2.26 $ sharp edges into the switch gates
Xout1_n phi1 buf1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42 $ minimum

* phase 2 gate, NOR of clk_on, phi1 and run_n
Xnor2_phi_p nor2_a phi1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 as=0.12 ad=0.12 ps=1.42 pd=1.42 $ small load on phi1
Xnor2_clk_p nor2_b clk_on nor2_a vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 as=0.12 ad=0.12 ps=1.42 pd=1.42 $ small load on clk_on
Xnor2_run_p nor2 run_n nor2_b vdd sky130_fd_pr__pfet_01v8 w=0.42 l=12 as=0.12 ad=0.12 ps=1.42 pd=1.42 $ long, sets the delay
Xnor2_phi_n nor2 phi1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42 $ minimum
Xnor2_clk_n nor2 clk_on vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42 $ minimum
Xnor2_run_n nor2 run_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42 $ minimum

* phase 2 buffer
Xbuf2_p buf2 nor2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=2 as=0.12 ad=0.12 ps=1.42 pd=1.42 $ long, limits the crowbar current on the slow edge
Xbuf2_n buf2 nor2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 as=0.12 ad=0.12 ps=1.42 pd=1.42 $ long, limits the crowbar current
Xout2_p phi2 buf2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 as=0.24 ad=0.24 ps=2.26 pd=2.26 $ sharp edges into the switch gates
Xout2_n phi2 buf2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42 $ minimum

* wire loads
Cw_clk_n clk_n vss 3f
Cw_clk_on clk_on vss 3f
Cw_run_n run_n vss 3f
Cw_nor1 nor1 vss 2f
Cw_nor2 nor2 vss 2f
Cw_buf1 buf1 vss 2f
Cw_buf2 buf2 vss 2f

.ends hound_phases
