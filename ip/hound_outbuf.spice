* hound_outbuf: native follower driving the 10 pF output

.subckt hound_outbuf vdd vss in out ibias run

* run inverter
XMin runb run vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.4 pd=1.4
XMip runb run vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.4 pd=1.4

* follower, 0.4 uA
* 2 units of 20/0.9. 10 pF at 300 mVpp and 10 kHz needs 94 nA of slew, which the amplitude loop's
* 250 to 400 mVpp leaves with four times to spare; today's unregulated 0.9 Vpp needs 0.28 uA (R22)
XMf1 dbuf in out vss sky130_fd_pr__nfet_03v3_nvt w=20 l=0.9 as=5.8 ad=5.8 ps=40.58 pd=40.58
XMf2 dbuf in out vss sky130_fd_pr__nfet_03v3_nvt w=20 l=0.9 as=5.8 ad=5.8 ps=40.58 pd=40.58
* header, off in power-down
XMh dbuf runb vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5 as=1.16 ad=1.16 ps=8.58 pd=8.58
* sink: 18/1 on the ibias diode (4/1 at 4 x I_PTAT), 0.44 uA at tt (the kit's threshold moves with W)
XMs out ibias vss vss sky130_fd_pr__nfet_01v8 w=18 l=1 as=5.22 ad=5.22 ps=36.58 pd=36.58
* pull-down behind the header, power-down only
XMpd out runb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 as=0.12 ad=0.12 ps=1.4 pd=1.4

* wire loads
Cwi in vss 20f
Cwo out vss 50f
.ends hound_outbuf
