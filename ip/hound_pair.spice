* hound_pair: subthreshold differential-pair pseudo-resistor

* One pseudo-resistor: NMOS pair with a PMOS mirror load. The output is tied to the inverting gate (fb) at the
* level above, so the node sees R = 2nU_T/I_tail to vref. Bodies sit on the common source (isolated p-well).
.subckt hound_pair vdd vss vref out fb tailg
* pair
XMa da vref tail tail sky130_fd_pr__nfet_01v8 w=8 l=2 as=2.32 ad=2.32 ps=16.58 pd=16.58
* same device, L and inversion level as the reference's dVGS pair
XMb out fb tail tail sky130_fd_pr__nfet_01v8 w=8 l=2 as=2.32 ad=2.32 ps=16.58 pd=16.58
* mirror load
* W/L 4/4 keeps the mirror pole near 1 MHz at 11 nA
XMla da da vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=4 as=1.16 ad=1.16 ps=8.58 pd=8.58
XMlb out da vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=4 as=1.16 ad=1.16 ps=8.58 pd=8.58
* tail, 1:1 with the ladder diode
XMt tail tailg vss vss sky130_fd_pr__nfet_01v8 w=4 l=4 as=1.16 ad=1.16 ps=8.58 pd=8.58
* wire loads
Cwda da vss 5f
Cwtail tail vss 5f
.ends hound_pair
