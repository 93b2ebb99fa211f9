HOUND ref_short: I_PTAT from a short transient of hound_ref alone, for the model

* supply, clock and run as in the startup bench, run rising at 10 us
Vsupply vdd 0 {vdd}
Vsupply_ref vdd_ref 0 {vdd}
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

.save i(Vmeter_vbn) i(Vmeter_ibias)

.control
* The startup bench settles within 2 % by 210 us at every corner. The mean over the ten periods from 400 us
* lies within 0.1 % of that bench's final figure, which it takes from 1 ms.
tran 20n 450u 0 100n uic
meas tran ivbn avg i(Vmeter_vbn) from=400u to=450u
meas tran iearly avg i(Vmeter_vbn) from=350u to=400u
meas tran iline avg i(Vmeter_ibias) from=400u to=450u
let iptat_na = 1e9*ivbn
let iptat_early_na = 1e9*iearly
let ibias_na = 1e9*iline
echo "iptat_na = $&iptat_na"
echo "iptat_early_na = $&iptat_early_na"
echo "ibias_na = $&ibias_na"
.endc
.end
