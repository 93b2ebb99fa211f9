* hound_quad: followers on n1 and n2, and the d and q summers for the amplitude detector
* Typed out by scripts/gen_hound_quad.py; edit the script, not this file.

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

* summer q: q = -2.57 f1 - 8.14 f2 about fr, about 103 degrees behind drive
* The weights are not the ladder's own (k_q = 4.0 at the loop's zero-phase point) because they also
* absorb both summers' lags; d takes part of its n1 term from q. The pair sits about 13 degrees off the
* axes of drive, which the detector does not see.
XMqt qt ibias vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 as=1.16 ad=1.16 ps=8.58 pd=8.58 $ tail, 4 x I_PTAT
XMq1 qm qn qt vss sky130_fd_pr__nfet_01v8 w=8 l=2 as=2.32 ad=2.32 ps=16.58 pd=16.58 $ input pair in weak inversion
XMq2 qo fr qt vss sky130_fd_pr__nfet_01v8 w=8 l=2 as=2.32 ad=2.32 ps=16.58 pd=16.58 $ input pair
XMq3 qm qm vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=4 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ mirror load, lvt as the output device
XMq4 qo qm vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=4 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ mirror load
XMq6 q qo vdd vdd sky130_fd_pr__pfet_01v8_lvt w=7 l=2 as=2.03 ad=2.03 ps=14.58 pd=14.58 $ output, at the mirror load's current density
* The sink sets how fast q can fall. At 600 mV on drive q swings about 0.86 V into Rfq, Rqd and the
* detector's 2 pF. 12 units let it fall 0.82 V at tt, and 14 take it down to 60 mV, as far from vss as
* the PMOS takes it from vdd.
XMq7 q ibias vss vss sky130_fd_pr__nfet_01v8 w=14 l=1 as=4.06 ad=4.06 ps=28.58 pd=28.58 $ output sink, 14 x I_PTAT
XMqoff qo run vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ run low holds the output device off
XCqc qo q sky130_fd_pr__cap_mim_m3_1 w=7 l=7 $ Miller, 0.1 pF; q's summer lags about 8.5 degrees in all at 13.75 kHz
* Cqf across Rfq lags q by about 6 degrees. It follows the poly and MIM corners as hound_gain's Cf
* does, so q's lag tracks where the loop sits on the ladder from slow to fast.
XCqf qn q sky130_fd_pr__cap_mim_m3_1 w=10.09 l=10.09 $ 0.21 pF
* Rfq, 24 segments of 249.73 um, about 6 Mohm
* Rfq and Rfd are 1.5 times what twice the gain alone needs, and the weights are scaled alike. The
* resistors then draw less of the outputs' current, so that at 600 mV on drive d and q clip at the rails
* instead of slewing down on their sinks.
XRfq1 qn fq1 vss sky130_fd_pr__res_high_po_0p35 l=249.73
XRfq2 fq1 fq2 vss sky130_fd_pr__res_high_po_0p35 l=249.73
XRfq3 fq2 fq3 vss sky130_fd_pr__res_high_po_0p35 l=249.73
XRfq4 fq3 fq4 vss sky130_fd_pr__res_high_po_0p35 l=249.73
XRfq5 fq4 fq5 vss sky130_fd_pr__res_high_po_0p35 l=249.73
XRfq6 fq5 fq6 vss sky130_fd_pr__res_high_po_0p35 l=249.73
XRfq7 fq6 fq7 vss sky130_fd_pr__res_high_po_0p35 l=249.73
XRfq8 fq7 fq8 vss sky130_fd_pr__res_high_po_0p35 l=249.73
XRfq9 fq8 fq9 vss sky130_fd_pr__res_high_po_0p35 l=249.73
XRfq10 fq9 fq10 vss sky130_fd_pr__res_high_po_0p35 l=249.73
XRfq11 fq10 fq11 vss sky130_fd_pr__res_high_po_0p35 l=249.73
XRfq12 fq11 fq12 vss sky130_fd_pr__res_high_po_0p35 l=249.73
XRfq13 fq12 fq13 vss sky130_fd_pr__res_high_po_0p35 l=249.73
XRfq14 fq13 fq14 vss sky130_fd_pr__res_high_po_0p35 l=249.73
XRfq15 fq14 fq15 vss sky130_fd_pr__res_high_po_0p35 l=249.73
XRfq16 fq15 fq16 vss sky130_fd_pr__res_high_po_0p35 l=249.73
XRfq17 fq16 fq17 vss sky130_fd_pr__res_high_po_0p35 l=249.73
XRfq18 fq17 fq18 vss sky130_fd_pr__res_high_po_0p35 l=249.73
XRfq19 fq18 fq19 vss sky130_fd_pr__res_high_po_0p35 l=249.73
XRfq20 fq19 fq20 vss sky130_fd_pr__res_high_po_0p35 l=249.73
XRfq21 fq20 fq21 vss sky130_fd_pr__res_high_po_0p35 l=249.73
XRfq22 fq21 fq22 vss sky130_fd_pr__res_high_po_0p35 l=249.73
XRfq23 fq22 fq23 vss sky130_fd_pr__res_high_po_0p35 l=249.73
XRfq24 fq23 q vss sky130_fd_pr__res_high_po_0p35 l=249.73
* n1 weight, 10 segments of 233.63 um
XRaq1 f1 aq1 vss sky130_fd_pr__res_high_po_0p35 l=233.63
XRaq2 aq1 aq2 vss sky130_fd_pr__res_high_po_0p35 l=233.63
XRaq3 aq2 aq3 vss sky130_fd_pr__res_high_po_0p35 l=233.63
XRaq4 aq3 aq4 vss sky130_fd_pr__res_high_po_0p35 l=233.63
XRaq5 aq4 aq5 vss sky130_fd_pr__res_high_po_0p35 l=233.63
XRaq6 aq5 aq6 vss sky130_fd_pr__res_high_po_0p35 l=233.63
XRaq7 aq6 aq7 vss sky130_fd_pr__res_high_po_0p35 l=233.63
XRaq8 aq7 aq8 vss sky130_fd_pr__res_high_po_0p35 l=233.63
XRaq9 aq8 aq9 vss sky130_fd_pr__res_high_po_0p35 l=233.63
XRaq10 aq9 qn vss sky130_fd_pr__res_high_po_0p35 l=233.63
* n2 weight, 3 segments of 245.45 um
XRbq1 f2 bq1 vss sky130_fd_pr__res_high_po_0p35 l=245.45
XRbq2 bq1 bq2 vss sky130_fd_pr__res_high_po_0p35 l=245.45
XRbq3 bq2 qn vss sky130_fd_pr__res_high_po_0p35 l=245.45

* summer d: d = 8.78 f2 - 6.92 f1 - 0.859 q about fr
* f2 drives the + input directly, so no divider carries signal current into the reference, and the
* n1 term is taken partly from q. Both outputs are inverted. q still lies 90 degrees ahead of d.
XMdt dt ibias vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 as=1.16 ad=1.16 ps=8.58 pd=8.58 $ tail, 4 x I_PTAT
XMd1 dm dn dt vss sky130_fd_pr__nfet_01v8 w=8 l=2 as=2.32 ad=2.32 ps=16.58 pd=16.58 $ input pair in weak inversion
XMd2 do f2 dt vss sky130_fd_pr__nfet_01v8 w=8 l=2 as=2.32 ad=2.32 ps=16.58 pd=16.58 $ input pair
XMd3 dm dm vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=4 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ mirror load
XMd4 do dm vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=4 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ mirror load
XMd6 d do vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5 l=2 as=1.45 ad=1.45 ps=10.58 pd=10.58 $ output, at the mirror load's current density
XMd7 d ibias vss vss sky130_fd_pr__nfet_01v8 w=10 l=1 as=2.9 ad=2.9 ps=20.58 pd=20.58 $ output sink, 10 x I_PTAT, so that d falls as far as it rises at 600 mV on drive
XMdoff do run vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ run low holds the output device off
* Cdc is five times q's Miller capacitor on purpose. d's stage then lags more than q's, in proportion to
* frequency as the inverting stage's own lag grows, which keeps q - d within a degree from code 0 to 15.
XCdc do d sky130_fd_pr__cap_mim_m3_1 w=15.45 l=15.45 $ Miller, 0.49 pF
* Rfd, 24 segments of 249.73 um, as Rfq
XRfd1 dn fd1 vss sky130_fd_pr__res_high_po_0p35 l=249.73
XRfd2 fd1 fd2 vss sky130_fd_pr__res_high_po_0p35 l=249.73
XRfd3 fd2 fd3 vss sky130_fd_pr__res_high_po_0p35 l=249.73
XRfd4 fd3 fd4 vss sky130_fd_pr__res_high_po_0p35 l=249.73
XRfd5 fd4 fd5 vss sky130_fd_pr__res_high_po_0p35 l=249.73
XRfd6 fd5 fd6 vss sky130_fd_pr__res_high_po_0p35 l=249.73
XRfd7 fd6 fd7 vss sky130_fd_pr__res_high_po_0p35 l=249.73
XRfd8 fd7 fd8 vss sky130_fd_pr__res_high_po_0p35 l=249.73
XRfd9 fd8 fd9 vss sky130_fd_pr__res_high_po_0p35 l=249.73
XRfd10 fd9 fd10 vss sky130_fd_pr__res_high_po_0p35 l=249.73
XRfd11 fd10 fd11 vss sky130_fd_pr__res_high_po_0p35 l=249.73
XRfd12 fd11 fd12 vss sky130_fd_pr__res_high_po_0p35 l=249.73
XRfd13 fd12 fd13 vss sky130_fd_pr__res_high_po_0p35 l=249.73
XRfd14 fd13 fd14 vss sky130_fd_pr__res_high_po_0p35 l=249.73
XRfd15 fd14 fd15 vss sky130_fd_pr__res_high_po_0p35 l=249.73
XRfd16 fd15 fd16 vss sky130_fd_pr__res_high_po_0p35 l=249.73
XRfd17 fd16 fd17 vss sky130_fd_pr__res_high_po_0p35 l=249.73
XRfd18 fd17 fd18 vss sky130_fd_pr__res_high_po_0p35 l=249.73
XRfd19 fd18 fd19 vss sky130_fd_pr__res_high_po_0p35 l=249.73
XRfd20 fd19 fd20 vss sky130_fd_pr__res_high_po_0p35 l=249.73
XRfd21 fd20 fd21 vss sky130_fd_pr__res_high_po_0p35 l=249.73
XRfd22 fd21 fd22 vss sky130_fd_pr__res_high_po_0p35 l=249.73
XRfd23 fd22 fd23 vss sky130_fd_pr__res_high_po_0p35 l=249.73
XRfd24 fd23 d vss sky130_fd_pr__res_high_po_0p35 l=249.73
* n1 weight, 4 segments of 216.54 um
XRad1 f1 ad1 vss sky130_fd_pr__res_high_po_0p35 l=216.54
XRad2 ad1 ad2 vss sky130_fd_pr__res_high_po_0p35 l=216.54
XRad3 ad2 ad3 vss sky130_fd_pr__res_high_po_0p35 l=216.54
XRad4 ad3 dn vss sky130_fd_pr__res_high_po_0p35 l=216.54
* q weight, 29 segments of 240.63 um
XRqd1 q qd1 vss sky130_fd_pr__res_high_po_0p35 l=240.63
XRqd2 qd1 qd2 vss sky130_fd_pr__res_high_po_0p35 l=240.63
XRqd3 qd2 qd3 vss sky130_fd_pr__res_high_po_0p35 l=240.63
XRqd4 qd3 qd4 vss sky130_fd_pr__res_high_po_0p35 l=240.63
XRqd5 qd4 qd5 vss sky130_fd_pr__res_high_po_0p35 l=240.63
XRqd6 qd5 qd6 vss sky130_fd_pr__res_high_po_0p35 l=240.63
XRqd7 qd6 qd7 vss sky130_fd_pr__res_high_po_0p35 l=240.63
XRqd8 qd7 qd8 vss sky130_fd_pr__res_high_po_0p35 l=240.63
XRqd9 qd8 qd9 vss sky130_fd_pr__res_high_po_0p35 l=240.63
XRqd10 qd9 qd10 vss sky130_fd_pr__res_high_po_0p35 l=240.63
XRqd11 qd10 qd11 vss sky130_fd_pr__res_high_po_0p35 l=240.63
XRqd12 qd11 qd12 vss sky130_fd_pr__res_high_po_0p35 l=240.63
XRqd13 qd12 qd13 vss sky130_fd_pr__res_high_po_0p35 l=240.63
XRqd14 qd13 qd14 vss sky130_fd_pr__res_high_po_0p35 l=240.63
XRqd15 qd14 qd15 vss sky130_fd_pr__res_high_po_0p35 l=240.63
XRqd16 qd15 qd16 vss sky130_fd_pr__res_high_po_0p35 l=240.63
XRqd17 qd16 qd17 vss sky130_fd_pr__res_high_po_0p35 l=240.63
XRqd18 qd17 qd18 vss sky130_fd_pr__res_high_po_0p35 l=240.63
XRqd19 qd18 qd19 vss sky130_fd_pr__res_high_po_0p35 l=240.63
XRqd20 qd19 qd20 vss sky130_fd_pr__res_high_po_0p35 l=240.63
XRqd21 qd20 qd21 vss sky130_fd_pr__res_high_po_0p35 l=240.63
XRqd22 qd21 qd22 vss sky130_fd_pr__res_high_po_0p35 l=240.63
XRqd23 qd22 qd23 vss sky130_fd_pr__res_high_po_0p35 l=240.63
XRqd24 qd23 qd24 vss sky130_fd_pr__res_high_po_0p35 l=240.63
XRqd25 qd24 qd25 vss sky130_fd_pr__res_high_po_0p35 l=240.63
XRqd26 qd25 qd26 vss sky130_fd_pr__res_high_po_0p35 l=240.63
XRqd27 qd26 qd27 vss sky130_fd_pr__res_high_po_0p35 l=240.63
XRqd28 qd27 qd28 vss sky130_fd_pr__res_high_po_0p35 l=240.63
XRqd29 qd28 dn vss sky130_fd_pr__res_high_po_0p35 l=240.63
* Cqd across Rqd leads the q term in d by an angle that follows the poly and MIM corners. There the loop's
* zero-phase point moves along the ladder at almost the same frequency, which the summers' lags cannot
* follow, and |q|/|d| spread by 0.6 dB from slow to fast without it.
XCqd q dn sky130_fd_pr__cap_mim_m3_1 w=10.32 l=10.32 $ 0.22 pF

* poly sidewall
* 55 aF/um an edge, half of each segment's at each end, as in hound_gain
Csqn qn vss {40.08f*sw_fox_poly_cap}
Csfq1 fq1 vss {27.47f*sw_fox_poly_cap}
Csfq2 fq2 vss {27.47f*sw_fox_poly_cap}
Csfq3 fq3 vss {27.47f*sw_fox_poly_cap}
Csfq4 fq4 vss {27.47f*sw_fox_poly_cap}
Csfq5 fq5 vss {27.47f*sw_fox_poly_cap}
Csfq6 fq6 vss {27.47f*sw_fox_poly_cap}
Csfq7 fq7 vss {27.47f*sw_fox_poly_cap}
Csfq8 fq8 vss {27.47f*sw_fox_poly_cap}
Csfq9 fq9 vss {27.47f*sw_fox_poly_cap}
Csfq10 fq10 vss {27.47f*sw_fox_poly_cap}
Csfq11 fq11 vss {27.47f*sw_fox_poly_cap}
Csfq12 fq12 vss {27.47f*sw_fox_poly_cap}
Csfq13 fq13 vss {27.47f*sw_fox_poly_cap}
Csfq14 fq14 vss {27.47f*sw_fox_poly_cap}
Csfq15 fq15 vss {27.47f*sw_fox_poly_cap}
Csfq16 fq16 vss {27.47f*sw_fox_poly_cap}
Csfq17 fq17 vss {27.47f*sw_fox_poly_cap}
Csfq18 fq18 vss {27.47f*sw_fox_poly_cap}
Csfq19 fq19 vss {27.47f*sw_fox_poly_cap}
Csfq20 fq20 vss {27.47f*sw_fox_poly_cap}
Csfq21 fq21 vss {27.47f*sw_fox_poly_cap}
Csfq22 fq22 vss {27.47f*sw_fox_poly_cap}
Csfq23 fq23 vss {27.47f*sw_fox_poly_cap}
Csq q vss {26.97f*sw_fox_poly_cap}
Csf1 f1 vss {24.76f*sw_fox_poly_cap}
Csaq1 aq1 vss {25.70f*sw_fox_poly_cap}
Csaq2 aq2 vss {25.70f*sw_fox_poly_cap}
Csaq3 aq3 vss {25.70f*sw_fox_poly_cap}
Csaq4 aq4 vss {25.70f*sw_fox_poly_cap}
Csaq5 aq5 vss {25.70f*sw_fox_poly_cap}
Csaq6 aq6 vss {25.70f*sw_fox_poly_cap}
Csaq7 aq7 vss {25.70f*sw_fox_poly_cap}
Csaq8 aq8 vss {25.70f*sw_fox_poly_cap}
Csaq9 aq9 vss {25.70f*sw_fox_poly_cap}
Csf2 f2 vss {13.50f*sw_fox_poly_cap}
Csbq1 bq1 vss {27.00f*sw_fox_poly_cap}
Csbq2 bq2 vss {27.00f*sw_fox_poly_cap}
Csdn dn vss {38.88f*sw_fox_poly_cap}
Csfd1 fd1 vss {27.47f*sw_fox_poly_cap}
Csfd2 fd2 vss {27.47f*sw_fox_poly_cap}
Csfd3 fd3 vss {27.47f*sw_fox_poly_cap}
Csfd4 fd4 vss {27.47f*sw_fox_poly_cap}
Csfd5 fd5 vss {27.47f*sw_fox_poly_cap}
Csfd6 fd6 vss {27.47f*sw_fox_poly_cap}
Csfd7 fd7 vss {27.47f*sw_fox_poly_cap}
Csfd8 fd8 vss {27.47f*sw_fox_poly_cap}
Csfd9 fd9 vss {27.47f*sw_fox_poly_cap}
Csfd10 fd10 vss {27.47f*sw_fox_poly_cap}
Csfd11 fd11 vss {27.47f*sw_fox_poly_cap}
Csfd12 fd12 vss {27.47f*sw_fox_poly_cap}
Csfd13 fd13 vss {27.47f*sw_fox_poly_cap}
Csfd14 fd14 vss {27.47f*sw_fox_poly_cap}
Csfd15 fd15 vss {27.47f*sw_fox_poly_cap}
Csfd16 fd16 vss {27.47f*sw_fox_poly_cap}
Csfd17 fd17 vss {27.47f*sw_fox_poly_cap}
Csfd18 fd18 vss {27.47f*sw_fox_poly_cap}
Csfd19 fd19 vss {27.47f*sw_fox_poly_cap}
Csfd20 fd20 vss {27.47f*sw_fox_poly_cap}
Csfd21 fd21 vss {27.47f*sw_fox_poly_cap}
Csfd22 fd22 vss {27.47f*sw_fox_poly_cap}
Csfd23 fd23 vss {27.47f*sw_fox_poly_cap}
Csd d vss {13.74f*sw_fox_poly_cap}
Csad1 ad1 vss {23.82f*sw_fox_poly_cap}
Csad2 ad2 vss {23.82f*sw_fox_poly_cap}
Csad3 ad3 vss {23.82f*sw_fox_poly_cap}
Csqd1 qd1 vss {26.47f*sw_fox_poly_cap}
Csqd2 qd2 vss {26.47f*sw_fox_poly_cap}
Csqd3 qd3 vss {26.47f*sw_fox_poly_cap}
Csqd4 qd4 vss {26.47f*sw_fox_poly_cap}
Csqd5 qd5 vss {26.47f*sw_fox_poly_cap}
Csqd6 qd6 vss {26.47f*sw_fox_poly_cap}
Csqd7 qd7 vss {26.47f*sw_fox_poly_cap}
Csqd8 qd8 vss {26.47f*sw_fox_poly_cap}
Csqd9 qd9 vss {26.47f*sw_fox_poly_cap}
Csqd10 qd10 vss {26.47f*sw_fox_poly_cap}
Csqd11 qd11 vss {26.47f*sw_fox_poly_cap}
Csqd12 qd12 vss {26.47f*sw_fox_poly_cap}
Csqd13 qd13 vss {26.47f*sw_fox_poly_cap}
Csqd14 qd14 vss {26.47f*sw_fox_poly_cap}
Csqd15 qd15 vss {26.47f*sw_fox_poly_cap}
Csqd16 qd16 vss {26.47f*sw_fox_poly_cap}
Csqd17 qd17 vss {26.47f*sw_fox_poly_cap}
Csqd18 qd18 vss {26.47f*sw_fox_poly_cap}
Csqd19 qd19 vss {26.47f*sw_fox_poly_cap}
Csqd20 qd20 vss {26.47f*sw_fox_poly_cap}
Csqd21 qd21 vss {26.47f*sw_fox_poly_cap}
Csqd22 qd22 vss {26.47f*sw_fox_poly_cap}
Csqd23 qd23 vss {26.47f*sw_fox_poly_cap}
Csqd24 qd24 vss {26.47f*sw_fox_poly_cap}
Csqd25 qd25 vss {26.47f*sw_fox_poly_cap}
Csqd26 qd26 vss {26.47f*sw_fox_poly_cap}
Csqd27 qd27 vss {26.47f*sw_fox_poly_cap}
Csqd28 qd28 vss {26.47f*sw_fox_poly_cap}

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
