* Stand-in for hound_ref in AC benches, where the switched-capacitor loop has no DC operating point.
* I_PTAT is taken as 22 nA at 27 C, proportional to absolute temperature; the diodes are hound_ref's output legs.
Biptat vdd vbn I=22n*(temper+273.15)/300.15
XMvbn1 vbn vbn vss vss sky130_fd_pr__nfet_01v8 w=10 l=4 as=2.9 ad=2.9 ps=20.58 pd=20.58
XMvbn2 vbn vbn vss vss sky130_fd_pr__nfet_01v8 w=10 l=4 as=2.9 ad=2.9 ps=20.58 pd=20.58
XMvbn3 vbn vbn vss vss sky130_fd_pr__nfet_01v8 w=10 l=4 as=2.9 ad=2.9 ps=20.58 pd=20.58
XMvbn4 vbn vbn vss vss sky130_fd_pr__nfet_01v8 w=10 l=4 as=2.9 ad=2.9 ps=20.58 pd=20.58
Bibias vdd ibias I=4*22n*(temper+273.15)/300.15
XMibias ibias ibias vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 as=1.16 ad=1.16 ps=8.58 pd=8.58
