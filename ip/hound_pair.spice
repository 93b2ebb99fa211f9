* hound_pair: subthreshold differential-pair pseudo-resistor, as typed into hound_ladder
* Typed out by scripts/gen_hound_ladder.py; edit the script, not this file.

* The output is tied to the inverting gate (fb) at the level above, so the node sees R = 2nU_T/I_tail to
* vref. Bodies sit on the common source (isolated p-well).
.subckt hound_pair vdd vss vref out fb tailg
* pair, two fingers a side
* each side is the reference's 10/4 unit at its current density: 7.5/4 at 0.75 x I_PTAT
XMa1 da vref tail tail sky130_fd_pr__nfet_01v8 w=3.75 l=4 as=1.0875 ad=1.0875 ps=8.08 pd=8.08
XMa2 da vref tail tail sky130_fd_pr__nfet_01v8 w=3.75 l=4 as=1.0875 ad=1.0875 ps=8.08 pd=8.08
XMb1 out fb tail tail sky130_fd_pr__nfet_01v8 w=3.75 l=4 as=1.0875 ad=1.0875 ps=8.08 pd=8.08
XMb2 out fb tail tail sky130_fd_pr__nfet_01v8 w=3.75 l=4 as=1.0875 ad=1.0875 ps=8.08 pd=8.08
* mirror load, two fingers a side
* W/L 4/4 keeps the mirror pole near 1 MHz at 11 nA
XMla1 da da vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=4 as=0.58 ad=0.58 ps=4.58 pd=4.58
XMla2 da da vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=4 as=0.58 ad=0.58 ps=4.58 pd=4.58
XMlb1 out da vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=4 as=0.58 ad=0.58 ps=4.58 pd=4.58
XMlb2 out da vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=4 as=0.58 ad=0.58 ps=4.58 pd=4.58
* tail, 1:1 with the ladder's tail diode
XMt tail tailg vss vss sky130_fd_pr__nfet_01v8 w=4 l=4 as=1.16 ad=1.16 ps=8.58 pd=8.58
* wire loads
Cwda da vss 5f
Cwtail tail vss 5f
.ends hound_pair
