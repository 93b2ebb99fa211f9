* HOUND reference start-up from a discharged state

* supplies, the reference on its own source so that its current can be read
* After the start-up run at the corner's supply both step to the other two of 1.62, 1.8 and 1.98 V, 400 us
* each, so that I_PTAT can be compared over the supply range at the corner's process and temperature. The hold
* capacitor sets a slow mode near 100 us, so a shorter segment reads a supply step's recovery, not its level.
.param vseg1={vdd < 1.7 ? 1.8 : 1.62}
.param vseg2={vdd > 1.9 ? 1.8 : 1.98}
Vsupply vdd 0 pwl(0 {vdd} 1010u {vdd} 1011u {vseg1} 1410u {vseg1} 1411u {vseg2} 1810u {vseg2})
Vsupply_ref vdd_ref 0 pwl(0 {vdd} 1010u {vdd} 1011u {vseg1} 1410u {vseg1} 1411u {vseg2} 1810u {vseg2})

* 200 kHz clock and run, each through 1 kohm with 5 ns edges, at the supply's level
Vclk_level clk_level 0 pulse(0 1 0 5n 5n 2.495u 5u)
Bclk clk_source 0 V=v(clk_level)*v(vdd)
Rclk clk_source clk 1k
Vrun_level run_level 0 pwl(0 0 10u 0 10.005u 1)
Brun run_source 0 V=v(run_level)*v(vdd)
Rrun run_source run 1k

* blocks
Xphases vdd 0 clk run phi1 phi2 hound_phases
Xref vdd_ref 0 phi1 phi2 run vbn ibias hound_ref
Cwphi1 phi1 0 20f
Cwphi2 phi2 0 20f
Cwvbn vbn 0 30f
Cwibias ibias 0 60f

* vbn: a copy of the ladder's diode, 24 units under their cascode, metered, so it carries I_PTAT
Vmeter_vbn vbn vbn_meter 0
Xload_cascode vbn_meter vbn load_dio 0 sky130_fd_pr__nfet_01v8_lvt w=30 l=1 as=8.7 ad=8.7 ps=60.58 pd=60.58
Xload_vbn1 load_dio vbn 0 0 sky130_fd_pr__nfet_01v8 w=2 l=8 as=0.58 ad=0.58 ps=4.58 pd=4.58
Xload_vbn2 load_dio vbn 0 0 sky130_fd_pr__nfet_01v8 w=2 l=8 as=0.58 ad=0.58 ps=4.58 pd=4.58
Xload_vbn3 load_dio vbn 0 0 sky130_fd_pr__nfet_01v8 w=2 l=8 as=0.58 ad=0.58 ps=4.58 pd=4.58
Xload_vbn4 load_dio vbn 0 0 sky130_fd_pr__nfet_01v8 w=2 l=8 as=0.58 ad=0.58 ps=4.58 pd=4.58
Xload_vbn5 load_dio vbn 0 0 sky130_fd_pr__nfet_01v8 w=2 l=8 as=0.58 ad=0.58 ps=4.58 pd=4.58
Xload_vbn6 load_dio vbn 0 0 sky130_fd_pr__nfet_01v8 w=2 l=8 as=0.58 ad=0.58 ps=4.58 pd=4.58
Xload_vbn7 load_dio vbn 0 0 sky130_fd_pr__nfet_01v8 w=2 l=8 as=0.58 ad=0.58 ps=4.58 pd=4.58
Xload_vbn8 load_dio vbn 0 0 sky130_fd_pr__nfet_01v8 w=2 l=8 as=0.58 ad=0.58 ps=4.58 pd=4.58
Xload_vbn9 load_dio vbn 0 0 sky130_fd_pr__nfet_01v8 w=2 l=8 as=0.58 ad=0.58 ps=4.58 pd=4.58
Xload_vbn10 load_dio vbn 0 0 sky130_fd_pr__nfet_01v8 w=2 l=8 as=0.58 ad=0.58 ps=4.58 pd=4.58
Xload_vbn11 load_dio vbn 0 0 sky130_fd_pr__nfet_01v8 w=2 l=8 as=0.58 ad=0.58 ps=4.58 pd=4.58
Xload_vbn12 load_dio vbn 0 0 sky130_fd_pr__nfet_01v8 w=2 l=8 as=0.58 ad=0.58 ps=4.58 pd=4.58
Xload_vbn13 load_dio vbn 0 0 sky130_fd_pr__nfet_01v8 w=2 l=8 as=0.58 ad=0.58 ps=4.58 pd=4.58
Xload_vbn14 load_dio vbn 0 0 sky130_fd_pr__nfet_01v8 w=2 l=8 as=0.58 ad=0.58 ps=4.58 pd=4.58
Xload_vbn15 load_dio vbn 0 0 sky130_fd_pr__nfet_01v8 w=2 l=8 as=0.58 ad=0.58 ps=4.58 pd=4.58
Xload_vbn16 load_dio vbn 0 0 sky130_fd_pr__nfet_01v8 w=2 l=8 as=0.58 ad=0.58 ps=4.58 pd=4.58
Xload_vbn17 load_dio vbn 0 0 sky130_fd_pr__nfet_01v8 w=2 l=8 as=0.58 ad=0.58 ps=4.58 pd=4.58
Xload_vbn18 load_dio vbn 0 0 sky130_fd_pr__nfet_01v8 w=2 l=8 as=0.58 ad=0.58 ps=4.58 pd=4.58
Xload_vbn19 load_dio vbn 0 0 sky130_fd_pr__nfet_01v8 w=2 l=8 as=0.58 ad=0.58 ps=4.58 pd=4.58
Xload_vbn20 load_dio vbn 0 0 sky130_fd_pr__nfet_01v8 w=2 l=8 as=0.58 ad=0.58 ps=4.58 pd=4.58
Xload_vbn21 load_dio vbn 0 0 sky130_fd_pr__nfet_01v8 w=2 l=8 as=0.58 ad=0.58 ps=4.58 pd=4.58
Xload_vbn22 load_dio vbn 0 0 sky130_fd_pr__nfet_01v8 w=2 l=8 as=0.58 ad=0.58 ps=4.58 pd=4.58
Xload_vbn23 load_dio vbn 0 0 sky130_fd_pr__nfet_01v8 w=2 l=8 as=0.58 ad=0.58 ps=4.58 pd=4.58
Xload_vbn24 load_dio vbn 0 0 sky130_fd_pr__nfet_01v8 w=2 l=8 as=0.58 ad=0.58 ps=4.58 pd=4.58
* gates of the ladder's three tails, 141 units and three W=50 cascodes, lumped within the kit's 100 um bins
Xtail_units1 0 vbn 0 0 sky130_fd_pr__nfet_01v8 w=94 l=8 as=27.26 ad=27.26 ps=188.58 pd=188.58
Xtail_units2 0 vbn 0 0 sky130_fd_pr__nfet_01v8 w=94 l=8 as=27.26 ad=27.26 ps=188.58 pd=188.58
Xtail_units3 0 vbn 0 0 sky130_fd_pr__nfet_01v8 w=94 l=8 as=27.26 ad=27.26 ps=188.58 pd=188.58
Xtail_cascodes1 0 vbn 0 0 sky130_fd_pr__nfet_01v8_lvt w=75 l=1 as=21.75 ad=21.75 ps=150.58 pd=150.58
Xtail_cascodes2 0 vbn 0 0 sky130_fd_pr__nfet_01v8_lvt w=75 l=1 as=21.75 ad=21.75 ps=150.58 pd=150.58
* ibias: the metered device is the diode's own copy, so it carries the line's 4 x I_PTAT; the rest
* stands for the op-amp and follower sinks
Xload_ibias drain_ibias ibias 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 as=1.16 ad=1.16 ps=8.58 pd=8.58
Xrest_ibias half ibias 0 0 sky130_fd_pr__nfet_01v8 w=56 l=1 as=16.24 ad=16.24 ps=112.58 pd=112.58
Bhalf half 0 V=v(vdd)/2
Vmeter_ibias half drain_ibias 0

.save i(Vmeter_vbn) i(Vmeter_ibias) i(Vsupply_ref) i(Vsupply) v(xref.sc) v(phi1) v(phi2) v(vdd)

.csparam half_vdd={vdd/2}

.control
tran 20n 1810u 0 100n uic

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
wrdata startup.dat i(Vmeter_vbn) i(Vmeter_ibias) v(xref.sc) i(Vsupply_ref) v(vdd)
rusage time
.endc

.end
