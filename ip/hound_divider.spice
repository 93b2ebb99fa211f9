* hound_divider: mid-rail reference for the ladder and the replica follower

.subckt hound_divider vdd vss run vref

* upper string, 8 x 250 kohm of res_high_po
XRu0 vdd u1 vss sky130_fd_pr__res_high_po_0p35 l=268
XRu1 u1 u2 vss sky130_fd_pr__res_high_po_0p35 l=268
XRu2 u2 u3 vss sky130_fd_pr__res_high_po_0p35 l=268
XRu3 u3 u4 vss sky130_fd_pr__res_high_po_0p35 l=268
XRu4 u4 u5 vss sky130_fd_pr__res_high_po_0p35 l=268
XRu5 u5 u6 vss sky130_fd_pr__res_high_po_0p35 l=268
XRu6 u6 u7 vss sky130_fd_pr__res_high_po_0p35 l=268
XRu7 u7 vref vss sky130_fd_pr__res_high_po_0p35 l=268

* lower string, the same segments so that the ratio holds over the res corners
XRd0 vref d1 vss sky130_fd_pr__res_high_po_0p35 l=268
XRd1 d1 d2 vss sky130_fd_pr__res_high_po_0p35 l=268
XRd2 d2 d3 vss sky130_fd_pr__res_high_po_0p35 l=268
XRd3 d3 d4 vss sky130_fd_pr__res_high_po_0p35 l=268
XRd4 d4 d5 vss sky130_fd_pr__res_high_po_0p35 l=268
XRd5 d5 d6 vss sky130_fd_pr__res_high_po_0p35 l=268
XRd6 d6 d7 vss sky130_fd_pr__res_high_po_0p35 l=268
XRd7 d7 foot vss sky130_fd_pr__res_high_po_0p35 l=268

* power-down switch at the foot
* 2 kohm on, 0.1 % of the string
XMsw foot run vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58

* decoupling: 5 pF against the 1 Mohm source keeps switching ripple off vref
XCd vref vss sky130_fd_pr__cap_mim_m3_1 w=50 l=50

* wire loads
Cwv vref vss 50f
.ends hound_divider
