* HOUND reference start-up from a discharged state

* supplies, the reference on its own source so that its current can be read
Vsupply vdd 0 {vdd}
Vsupply_ref vdd_ref 0 {vdd}

* 200 kHz clock and run, each through 1 kohm with 5 ns edges
Vclk clk_source 0 pulse(0 {vdd} 0 5n 5n 2.495u 5u)
Rclk clk_source clk 1k
Vrun run_source 0 pwl(0 0 10u 0 10.005u {vdd})
Rrun run_source run 1k

* blocks
Xphases vdd 0 clk run phi1 phi2 hound_phases
Xref vdd_ref 0 phi1 phi2 run vbn ibias hound_ref
Cwphi1 phi1 0 20f
Cwphi2 phi2 0 20f
Cwvbn vbn 0 30f
Cwibias ibias 0 60f

* loads standing for the ladder's master mirror and the op-amp and follower sinks
* vbn: the master's 40 units at code 8; the metered 8 are the diode's own copy, so they carry I_PTAT
Xload_vbn1 drain_vbn vbn 0 0 sky130_fd_pr__nfet_01v8 w=1 l=4 as=0.29 ad=0.29 ps=2.58 pd=2.58
Xload_vbn2 drain_vbn vbn 0 0 sky130_fd_pr__nfet_01v8 w=1 l=4 as=0.29 ad=0.29 ps=2.58 pd=2.58
Xload_vbn3 drain_vbn vbn 0 0 sky130_fd_pr__nfet_01v8 w=1 l=4 as=0.29 ad=0.29 ps=2.58 pd=2.58
Xload_vbn4 drain_vbn vbn 0 0 sky130_fd_pr__nfet_01v8 w=1 l=4 as=0.29 ad=0.29 ps=2.58 pd=2.58
Xload_vbn5 drain_vbn vbn 0 0 sky130_fd_pr__nfet_01v8 w=1 l=4 as=0.29 ad=0.29 ps=2.58 pd=2.58
Xload_vbn6 drain_vbn vbn 0 0 sky130_fd_pr__nfet_01v8 w=1 l=4 as=0.29 ad=0.29 ps=2.58 pd=2.58
Xload_vbn7 drain_vbn vbn 0 0 sky130_fd_pr__nfet_01v8 w=1 l=4 as=0.29 ad=0.29 ps=2.58 pd=2.58
Xload_vbn8 drain_vbn vbn 0 0 sky130_fd_pr__nfet_01v8 w=1 l=4 as=0.29 ad=0.29 ps=2.58 pd=2.58
Xrest_vbn1 half vbn 0 0 sky130_fd_pr__nfet_01v8 w=1 l=4 as=0.29 ad=0.29 ps=2.58 pd=2.58
Xrest_vbn2 half vbn 0 0 sky130_fd_pr__nfet_01v8 w=1 l=4 as=0.29 ad=0.29 ps=2.58 pd=2.58
Xrest_vbn3 half vbn 0 0 sky130_fd_pr__nfet_01v8 w=1 l=4 as=0.29 ad=0.29 ps=2.58 pd=2.58
Xrest_vbn4 half vbn 0 0 sky130_fd_pr__nfet_01v8 w=1 l=4 as=0.29 ad=0.29 ps=2.58 pd=2.58
Xrest_vbn5 half vbn 0 0 sky130_fd_pr__nfet_01v8 w=1 l=4 as=0.29 ad=0.29 ps=2.58 pd=2.58
Xrest_vbn6 half vbn 0 0 sky130_fd_pr__nfet_01v8 w=1 l=4 as=0.29 ad=0.29 ps=2.58 pd=2.58
Xrest_vbn7 half vbn 0 0 sky130_fd_pr__nfet_01v8 w=1 l=4 as=0.29 ad=0.29 ps=2.58 pd=2.58
Xrest_vbn8 half vbn 0 0 sky130_fd_pr__nfet_01v8 w=1 l=4 as=0.29 ad=0.29 ps=2.58 pd=2.58
Xrest_vbn9 half vbn 0 0 sky130_fd_pr__nfet_01v8 w=1 l=4 as=0.29 ad=0.29 ps=2.58 pd=2.58
Xrest_vbn10 half vbn 0 0 sky130_fd_pr__nfet_01v8 w=1 l=4 as=0.29 ad=0.29 ps=2.58 pd=2.58
Xrest_vbn11 half vbn 0 0 sky130_fd_pr__nfet_01v8 w=1 l=4 as=0.29 ad=0.29 ps=2.58 pd=2.58
Xrest_vbn12 half vbn 0 0 sky130_fd_pr__nfet_01v8 w=1 l=4 as=0.29 ad=0.29 ps=2.58 pd=2.58
Xrest_vbn13 half vbn 0 0 sky130_fd_pr__nfet_01v8 w=1 l=4 as=0.29 ad=0.29 ps=2.58 pd=2.58
Xrest_vbn14 half vbn 0 0 sky130_fd_pr__nfet_01v8 w=1 l=4 as=0.29 ad=0.29 ps=2.58 pd=2.58
Xrest_vbn15 half vbn 0 0 sky130_fd_pr__nfet_01v8 w=1 l=4 as=0.29 ad=0.29 ps=2.58 pd=2.58
Xrest_vbn16 half vbn 0 0 sky130_fd_pr__nfet_01v8 w=1 l=4 as=0.29 ad=0.29 ps=2.58 pd=2.58
Xrest_vbn17 half vbn 0 0 sky130_fd_pr__nfet_01v8 w=1 l=4 as=0.29 ad=0.29 ps=2.58 pd=2.58
Xrest_vbn18 half vbn 0 0 sky130_fd_pr__nfet_01v8 w=1 l=4 as=0.29 ad=0.29 ps=2.58 pd=2.58
Xrest_vbn19 half vbn 0 0 sky130_fd_pr__nfet_01v8 w=1 l=4 as=0.29 ad=0.29 ps=2.58 pd=2.58
Xrest_vbn20 half vbn 0 0 sky130_fd_pr__nfet_01v8 w=1 l=4 as=0.29 ad=0.29 ps=2.58 pd=2.58
Xrest_vbn21 half vbn 0 0 sky130_fd_pr__nfet_01v8 w=1 l=4 as=0.29 ad=0.29 ps=2.58 pd=2.58
Xrest_vbn22 half vbn 0 0 sky130_fd_pr__nfet_01v8 w=1 l=4 as=0.29 ad=0.29 ps=2.58 pd=2.58
Xrest_vbn23 half vbn 0 0 sky130_fd_pr__nfet_01v8 w=1 l=4 as=0.29 ad=0.29 ps=2.58 pd=2.58
Xrest_vbn24 half vbn 0 0 sky130_fd_pr__nfet_01v8 w=1 l=4 as=0.29 ad=0.29 ps=2.58 pd=2.58
Xrest_vbn25 half vbn 0 0 sky130_fd_pr__nfet_01v8 w=1 l=4 as=0.29 ad=0.29 ps=2.58 pd=2.58
Xrest_vbn26 half vbn 0 0 sky130_fd_pr__nfet_01v8 w=1 l=4 as=0.29 ad=0.29 ps=2.58 pd=2.58
Xrest_vbn27 half vbn 0 0 sky130_fd_pr__nfet_01v8 w=1 l=4 as=0.29 ad=0.29 ps=2.58 pd=2.58
Xrest_vbn28 half vbn 0 0 sky130_fd_pr__nfet_01v8 w=1 l=4 as=0.29 ad=0.29 ps=2.58 pd=2.58
Xrest_vbn29 half vbn 0 0 sky130_fd_pr__nfet_01v8 w=1 l=4 as=0.29 ad=0.29 ps=2.58 pd=2.58
Xrest_vbn30 half vbn 0 0 sky130_fd_pr__nfet_01v8 w=1 l=4 as=0.29 ad=0.29 ps=2.58 pd=2.58
Xrest_vbn31 half vbn 0 0 sky130_fd_pr__nfet_01v8 w=1 l=4 as=0.29 ad=0.29 ps=2.58 pd=2.58
Xrest_vbn32 half vbn 0 0 sky130_fd_pr__nfet_01v8 w=1 l=4 as=0.29 ad=0.29 ps=2.58 pd=2.58
* ibias: the metered device is the diode's own copy, so it carries the line's 4 x I_PTAT; the rest
* stands for the op-amp and follower sinks
Xload_ibias drain_ibias ibias 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 as=1.16 ad=1.16 ps=8.58 pd=8.58
Xrest_ibias half ibias 0 0 sky130_fd_pr__nfet_01v8 w=56 l=1 as=16.24 ad=16.24 ps=112.58 pd=112.58
Vhalf half 0 {vdd/2}
Vmeter_vbn half drain_vbn 0
Vmeter_ibias half drain_ibias 0

.save i(Vmeter_vbn) i(Vmeter_ibias) i(Vsupply_ref) i(Vsupply) v(xref.sc) v(phi1) v(phi2)

.csparam half_vdd={vdd/2}

.control
tran 20n 1010u 0 100n uic

* non-overlap at vdd/2, one clock period near the end
meas tran phi1_fall when v(phi1)=half_vdd fall=1 td=901u
meas tran phi2_rise when v(phi2)=half_vdd rise=1 td=901u
meas tran phi2_fall when v(phi2)=half_vdd fall=1 td=901u
meas tran phi1_rise when v(phi1)=half_vdd rise=1 td=901u
let nonoverlap = phi2_rise - phi1_fall
if phi1_rise - phi2_fall < nonoverlap
  let nonoverlap = phi1_rise - phi2_fall
end
let nonoverlap = 1e9 * nonoverlap
echo "nonoverlap_ns = $&nonoverlap"

* supply currents in power-down (clock running, run low) and of the phases while running
meas tran pd_phases avg i(Vsupply) from=4u to=9u
meas tran pd_ref avg i(Vsupply_ref) from=4u to=9u
meas tran run_phases avg i(Vsupply) from=910u to=1010u
let pd_phases_na = -1e9 * pd_phases
let pd_ref_na = -1e9 * pd_ref
let phases_supply_na = -1e9 * run_phases
echo "pd_phases_na = $&pd_phases_na"
echo "pd_ref_na = $&pd_ref_na"
echo "phases_supply_na = $&phases_supply_na"

* period averages are taken by the post script
set wr_singlescale
set wr_vecnames
wrdata startup.dat i(Vmeter_vbn) i(Vmeter_ibias) v(xref.sc) i(Vsupply_ref)
rusage time
.endc

.end
