* hound_ref: switched-capacitor beta-multiplier PTAT reference

.subckt hound_ref vdd vss phi1 phi2 run vbn ibias

* enable inverter
Xrun_p run_n run vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 as=0.12 ad=0.12 ps=1.42 pd=1.42 $ L=0.5, a minimum-length PMOS leaks nA at fast 70 C
Xrun_n run_n run vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42 $ minimum, static

* delta-VGS pair, K = 8, unit at IC about 0.03
Xunit ngate ngate vss vss sky130_fd_pr__nfet_01v8 w=10 l=4 as=2.9 ad=2.9 ps=20.58 pd=20.58 $ unit device, W=10 L=4
Xwide1 drain2 ngate sc sc sky130_fd_pr__nfet_01v8 w=10 l=4 as=2.9 ad=2.9 ps=20.58 pd=20.58 $ 1 of 8 units, body on source
Xwide2 drain2 ngate sc sc sky130_fd_pr__nfet_01v8 w=10 l=4 as=2.9 ad=2.9 ps=20.58 pd=20.58 $ 2 of 8
Xwide3 drain2 ngate sc sc sky130_fd_pr__nfet_01v8 w=10 l=4 as=2.9 ad=2.9 ps=20.58 pd=20.58 $ 3 of 8
Xwide4 drain2 ngate sc sc sky130_fd_pr__nfet_01v8 w=10 l=4 as=2.9 ad=2.9 ps=20.58 pd=20.58 $ 4 of 8
Xwide5 drain2 ngate sc sc sky130_fd_pr__nfet_01v8 w=10 l=4 as=2.9 ad=2.9 ps=20.58 pd=20.58 $ 5 of 8
Xwide6 drain2 ngate sc sc sky130_fd_pr__nfet_01v8 w=10 l=4 as=2.9 ad=2.9 ps=20.58 pd=20.58 $ 6 of 8
Xwide7 drain2 ngate sc sc sky130_fd_pr__nfet_01v8 w=10 l=4 as=2.9 ad=2.9 ps=20.58 pd=20.58 $ 7 of 8
Xwide8 drain2 ngate sc sc sky130_fd_pr__nfet_01v8 w=10 l=4 as=2.9 ad=2.9 ps=20.58 pd=20.58 $ 8 of 8

* cascode on the wide device and its bias
* The wide device's drain would otherwise follow vdd, and at L=4 its output conductance moves I_PTAT by 2 %
* between 1.62 and 1.98 V. The cascode holds that drain one unit VGS above vss, near the unit device's drain.
Xcascode pgate cascode drain2 vss sky130_fd_pr__nfet_01v8 w=10 l=4 as=2.9 ad=2.9 ps=20.58 pd=20.58 $ same as the upper stack diode
Xstack_top cascode cascode stack vss sky130_fd_pr__nfet_01v8 w=10 l=4 as=2.9 ad=2.9 ps=20.58 pd=20.58 $ matches the cascode
Xstack_bottom stack stack vss vss sky130_fd_pr__nfet_01v8 w=10 l=4 as=2.9 ad=2.9 ps=20.58 pd=20.58 $ matches the unit device

* PMOS mirror, all legs one unit per I_PTAT
* The unit is W/L 30/12, the 10/4 unit's current density at nine times its area, for matching. Each leg,
* the diode's own too, has a pfet_01v8_lvt cascode with its gate on pgate: the lower threshold leaves the
* units about 0.3 V of drain in every leg, so the ratios hold and no output follows vdd.
Xmirror mirror_top pgate vdd vdd sky130_fd_pr__pfet_01v8 w=30 l=12 as=8.7 ad=8.7 ps=60.58 pd=60.58 $ diode, through its cascode, W/L as the 10/4 unit
Xmirror_cascode pgate pgate mirror_top vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=8 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ long and narrow, so the unit keeps 0.25 V of drain at slow
Xleg_unit leg_unit_top pgate vdd vdd sky130_fd_pr__pfet_01v8 w=30 l=12 as=8.7 ad=8.7 ps=60.58 pd=60.58 $ feeds the unit device
Xleg_unit_cascode ngate pgate leg_unit_top vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=8 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ as the diode's
Xleg_stack leg_stack_top pgate vdd vdd sky130_fd_pr__pfet_01v8 w=30 l=12 as=8.7 ad=8.7 ps=60.58 pd=60.58 $ cascode bias
Xleg_stack_cascode cascode pgate leg_stack_top vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=8 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ as the diode's
Xleg_sink leg_sink_top pgate vdd vdd sky130_fd_pr__pfet_01v8 w=30 l=12 as=8.7 ad=8.7 ps=60.58 pd=60.58 $ damping sink reference
Xleg_sink_cascode sink_gate pgate leg_sink_top vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=8 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ as the diode's
Xleg_vbn leg_vbn_top pgate vdd vdd sky130_fd_pr__pfet_01v8 w=30 l=12 as=8.7 ad=8.7 ps=60.58 pd=60.58 $ 1 x I_PTAT into the ladder's diode
Xleg_vbn_cascode vbn pgate leg_vbn_top vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=8 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ as the diode's
Xleg_ibias1 leg_ibias1_top pgate vdd vdd sky130_fd_pr__pfet_01v8 w=30 l=12 as=8.7 ad=8.7 ps=60.58 pd=60.58 $ 1 of 4 x I_PTAT
Xleg_ibias1_cascode ibias pgate leg_ibias1_top vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=8 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ as the diode's
Xleg_ibias2 leg_ibias2_top pgate vdd vdd sky130_fd_pr__pfet_01v8 w=30 l=12 as=8.7 ad=8.7 ps=60.58 pd=60.58 $ 2 of 4
Xleg_ibias2_cascode ibias pgate leg_ibias2_top vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=8 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ as the diode's
Xleg_ibias3 leg_ibias3_top pgate vdd vdd sky130_fd_pr__pfet_01v8 w=30 l=12 as=8.7 ad=8.7 ps=60.58 pd=60.58 $ 3 of 4
Xleg_ibias3_cascode ibias pgate leg_ibias3_top vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=8 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ as the diode's
Xleg_ibias4 leg_ibias4_top pgate vdd vdd sky130_fd_pr__pfet_01v8 w=30 l=12 as=8.7 ad=8.7 ps=60.58 pd=60.58 $ 4 of 4
Xleg_ibias4_cascode ibias pgate leg_ibias4_top vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=8 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ as the diode's

* mirror pole
* The current mirror integrates the SC node's error, so the loop rings at start-up. The pole capacitance
* sets the mirror's time constant near 17 us to damp the ring; twice as much overdamps it and slows the
* settling. The 30/12 gates give about 9.2 pF of it, so one Cs-sized unit makes up the rest.
Xpole1 pgate vdd sky130_fd_pr__cap_mim_m3_1 w=26 l=26 $ with the gates, about 10.5 pF

* output diode
Xibias ibias ibias vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 as=1.16 ad=1.16 ps=8.58 pd=8.58 $ W=1 um per I_PTAT at L=1

* switched capacitor, Cs = 1.37 pF, R = 1/(Cs fclk) = 3.6 Mohm
Xsample sc phi1 cs_top vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42 $ minimum, settles Cs in 15 ns
Xdump cs_top phi2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42 $ minimum
Xcs cs_top vss sky130_fd_pr__cap_mim_m3_1 w=26 l=26 $ Cs, the unit for every capacitor of this cell

* hold capacitor, 20 Cs
Xhold1 sc vss sky130_fd_pr__cap_mim_m3_1 w=26 l=26 $ 1 of 20
Xhold2 sc vss sky130_fd_pr__cap_mim_m3_1 w=26 l=26 $ 2 of 20
Xhold3 sc vss sky130_fd_pr__cap_mim_m3_1 w=26 l=26 $ 3 of 20
Xhold4 sc vss sky130_fd_pr__cap_mim_m3_1 w=26 l=26 $ 4 of 20
Xhold5 sc vss sky130_fd_pr__cap_mim_m3_1 w=26 l=26 $ 5 of 20
Xhold6 sc vss sky130_fd_pr__cap_mim_m3_1 w=26 l=26 $ 6 of 20
Xhold7 sc vss sky130_fd_pr__cap_mim_m3_1 w=26 l=26 $ 7 of 20
Xhold8 sc vss sky130_fd_pr__cap_mim_m3_1 w=26 l=26 $ 8 of 20
Xhold9 sc vss sky130_fd_pr__cap_mim_m3_1 w=26 l=26 $ 9 of 20
Xhold10 sc vss sky130_fd_pr__cap_mim_m3_1 w=26 l=26 $ 10 of 20
Xhold11 sc vss sky130_fd_pr__cap_mim_m3_1 w=26 l=26 $ 11 of 20
Xhold12 sc vss sky130_fd_pr__cap_mim_m3_1 w=26 l=26 $ 12 of 20
Xhold13 sc vss sky130_fd_pr__cap_mim_m3_1 w=26 l=26 $ 13 of 20
Xhold14 sc vss sky130_fd_pr__cap_mim_m3_1 w=26 l=26 $ 14 of 20
Xhold15 sc vss sky130_fd_pr__cap_mim_m3_1 w=26 l=26 $ 15 of 20
Xhold16 sc vss sky130_fd_pr__cap_mim_m3_1 w=26 l=26 $ 16 of 20
Xhold17 sc vss sky130_fd_pr__cap_mim_m3_1 w=26 l=26 $ 17 of 20
Xhold18 sc vss sky130_fd_pr__cap_mim_m3_1 w=26 l=26 $ 18 of 20
Xhold19 sc vss sky130_fd_pr__cap_mim_m3_1 w=26 l=26 $ 19 of 20
Xhold20 sc vss sky130_fd_pr__cap_mim_m3_1 w=26 l=26 $ 20 of 20

* SC node damping
* A second 8-unit device (damp) sources I_PTAT into the SC node and a mirror sink takes it out again, so the node
* gains the conductance of a second wide device with no DC current. The sink's drain sits at only 3 U_T, so its
* reference (sink_ref) is held at the same drain voltage by the replica follower; a plain mirror there would
* shift I_PTAT by 5 to 8 %, varying with temperature. The start-up settles about twice as fast.
Xdamp1 damp_drain ngate sc sc sky130_fd_pr__nfet_01v8 w=10 l=4 as=2.9 ad=2.9 ps=20.58 pd=20.58 $ 1 of 8, as the wide device
Xdamp2 damp_drain ngate sc sc sky130_fd_pr__nfet_01v8 w=10 l=4 as=2.9 ad=2.9 ps=20.58 pd=20.58 $ 2 of 8
Xdamp3 damp_drain ngate sc sc sky130_fd_pr__nfet_01v8 w=10 l=4 as=2.9 ad=2.9 ps=20.58 pd=20.58 $ 3 of 8
Xdamp4 damp_drain ngate sc sc sky130_fd_pr__nfet_01v8 w=10 l=4 as=2.9 ad=2.9 ps=20.58 pd=20.58 $ 4 of 8
Xdamp5 damp_drain ngate sc sc sky130_fd_pr__nfet_01v8 w=10 l=4 as=2.9 ad=2.9 ps=20.58 pd=20.58 $ 5 of 8
Xdamp6 damp_drain ngate sc sc sky130_fd_pr__nfet_01v8 w=10 l=4 as=2.9 ad=2.9 ps=20.58 pd=20.58 $ 6 of 8
Xdamp7 damp_drain ngate sc sc sky130_fd_pr__nfet_01v8 w=10 l=4 as=2.9 ad=2.9 ps=20.58 pd=20.58 $ 7 of 8
Xdamp8 damp_drain ngate sc sc sky130_fd_pr__nfet_01v8 w=10 l=4 as=2.9 ad=2.9 ps=20.58 pd=20.58 $ 8 of 8
Xdamp_cascode vdd cascode damp_drain vss sky130_fd_pr__nfet_01v8 w=10 l=4 as=2.9 ad=2.9 ps=20.58 pd=20.58 $ as the main cascode
Xreplica1 sink_gate ngate replica replica sky130_fd_pr__nfet_01v8 w=10 l=4 as=2.9 ad=2.9 ps=20.58 pd=20.58 $ 1 of 8, as the wide device
Xreplica2 sink_gate ngate replica replica sky130_fd_pr__nfet_01v8 w=10 l=4 as=2.9 ad=2.9 ps=20.58 pd=20.58 $ 2 of 8
Xreplica3 sink_gate ngate replica replica sky130_fd_pr__nfet_01v8 w=10 l=4 as=2.9 ad=2.9 ps=20.58 pd=20.58 $ 3 of 8
Xreplica4 sink_gate ngate replica replica sky130_fd_pr__nfet_01v8 w=10 l=4 as=2.9 ad=2.9 ps=20.58 pd=20.58 $ 4 of 8
Xreplica5 sink_gate ngate replica replica sky130_fd_pr__nfet_01v8 w=10 l=4 as=2.9 ad=2.9 ps=20.58 pd=20.58 $ 5 of 8
Xreplica6 sink_gate ngate replica replica sky130_fd_pr__nfet_01v8 w=10 l=4 as=2.9 ad=2.9 ps=20.58 pd=20.58 $ 6 of 8
Xreplica7 sink_gate ngate replica replica sky130_fd_pr__nfet_01v8 w=10 l=4 as=2.9 ad=2.9 ps=20.58 pd=20.58 $ 7 of 8
Xreplica8 sink_gate ngate replica replica sky130_fd_pr__nfet_01v8 w=10 l=4 as=2.9 ad=2.9 ps=20.58 pd=20.58 $ 8 of 8
Xsink_ref replica sink_gate vss vss sky130_fd_pr__nfet_01v8 w=10 l=4 as=2.9 ad=2.9 ps=20.58 pd=20.58 $ unit, matched to the sink
Xsink sc sink_gate vss vss sky130_fd_pr__nfet_01v8 w=10 l=4 as=2.9 ad=2.9 ps=20.58 pd=20.58 $ unit

* start-up
* flag is preset high while run is low. Once run rises, kick pulls pgate down until the unit device's current
* reaches sense, which pulls flag low. The pump lifts flag again a little every clock, so a loop that has lost
* its current restarts, while sense holds flag near vss whenever I_PTAT flows.
Xsense flag ngate vss vss sky130_fd_pr__nfet_01v8 w=10 l=4 as=2.9 ad=2.9 ps=20.58 pd=20.58 $ one unit, sinks I_PTAT against the pump's 2 nA
Xpreset flag run vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 as=0.12 ad=0.12 ps=1.42 pd=1.42 $ L=0.5 for leakage
Xkick pgate flag kick vss sky130_fd_pr__nfet_01v8 w=0.42 l=4 as=0.12 ad=0.12 ps=1.42 pd=1.42 $ long, limits the kick
Xkick_enable kick run vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42 $ minimum
Xpump_charge vdd phi1 pump vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42 $ minimum
Xpump_dump pump phi2 flag vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42 $ minimum
Xpump pump vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2 $ smallest MIM, 10 fF, 2 nA at 200 kHz

* power-down clamps
Xclamp_pgate pgate run vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 as=0.12 ad=0.12 ps=1.42 pd=1.42 $ L=0.5 for leakage
Xclamp_ngate ngate run_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 as=0.12 ad=0.12 ps=1.42 pd=1.42 $ small, static
Xclamp_vbn vbn run_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 as=0.12 ad=0.12 ps=1.42 pd=1.42 $ small, static
Xclamp_ibias ibias run_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 as=0.12 ad=0.12 ps=1.42 pd=1.42 $ small, static
Xclamp_sc sc run_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 as=0.12 ad=0.12 ps=1.42 pd=1.42 $ discharges the hold capacitor
Xclamp_cascode cascode run_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 as=0.12 ad=0.12 ps=1.42 pd=1.42 $ small, static
Xclamp_sink sink_gate run_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 as=0.12 ad=0.12 ps=1.42 pd=1.42 $ small, static

* wire loads
Cw_ngate ngate vss 20f
Cw_pgate pgate vss 30f
Cw_sc sc vss 20f
Cw_cascode cascode vss 10f
Cw_sink_gate sink_gate vss 10f
Cw_replica replica vss 5f
Cw_flag flag vss 5f
Cw_cs_top cs_top vss 5f
Cw_run_n run_n vss 10f

.ends hound_ref
