* Stand-in for hound_ref in AC benches, where the switched-capacitor loop has no DC operating point.
* I_PTAT = n U_T Cs fclk lnK: 22.07 nA at tt (startup bench, tt, schematic), proportional to absolute
* temperature and to Cs, a 26 um MIM square, through the kit's MIM parameters (sw_cap_mim_ca, sw_cap_mim_dw).
* vbn is the reference's cascoded vbn leg, a current into the ladder's own diode. ibias keeps its diode
* from hound_ref.
Biptat vdd vbn I=22.07n*(temper+273.15)/300.15*sw_cap_mim_ca/2.0e-15*((26+sw_cap_mim_dw*1e6)/26.15)^2
Bibias vdd ibias I=4*22.07n*(temper+273.15)/300.15*sw_cap_mim_ca/2.0e-15*((26+sw_cap_mim_dw*1e6)/26.15)^2
XMibias ibias ibias vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 as=1.16 ad=1.16 ps=8.58 pd=8.58
