* hound_quad: followers on n1 and n2, and the d and q summers for the amplitude detector

.subckt hound_quad vdd vss ibias run n1 n2 vref d q

* bias for the followers' native legs
XMpn pbias ibias vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ 2 x I_PTAT into the PMOS diode
XMpd pbias pbias vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=8 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ diode of the three PMOS sources below, the same device
XMpo pbias run vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ run low turns the sources off; L=0.5 for leakage

* followers on n1 and n2
* Each native runs at a fixed 44 nA while an lvt PMOS shunt carries the summers' load current, so the
* output resistance is a few kohm, where a plain follower at 0.2 uA would have 130 kohm. A native's gate
* adds about 3 fF to its ladder node.
XMc1 x1 pbias vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=8 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ 44 nA source, off in power-down: the native's header
XMn1 x1 n1 f1 vss sky130_fd_pr__nfet_03v3_nvt w=4 l=0.9 as=1.16 ad=1.16 ps=8.58 pd=8.58 $ native follower, longest bin
XMs1 f1 x1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 as=1.16 ad=1.16 ps=8.58 pd=8.58 $ shunt, about 150 nA; lvt for headroom at slow
XMk1 f1 ibias vss vss sky130_fd_pr__nfet_01v8 w=8 l=1 as=2.32 ad=2.32 ps=16.58 pd=16.58 $ sink, 8 x I_PTAT

XMc2 x2 pbias vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=8 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ 44 nA source, off in power-down: the native's header
XMn2 x2 n2 f2 vss sky130_fd_pr__nfet_03v3_nvt w=4 l=0.9 as=1.16 ad=1.16 ps=8.58 pd=8.58 $ native follower, longest bin
XMs2 f2 x2 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 as=1.16 ad=1.16 ps=8.58 pd=8.58 $ shunt, about 150 nA; lvt for headroom at slow
XMk2 f2 ibias vss vss sky130_fd_pr__nfet_01v8 w=8 l=1 as=2.32 ad=2.32 ps=16.58 pd=16.58 $ sink, 8 x I_PTAT

* replica of the followers on vref, the summers' reference
XMcr xr pbias vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=8 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ as Mc1
XMnr xr vref fr vss sky130_fd_pr__nfet_03v3_nvt w=4 l=0.9 as=1.16 ad=1.16 ps=8.58 pd=8.58 $ as Mn1, at the same current, so fr sits with f1 and f2
XMsr fr xr vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 as=1.16 ad=1.16 ps=8.58 pd=8.58 $ as Ms1
XMkr fr ibias vss vss sky130_fd_pr__nfet_01v8 w=3 l=1 as=0.87 ad=0.87 ps=6.58 pd=6.58 $ 3 x I_PTAT; fr drives one gate only

* summer q: q = -0.900 f1 - 5.742 f2 about fr, 90 degrees behind drive
* The weights are not the ladder's own (k_q = 4.0 at the loop's zero-phase point) because they also
* absorb both summers' lags; d takes part of its n1 term from q.
XMqt qt ibias vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 as=1.16 ad=1.16 ps=8.58 pd=8.58 $ tail, 4 x I_PTAT
XMq1 qm qn qt vss sky130_fd_pr__nfet_01v8 w=8 l=2 as=2.32 ad=2.32 ps=16.58 pd=16.58 $ input pair in weak inversion
XMq2 qo fr qt vss sky130_fd_pr__nfet_01v8 w=8 l=2 as=2.32 ad=2.32 ps=16.58 pd=16.58 $ input pair
XMq3 qm qm vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=4 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ mirror load, lvt as the output device
XMq4 qo qm vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=4 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ mirror load
XMq6 q qo vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=2 as=1.16 ad=1.16 ps=8.58 pd=8.58 $ output, 0.2 uA into 2 pF and the resistors
XMq7 q ibias vss vss sky130_fd_pr__nfet_01v8 w=8 l=1 as=2.32 ad=2.32 ps=16.58 pd=16.58 $ output sink, 8 x I_PTAT
XMqoff qo run vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ run low holds the output device off
XCqc qo q sky130_fd_pr__cap_mim_m3_1 w=7 l=7 $ Miller, 0.1 pF; q's summer lags about 7 degrees in all at 13.6 kHz
* Cqf across Rfq lags q by about 2.5 degrees. It follows the poly and MIM corners as hound_gain's Cf
* does, so q's lag tracks where the loop sits on the ladder from slow to fast.
XCqf qn q sky130_fd_pr__cap_mim_m3_1 w=11 l=11 $ 0.24 pF
* Rfq, 8 segments of 249.73 um, about 2 Mohm
XRfq1 qn fq1 vss sky130_fd_pr__res_high_po_0p35 l=249.73
XRfq2 fq1 fq2 vss sky130_fd_pr__res_high_po_0p35 l=249.73
XRfq3 fq2 fq3 vss sky130_fd_pr__res_high_po_0p35 l=249.73
XRfq4 fq3 fq4 vss sky130_fd_pr__res_high_po_0p35 l=249.73
XRfq5 fq4 fq5 vss sky130_fd_pr__res_high_po_0p35 l=249.73
XRfq6 fq5 fq6 vss sky130_fd_pr__res_high_po_0p35 l=249.73
XRfq7 fq6 fq7 vss sky130_fd_pr__res_high_po_0p35 l=249.73
XRfq8 fq7 q vss sky130_fd_pr__res_high_po_0p35 l=249.73
* n1 weight, 9 segments of 246.64 um
XRaq1 f1 aq1 vss sky130_fd_pr__res_high_po_0p35 l=246.64
XRaq2 aq1 aq2 vss sky130_fd_pr__res_high_po_0p35 l=246.64
XRaq3 aq2 aq3 vss sky130_fd_pr__res_high_po_0p35 l=246.64
XRaq4 aq3 aq4 vss sky130_fd_pr__res_high_po_0p35 l=246.64
XRaq5 aq4 aq5 vss sky130_fd_pr__res_high_po_0p35 l=246.64
XRaq6 aq5 aq6 vss sky130_fd_pr__res_high_po_0p35 l=246.64
XRaq7 aq6 aq7 vss sky130_fd_pr__res_high_po_0p35 l=246.64
XRaq8 aq7 aq8 vss sky130_fd_pr__res_high_po_0p35 l=246.64
XRaq9 aq8 qn vss sky130_fd_pr__res_high_po_0p35 l=246.64
* n2 weight, 1 segment of 348.17 um
XRbq1 f2 qn vss sky130_fd_pr__res_high_po_0p35 l=348.17

* summer d: d = 4.498 f2 - 3.000 f1 - 0.497 q about fr, in antiphase with drive
* f2 drives the + input directly, so no divider carries signal current into the reference, and the
* n1 term is taken partly from q. Both outputs are inverted. q still lies 90 degrees ahead of d, and
* d^2 + q^2 is unchanged.
XMdt dt ibias vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 as=1.16 ad=1.16 ps=8.58 pd=8.58 $ tail, 4 x I_PTAT
XMd1 dm dn dt vss sky130_fd_pr__nfet_01v8 w=8 l=2 as=2.32 ad=2.32 ps=16.58 pd=16.58 $ input pair in weak inversion
XMd2 do f2 dt vss sky130_fd_pr__nfet_01v8 w=8 l=2 as=2.32 ad=2.32 ps=16.58 pd=16.58 $ input pair
XMd3 dm dm vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=4 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ mirror load
XMd4 do dm vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=4 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ mirror load
XMd6 d do vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=2 as=1.16 ad=1.16 ps=8.58 pd=8.58 $ output, 0.2 uA
XMd7 d ibias vss vss sky130_fd_pr__nfet_01v8 w=8 l=1 as=2.32 ad=2.32 ps=16.58 pd=16.58 $ output sink, 8 x I_PTAT
XMdoff do run vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ run low holds the output device off
* Cdc is five times q's Miller capacitor on purpose. d then lags q by about 5 degrees more, in proportion
* to frequency as the inverting stage's own lag grows, which keeps q - d within a degree from code 0 to 15.
XCdc do d sky130_fd_pr__cap_mim_m3_1 w=16 l=16 $ Miller, 0.5 pF
* Rfd, 8 segments of 249.73 um
XRfd1 dn fd1 vss sky130_fd_pr__res_high_po_0p35 l=249.73
XRfd2 fd1 fd2 vss sky130_fd_pr__res_high_po_0p35 l=249.73
XRfd3 fd2 fd3 vss sky130_fd_pr__res_high_po_0p35 l=249.73
XRfd4 fd3 fd4 vss sky130_fd_pr__res_high_po_0p35 l=249.73
XRfd5 fd4 fd5 vss sky130_fd_pr__res_high_po_0p35 l=249.73
XRfd6 fd5 fd6 vss sky130_fd_pr__res_high_po_0p35 l=249.73
XRfd7 fd6 fd7 vss sky130_fd_pr__res_high_po_0p35 l=249.73
XRfd8 fd7 d vss sky130_fd_pr__res_high_po_0p35 l=249.73
* n1 weight, 3 segments of 221.88 um
XRad1 f1 ad1 vss sky130_fd_pr__res_high_po_0p35 l=221.88
XRad2 ad1 ad2 vss sky130_fd_pr__res_high_po_0p35 l=221.88
XRad3 ad2 dn vss sky130_fd_pr__res_high_po_0p35 l=221.88
* q weight, 16 segments of 251.14 um
XRqd1 q qd1 vss sky130_fd_pr__res_high_po_0p35 l=251.14
XRqd2 qd1 qd2 vss sky130_fd_pr__res_high_po_0p35 l=251.14
XRqd3 qd2 qd3 vss sky130_fd_pr__res_high_po_0p35 l=251.14
XRqd4 qd3 qd4 vss sky130_fd_pr__res_high_po_0p35 l=251.14
XRqd5 qd4 qd5 vss sky130_fd_pr__res_high_po_0p35 l=251.14
XRqd6 qd5 qd6 vss sky130_fd_pr__res_high_po_0p35 l=251.14
XRqd7 qd6 qd7 vss sky130_fd_pr__res_high_po_0p35 l=251.14
XRqd8 qd7 qd8 vss sky130_fd_pr__res_high_po_0p35 l=251.14
XRqd9 qd8 qd9 vss sky130_fd_pr__res_high_po_0p35 l=251.14
XRqd10 qd9 qd10 vss sky130_fd_pr__res_high_po_0p35 l=251.14
XRqd11 qd10 qd11 vss sky130_fd_pr__res_high_po_0p35 l=251.14
XRqd12 qd11 qd12 vss sky130_fd_pr__res_high_po_0p35 l=251.14
XRqd13 qd12 qd13 vss sky130_fd_pr__res_high_po_0p35 l=251.14
XRqd14 qd13 qd14 vss sky130_fd_pr__res_high_po_0p35 l=251.14
XRqd15 qd14 qd15 vss sky130_fd_pr__res_high_po_0p35 l=251.14
XRqd16 qd15 dn vss sky130_fd_pr__res_high_po_0p35 l=251.14

* poly sidewall
* 55 aF/um an edge, half of each segment's at each end, as in hound_gain
Csqn qn vss {46.45f*sw_fox_poly_cap}
Csfq1 fq1 vss {27.47f*sw_fox_poly_cap}
Csfq2 fq2 vss {27.47f*sw_fox_poly_cap}
Csfq3 fq3 vss {27.47f*sw_fox_poly_cap}
Csfq4 fq4 vss {27.47f*sw_fox_poly_cap}
Csfq5 fq5 vss {27.47f*sw_fox_poly_cap}
Csfq6 fq6 vss {27.47f*sw_fox_poly_cap}
Csfq7 fq7 vss {27.47f*sw_fox_poly_cap}
Csq q vss {27.55f*sw_fox_poly_cap}
Csf1 f1 vss {25.77f*sw_fox_poly_cap}
Csaq1 aq1 vss {27.13f*sw_fox_poly_cap}
Csaq2 aq2 vss {27.13f*sw_fox_poly_cap}
Csaq3 aq3 vss {27.13f*sw_fox_poly_cap}
Csaq4 aq4 vss {27.13f*sw_fox_poly_cap}
Csaq5 aq5 vss {27.13f*sw_fox_poly_cap}
Csaq6 aq6 vss {27.13f*sw_fox_poly_cap}
Csaq7 aq7 vss {27.13f*sw_fox_poly_cap}
Csaq8 aq8 vss {27.13f*sw_fox_poly_cap}
Csf2 f2 vss {19.15f*sw_fox_poly_cap}
Csdn dn vss {39.75f*sw_fox_poly_cap}
Csfd1 fd1 vss {27.47f*sw_fox_poly_cap}
Csfd2 fd2 vss {27.47f*sw_fox_poly_cap}
Csfd3 fd3 vss {27.47f*sw_fox_poly_cap}
Csfd4 fd4 vss {27.47f*sw_fox_poly_cap}
Csfd5 fd5 vss {27.47f*sw_fox_poly_cap}
Csfd6 fd6 vss {27.47f*sw_fox_poly_cap}
Csfd7 fd7 vss {27.47f*sw_fox_poly_cap}
Csd d vss {13.74f*sw_fox_poly_cap}
Csad1 ad1 vss {24.41f*sw_fox_poly_cap}
Csad2 ad2 vss {24.41f*sw_fox_poly_cap}
Csqd1 qd1 vss {27.63f*sw_fox_poly_cap}
Csqd2 qd2 vss {27.63f*sw_fox_poly_cap}
Csqd3 qd3 vss {27.63f*sw_fox_poly_cap}
Csqd4 qd4 vss {27.63f*sw_fox_poly_cap}
Csqd5 qd5 vss {27.63f*sw_fox_poly_cap}
Csqd6 qd6 vss {27.63f*sw_fox_poly_cap}
Csqd7 qd7 vss {27.63f*sw_fox_poly_cap}
Csqd8 qd8 vss {27.63f*sw_fox_poly_cap}
Csqd9 qd9 vss {27.63f*sw_fox_poly_cap}
Csqd10 qd10 vss {27.63f*sw_fox_poly_cap}
Csqd11 qd11 vss {27.63f*sw_fox_poly_cap}
Csqd12 qd12 vss {27.63f*sw_fox_poly_cap}
Csqd13 qd13 vss {27.63f*sw_fox_poly_cap}
Csqd14 qd14 vss {27.63f*sw_fox_poly_cap}
Csqd15 qd15 vss {27.63f*sw_fox_poly_cap}

* wire loads
Cwf1 f1 vss 10f
Cwf2 f2 vss 10f
Cwfr fr vss 5f
Cwx1 x1 vss 2f
Cwx2 x2 vss 2f
Cwxr xr vss 2f
Cwqn qn vss 3f
Cwdn dn vss 3f
Cwqo qo vss 3f
Cwdo do vss 3f
Cwd d vss 10f
Cwq q vss 10f
Cwpbias pbias vss 5f
.ends hound_quad
