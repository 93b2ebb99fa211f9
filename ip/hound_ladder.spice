* hound_ladder: CR phase-shift ladder on subthreshold differential-pair resistors, with the trimmed bias mirror

.subckt hound_ladder vdd vss drive node3 vref vbn run trim0 trim1 trim2 trim3

* master mirror from vbn: 32 + code units of W=1 L=4 against the reference's 40
XMfix master vbn vss vss sky130_fd_pr__nfet_01v8 w=32 l=4 as=9.28 ad=9.28 ps=64.58 pd=64.58
XMb0 m0 vbn vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 as=0.29 ad=0.29 ps=2.58 pd=2.58
XMb1 m1 vbn vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 as=0.58 ad=0.58 ps=4.58 pd=4.58
XMb2 m2 vbn vss vss sky130_fd_pr__nfet_01v8 w=4 l=4 as=1.16 ad=1.16 ps=8.58 pd=8.58
XMb3 m3 vbn vss vss sky130_fd_pr__nfet_01v8 w=8 l=4 as=2.32 ad=2.32 ps=16.58 pd=16.58
* trim switches, in the drains so that every unit keeps its source on vss
XMs0 master trim0 m0 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.4 pd=1.4
XMs1 master trim1 m1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.4 pd=1.4
XMs2 master trim2 m2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.4 pd=1.4
XMs3 master trim3 m3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.4 pd=1.4

* turn-around to the tail diode, 1 : 1.375
* long PMOS for matching; weak inversion at 24 nA. The ratio sets mid-scale alpha: at 1 : 1 the whole
* circuit ran at 7.32 kHz at code 8 (osc, tt), the tanh compression taking 25 % off the small-signal
* 180 degree frequency, so the copy is 1.375 times the diode to centre 10 kHz.
XMdp master master vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=4 as=1.16 ad=1.16 ps=8.58 pd=8.58
XMcp tailg master vdd vdd sky130_fd_pr__pfet_01v8 w=5.5 l=4 as=1.6 ad=1.6 ps=11.58 pd=11.58
XMdn tailg tailg vss vss sky130_fd_pr__nfet_01v8 w=4 l=4 as=1.16 ad=1.16 ps=8.58 pd=8.58
* power-down: the PMOS diode line is held at vdd
XMoff master run vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.4 pd=1.4

* ladder: drive -C- n1 -C- n2 -C- node3, a pair to vref on each node
* 2 pF each. Bottom plates (c1) face the driving side, so node3 carries none.
XC1 n1 drive sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5
XC2 n2 n1 sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5
XC3 node3 n2 sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5
X1 vdd vss vref n1 n1 tailg hound_pair
X2 vdd vss vref n2 n2 tailg hound_pair
X3 vdd vss vref node3 node3 tailg hound_pair

* wire and bottom-plate loads
Cw1 n1 vss 60f
Cw2 n2 vss 60f
Cw3 node3 vss 20f
Cwd drive vss 60f
Cwm master vss 20f
Cwt tailg vss 20f
.ends hound_ladder
