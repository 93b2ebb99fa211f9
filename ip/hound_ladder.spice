* hound_ladder: CR phase-shift ladder on subthreshold differential-pair resistors, with the trimmed bias mirror
* Typed out by scripts/gen_hound_ladder.py; edit the script, not this file.

.subckt hound_ladder vdd vss drive node3 vref vbn run trim0 trim1 trim2 trim3
* master mirror from vbn: 32 + code units, each the same W=1 L=4 device as the 8 units of hound_ref's vbn
* diode, so the master carries (32 + code)/8 x I_PTAT. Every ratio in the trim is a count of identical
* units: the kit's threshold moves with W (a 5.5/4 PMOS pair gave 1.17, not 1.375), and a ratio set by
* a threshold difference would drift as 1/T.
* fixed group, 32 units
XMf1 master vbn vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 as=0.29 ad=0.29 ps=2.58 pd=2.58
XMf2 master vbn vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 as=0.29 ad=0.29 ps=2.58 pd=2.58
XMf3 master vbn vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 as=0.29 ad=0.29 ps=2.58 pd=2.58
XMf4 master vbn vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 as=0.29 ad=0.29 ps=2.58 pd=2.58
XMf5 master vbn vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 as=0.29 ad=0.29 ps=2.58 pd=2.58
XMf6 master vbn vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 as=0.29 ad=0.29 ps=2.58 pd=2.58
XMf7 master vbn vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 as=0.29 ad=0.29 ps=2.58 pd=2.58
XMf8 master vbn vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 as=0.29 ad=0.29 ps=2.58 pd=2.58
XMf9 master vbn vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 as=0.29 ad=0.29 ps=2.58 pd=2.58
XMf10 master vbn vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 as=0.29 ad=0.29 ps=2.58 pd=2.58
XMf11 master vbn vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 as=0.29 ad=0.29 ps=2.58 pd=2.58
XMf12 master vbn vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 as=0.29 ad=0.29 ps=2.58 pd=2.58
XMf13 master vbn vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 as=0.29 ad=0.29 ps=2.58 pd=2.58
XMf14 master vbn vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 as=0.29 ad=0.29 ps=2.58 pd=2.58
XMf15 master vbn vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 as=0.29 ad=0.29 ps=2.58 pd=2.58
XMf16 master vbn vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 as=0.29 ad=0.29 ps=2.58 pd=2.58
XMf17 master vbn vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 as=0.29 ad=0.29 ps=2.58 pd=2.58
XMf18 master vbn vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 as=0.29 ad=0.29 ps=2.58 pd=2.58
XMf19 master vbn vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 as=0.29 ad=0.29 ps=2.58 pd=2.58
XMf20 master vbn vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 as=0.29 ad=0.29 ps=2.58 pd=2.58
XMf21 master vbn vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 as=0.29 ad=0.29 ps=2.58 pd=2.58
XMf22 master vbn vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 as=0.29 ad=0.29 ps=2.58 pd=2.58
XMf23 master vbn vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 as=0.29 ad=0.29 ps=2.58 pd=2.58
XMf24 master vbn vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 as=0.29 ad=0.29 ps=2.58 pd=2.58
XMf25 master vbn vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 as=0.29 ad=0.29 ps=2.58 pd=2.58
XMf26 master vbn vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 as=0.29 ad=0.29 ps=2.58 pd=2.58
XMf27 master vbn vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 as=0.29 ad=0.29 ps=2.58 pd=2.58
XMf28 master vbn vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 as=0.29 ad=0.29 ps=2.58 pd=2.58
XMf29 master vbn vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 as=0.29 ad=0.29 ps=2.58 pd=2.58
XMf30 master vbn vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 as=0.29 ad=0.29 ps=2.58 pd=2.58
XMf31 master vbn vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 as=0.29 ad=0.29 ps=2.58 pd=2.58
XMf32 master vbn vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 as=0.29 ad=0.29 ps=2.58 pd=2.58
* bit 0, 1 unit
XMb0_1 m0 vbn vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 as=0.29 ad=0.29 ps=2.58 pd=2.58
* bit 1, 2 units
XMb1_1 m1 vbn vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 as=0.29 ad=0.29 ps=2.58 pd=2.58
XMb1_2 m1 vbn vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 as=0.29 ad=0.29 ps=2.58 pd=2.58
* bit 2, 4 units
XMb2_1 m2 vbn vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 as=0.29 ad=0.29 ps=2.58 pd=2.58
XMb2_2 m2 vbn vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 as=0.29 ad=0.29 ps=2.58 pd=2.58
XMb2_3 m2 vbn vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 as=0.29 ad=0.29 ps=2.58 pd=2.58
XMb2_4 m2 vbn vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 as=0.29 ad=0.29 ps=2.58 pd=2.58
* bit 3, 8 units
XMb3_1 m3 vbn vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 as=0.29 ad=0.29 ps=2.58 pd=2.58
XMb3_2 m3 vbn vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 as=0.29 ad=0.29 ps=2.58 pd=2.58
XMb3_3 m3 vbn vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 as=0.29 ad=0.29 ps=2.58 pd=2.58
XMb3_4 m3 vbn vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 as=0.29 ad=0.29 ps=2.58 pd=2.58
XMb3_5 m3 vbn vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 as=0.29 ad=0.29 ps=2.58 pd=2.58
XMb3_6 m3 vbn vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 as=0.29 ad=0.29 ps=2.58 pd=2.58
XMb3_7 m3 vbn vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 as=0.29 ad=0.29 ps=2.58 pd=2.58
XMb3_8 m3 vbn vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 as=0.29 ad=0.29 ps=2.58 pd=2.58
* trim switches, in the drains so that every unit keeps its source on vss
XMs0 master trim0 m0 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
XMs1 master trim1 m1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
XMs2 master trim2 m2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
XMs3 master trim3 m3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42

* turn-around to the tail diode, 10 : 3 identical PMOS units, W=2 L=4
* The master's 5 x I_PTAT at code 8 becomes 1.5 x I_PTAT in the tail diode.
XMdp1 master master vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=4 as=0.58 ad=0.58 ps=4.58 pd=4.58
XMdp2 master master vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=4 as=0.58 ad=0.58 ps=4.58 pd=4.58
XMdp3 master master vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=4 as=0.58 ad=0.58 ps=4.58 pd=4.58
XMdp4 master master vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=4 as=0.58 ad=0.58 ps=4.58 pd=4.58
XMdp5 master master vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=4 as=0.58 ad=0.58 ps=4.58 pd=4.58
XMdp6 master master vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=4 as=0.58 ad=0.58 ps=4.58 pd=4.58
XMdp7 master master vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=4 as=0.58 ad=0.58 ps=4.58 pd=4.58
XMdp8 master master vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=4 as=0.58 ad=0.58 ps=4.58 pd=4.58
XMdp9 master master vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=4 as=0.58 ad=0.58 ps=4.58 pd=4.58
XMdp10 master master vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=4 as=0.58 ad=0.58 ps=4.58 pd=4.58
XMcp1 tailg master vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=4 as=0.58 ad=0.58 ps=4.58 pd=4.58
XMcp2 tailg master vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=4 as=0.58 ad=0.58 ps=4.58 pd=4.58
XMcp3 tailg master vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=4 as=0.58 ad=0.58 ps=4.58 pd=4.58
XMdn tailg tailg vss vss sky130_fd_pr__nfet_01v8 w=4 l=4 as=1.16 ad=1.16 ps=8.58 pd=8.58
* power-down: the PMOS diode line is held at vdd
XMoff master run vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42

* ladder: drive -C- n1 -C- n2 -C- node3, a pair to vref on each node
* 2 pF each. Bottom plates (c1) face the driving side, so node3 carries none.
XC1 n1 drive sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5
XC2 n2 n1 sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5
XC3 node3 n2 sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5

* pair on n1, two fingers a side, 7.5/4 at 0.75 x I_PTAT
XP1a1 da1 vref tail1 tail1 sky130_fd_pr__nfet_01v8 w=3.75 l=4 as=1.0875 ad=1.0875 ps=8.08 pd=8.08
XP1a2 da1 vref tail1 tail1 sky130_fd_pr__nfet_01v8 w=3.75 l=4 as=1.0875 ad=1.0875 ps=8.08 pd=8.08
XP1b1 n1 n1 tail1 tail1 sky130_fd_pr__nfet_01v8 w=3.75 l=4 as=1.0875 ad=1.0875 ps=8.08 pd=8.08
XP1b2 n1 n1 tail1 tail1 sky130_fd_pr__nfet_01v8 w=3.75 l=4 as=1.0875 ad=1.0875 ps=8.08 pd=8.08
XP1la1 da1 da1 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=4 as=0.58 ad=0.58 ps=4.58 pd=4.58
XP1la2 da1 da1 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=4 as=0.58 ad=0.58 ps=4.58 pd=4.58
XP1lb1 n1 da1 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=4 as=0.58 ad=0.58 ps=4.58 pd=4.58
XP1lb2 n1 da1 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=4 as=0.58 ad=0.58 ps=4.58 pd=4.58
XP1t tail1 tailg vss vss sky130_fd_pr__nfet_01v8 w=4 l=4 as=1.16 ad=1.16 ps=8.58 pd=8.58

* pair on n2, two fingers a side, 7.5/4 at 0.75 x I_PTAT
XP2a1 da2 vref tail2 tail2 sky130_fd_pr__nfet_01v8 w=3.75 l=4 as=1.0875 ad=1.0875 ps=8.08 pd=8.08
XP2a2 da2 vref tail2 tail2 sky130_fd_pr__nfet_01v8 w=3.75 l=4 as=1.0875 ad=1.0875 ps=8.08 pd=8.08
XP2b1 n2 n2 tail2 tail2 sky130_fd_pr__nfet_01v8 w=3.75 l=4 as=1.0875 ad=1.0875 ps=8.08 pd=8.08
XP2b2 n2 n2 tail2 tail2 sky130_fd_pr__nfet_01v8 w=3.75 l=4 as=1.0875 ad=1.0875 ps=8.08 pd=8.08
XP2la1 da2 da2 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=4 as=0.58 ad=0.58 ps=4.58 pd=4.58
XP2la2 da2 da2 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=4 as=0.58 ad=0.58 ps=4.58 pd=4.58
XP2lb1 n2 da2 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=4 as=0.58 ad=0.58 ps=4.58 pd=4.58
XP2lb2 n2 da2 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=4 as=0.58 ad=0.58 ps=4.58 pd=4.58
XP2t tail2 tailg vss vss sky130_fd_pr__nfet_01v8 w=4 l=4 as=1.16 ad=1.16 ps=8.58 pd=8.58

* pair on node3, two fingers a side, 7.5/4 at 0.75 x I_PTAT
XP3a1 da3 vref tail3 tail3 sky130_fd_pr__nfet_01v8 w=3.75 l=4 as=1.0875 ad=1.0875 ps=8.08 pd=8.08
XP3a2 da3 vref tail3 tail3 sky130_fd_pr__nfet_01v8 w=3.75 l=4 as=1.0875 ad=1.0875 ps=8.08 pd=8.08
XP3b1 node3 node3 tail3 tail3 sky130_fd_pr__nfet_01v8 w=3.75 l=4 as=1.0875 ad=1.0875 ps=8.08 pd=8.08
XP3b2 node3 node3 tail3 tail3 sky130_fd_pr__nfet_01v8 w=3.75 l=4 as=1.0875 ad=1.0875 ps=8.08 pd=8.08
XP3la1 da3 da3 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=4 as=0.58 ad=0.58 ps=4.58 pd=4.58
XP3la2 da3 da3 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=4 as=0.58 ad=0.58 ps=4.58 pd=4.58
XP3lb1 node3 da3 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=4 as=0.58 ad=0.58 ps=4.58 pd=4.58
XP3lb2 node3 da3 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=4 as=0.58 ad=0.58 ps=4.58 pd=4.58
XP3t tail3 tailg vss vss sky130_fd_pr__nfet_01v8 w=4 l=4 as=1.16 ad=1.16 ps=8.58 pd=8.58
.ends hound_ladder
