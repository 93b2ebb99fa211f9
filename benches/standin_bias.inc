* Stand-in for hound_ref in AC benches, where the switched-capacitor loop has no DC operating point.
* I_PTAT = n U_T Cs fclk lnK: 24.3 nA at tt (startup bench, tt, schematic), proportional to absolute
* temperature and to Cs, a 26 um MIM square, through the kit's MIM parameters (sw_cap_mim_ca, sw_cap_mim_dw).
* The diodes are hound_ref's output legs.
Biptat vdd vbn I=24.3n*(temper+273.15)/300.15*sw_cap_mim_ca/2.0e-15*((26+sw_cap_mim_dw*1e6)/26.15)^2
XMvbn1 vbn vbn vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 as=0.29 ad=0.29 ps=2.58 pd=2.58
XMvbn2 vbn vbn vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 as=0.29 ad=0.29 ps=2.58 pd=2.58
XMvbn3 vbn vbn vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 as=0.29 ad=0.29 ps=2.58 pd=2.58
XMvbn4 vbn vbn vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 as=0.29 ad=0.29 ps=2.58 pd=2.58
XMvbn5 vbn vbn vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 as=0.29 ad=0.29 ps=2.58 pd=2.58
XMvbn6 vbn vbn vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 as=0.29 ad=0.29 ps=2.58 pd=2.58
XMvbn7 vbn vbn vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 as=0.29 ad=0.29 ps=2.58 pd=2.58
XMvbn8 vbn vbn vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 as=0.29 ad=0.29 ps=2.58 pd=2.58
Bibias vdd ibias I=4*24.3n*(temper+273.15)/300.15*sw_cap_mim_ca/2.0e-15*((26+sw_cap_mim_dw*1e6)/26.15)^2
XMibias ibias ibias vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 as=1.16 ad=1.16 ps=8.58 pd=8.58
