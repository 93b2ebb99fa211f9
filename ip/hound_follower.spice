* hound_follower: matched native followers on node3 and on vref

.subckt hound_follower vdd vss ibias run node3 vref vf vr

* run inverter for the headers
XMin runb run vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.4 pd=1.4
XMip runb run vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.4 pd=1.4

* main follower, 1 uA
* 8 units of 20/0.9: 144 um2 for sigma(Vos) near 1 mV against the replica. At 1 uA they sit deep in weak
* inversion, where the output resistance is U_T/I, about 25 kohm whatever the temperature (I is PTAT).
XMf1 dmain node3 vf vss sky130_fd_pr__nfet_03v3_nvt w=20 l=0.9 as=5.8 ad=5.8 ps=40.58 pd=40.58
XMf2 dmain node3 vf vss sky130_fd_pr__nfet_03v3_nvt w=20 l=0.9 as=5.8 ad=5.8 ps=40.58 pd=40.58
XMf3 dmain node3 vf vss sky130_fd_pr__nfet_03v3_nvt w=20 l=0.9 as=5.8 ad=5.8 ps=40.58 pd=40.58
XMf4 dmain node3 vf vss sky130_fd_pr__nfet_03v3_nvt w=20 l=0.9 as=5.8 ad=5.8 ps=40.58 pd=40.58
XMf5 dmain node3 vf vss sky130_fd_pr__nfet_03v3_nvt w=20 l=0.9 as=5.8 ad=5.8 ps=40.58 pd=40.58
XMf6 dmain node3 vf vss sky130_fd_pr__nfet_03v3_nvt w=20 l=0.9 as=5.8 ad=5.8 ps=40.58 pd=40.58
XMf7 dmain node3 vf vss sky130_fd_pr__nfet_03v3_nvt w=20 l=0.9 as=5.8 ad=5.8 ps=40.58 pd=40.58
XMf8 dmain node3 vf vss sky130_fd_pr__nfet_03v3_nvt w=20 l=0.9 as=5.8 ad=5.8 ps=40.58 pd=40.58
* header, off in power-down
XMhf dmain runb vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=0.5 as=2.9 ad=2.9 ps=20.58 pd=20.58
* sink: 4 units of 11/1 on the ibias diode (4/1 at 4 x I_PTAT), 1.08 uA at tt, a third of the old 3.3 uA (R26).
* The kit's threshold moves with W, so the 4 um diode gives each 11 um unit 3.0 x its current, not 2.75 x; main
* and replica share the unit, so that their ratio is a count and their current densities match.
XMsf1 vf ibias vss vss sky130_fd_pr__nfet_01v8 w=11 l=1 as=3.19 ad=3.19 ps=22.58 pd=22.58
XMsf2 vf ibias vss vss sky130_fd_pr__nfet_01v8 w=11 l=1 as=3.19 ad=3.19 ps=22.58 pd=22.58
XMsf3 vf ibias vss vss sky130_fd_pr__nfet_01v8 w=11 l=1 as=3.19 ad=3.19 ps=22.58 pd=22.58
XMsf4 vf ibias vss vss sky130_fd_pr__nfet_01v8 w=11 l=1 as=3.19 ad=3.19 ps=22.58 pd=22.58

* replica on vref, a quarter of the units and of the current, so that both sit at one current density
XMr1 drep vref vr vss sky130_fd_pr__nfet_03v3_nvt w=20 l=0.9 as=5.8 ad=5.8 ps=40.58 pd=40.58
XMr2 drep vref vr vss sky130_fd_pr__nfet_03v3_nvt w=20 l=0.9 as=5.8 ad=5.8 ps=40.58 pd=40.58
XMhr drep runb vdd vdd sky130_fd_pr__pfet_01v8 w=2.5 l=0.5 as=0.73 ad=0.73 ps=5.58 pd=5.58
* sink: one unit of the main sink's four, 0.27 uA at tt
XMsr vr ibias vss vss sky130_fd_pr__nfet_01v8 w=11 l=1 as=3.19 ad=3.19 ps=22.58 pd=22.58

* wire loads
Cwf vf vss 30f
Cwr vr vss 30f
.ends hound_follower
