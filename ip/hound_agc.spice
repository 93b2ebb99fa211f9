* hound_agc: amplitude loop, a square-law detector of d and q, proportional-and-integral control and an attack path

.subckt hound_agc vdd vss ibias vbn vref vr phi1 phi2 run release d q vctl

* enable and release inverters
XMrun_n runb run vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.4 pd=1.4
XMrun_p runb run vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 as=0.12 ad=0.12 ps=1.4 pd=1.4
XMrel_n releaseb release vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.4 pd=1.4
XMrel_p releaseb release vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 as=0.12 ad=0.12 ps=1.4 pd=1.4

* blanking timer
* After release an eighth of I_PTAT charges 0.3 pF to the first inverter's threshold in about 60 us. The
* release step reaches n1 and n2 as a spike that would read as several times the target, so the detector's
* inputs stay on vref and the integrator on its preset until then.
XMtc_p tc_top pb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=16 as=0.29 ad=0.29 ps=2.58 pd=2.58
XMtc_s tcap releaseb tc_top vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 as=0.12 ad=0.12 ps=1.4 pd=1.4
XMtc_r tcap releaseb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.4 pd=1.4
XCtc tcap vss sky130_fd_pr__cap_mim_m3_1 w=12 l=12
* long devices, so the slow ramp through the threshold draws little
XMti_p activeb tcap vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=4 as=0.12 ad=0.12 ps=1.4 pd=1.4
XMti_n activeb tcap vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=4 as=0.12 ad=0.12 ps=1.4 pd=1.4
XMta_p active activeb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 as=0.12 ad=0.12 ps=1.4 pd=1.4
XMta_n active activeb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.4 pd=1.4

* bias
* ibias is 4 x I_PTAT into W=4 at L=1, so W=1 at L=1 sinks I_PTAT
XMpb_s pb ibias vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 as=0.29 ad=0.29 ps=2.58 pd=2.58
XMpb pb pb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=4 as=0.58 ad=0.58 ps=4.58 pd=4.58

* clock phases
XIp1 vdd vss phi1 phi1b hound_agc_inv
XIp2 vdd vss phi2 phi2b hound_agc_inv

* input coupling
* Each gate node is two 0.5 pF units, both from its input, or one from its input and one to vss for the half
* nodes, or both to vss for the reference nodes, and one squarer gate. The half nodes then carry exactly half
* the signal, and every node has the same corner.
XCd1 d gd sky130_fd_pr__cap_mim_m3_1 w=15 l=15
XCd2 d gd sky130_fd_pr__cap_mim_m3_1 w=15 l=15
XCd3 d gdh1 sky130_fd_pr__cap_mim_m3_1 w=15 l=15
XCd4 gdh1 vss sky130_fd_pr__cap_mim_m3_1 w=15 l=15
XCd5 d gdh2 sky130_fd_pr__cap_mim_m3_1 w=15 l=15
XCd6 gdh2 vss sky130_fd_pr__cap_mim_m3_1 w=15 l=15
XCd7 gd0 vss sky130_fd_pr__cap_mim_m3_1 w=15 l=15
XCd8 gd0 vss sky130_fd_pr__cap_mim_m3_1 w=15 l=15
XCq1 q gq sky130_fd_pr__cap_mim_m3_1 w=15 l=15
XCq2 q gq sky130_fd_pr__cap_mim_m3_1 w=15 l=15
XCq3 q gqh1 sky130_fd_pr__cap_mim_m3_1 w=15 l=15
XCq4 gqh1 vss sky130_fd_pr__cap_mim_m3_1 w=15 l=15
XCq5 q gqh2 sky130_fd_pr__cap_mim_m3_1 w=15 l=15
XCq6 gqh2 vss sky130_fd_pr__cap_mim_m3_1 w=15 l=15
XCq7 gq0 vss sky130_fd_pr__cap_mim_m3_1 w=15 l=15
XCq8 gq0 vss sky130_fd_pr__cap_mim_m3_1 w=15 l=15

* input reset to vref during the hold
XMrs1 gd releaseb vref vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 as=0.12 ad=0.12 ps=1.4 pd=1.4
XMrs2 gdh1 releaseb vref vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 as=0.12 ad=0.12 ps=1.4 pd=1.4
XMrs3 gdh2 releaseb vref vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 as=0.12 ad=0.12 ps=1.4 pd=1.4
XMrs4 gd0 releaseb vref vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 as=0.12 ad=0.12 ps=1.4 pd=1.4
XMrs5 gq releaseb vref vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 as=0.12 ad=0.12 ps=1.4 pd=1.4
XMrs6 gqh1 releaseb vref vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 as=0.12 ad=0.12 ps=1.4 pd=1.4
XMrs7 gqh2 releaseb vref vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 as=0.12 ad=0.12 ps=1.4 pd=1.4
XMrs8 gq0 releaseb vref vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 as=0.12 ad=0.12 ps=1.4 pd=1.4

* switched-capacitor resistors to vref
* 100 fF at 200 kHz is about 50 Mohm, a corner near 2.7 kHz on each node. A pseudo-resistor pair would
* saturate on these swings and take milliseconds to remove an offset; this one stays linear. Its switches'
* charge rectifies with the swing, so the capacitor is 100 fF rather than 20 fF, which holds that offset to a
* few mV. The corner's lead, 15 degrees at 10 kHz, is the same on d and q.
XRgd gd vref phi1 phi1b phi2 phi2b vdd vss hound_agc_scr
XRgdh1 gdh1 vref phi1 phi1b phi2 phi2b vdd vss hound_agc_scr
XRgdh2 gdh2 vref phi1 phi1b phi2 phi2b vdd vss hound_agc_scr
XRgd0 gd0 vref phi1 phi1b phi2 phi2b vdd vss hound_agc_scr
XRgq gq vref phi1 phi1b phi2 phi2b vdd vss hound_agc_scr
XRgqh1 gqh1 vref phi1 phi1b phi2 phi2b vdd vss hound_agc_scr
XRgqh2 gqh2 vref phi1 phi1b phi2 phi2b vdd vss hound_agc_scr
XRgq0 gq0 vref phi1 phi1b phi2 phi2b vdd vss hound_agc_scr

* squarers
* Source-coupled pairs: a pair's common source is an even function of its input difference whatever the
* device law, so a pair on (d, vref) less a pair on (d/2, d/2) leaves a term in d^2 without the common mode.
* 0.42/40 as two 0.42/20 in series, at I_PTAT/2 each: moderate inversion, 17 um2 for matching.
XSd1 vdd gd sd vss hound_agc_square
XSd2 vdd gd0 sd vss hound_agc_square
XSdh1 vdd gdh1 sdh vss hound_agc_square
XSdh2 vdd gdh2 sdh vss hound_agc_square
XSq1 vdd gq sq vss hound_agc_square
XSq2 vdd gq0 sq vss hound_agc_square
XSqh1 vdd gqh1 sqh vss hound_agc_square
XSqh2 vdd gqh2 sqh vss hound_agc_square
XMtd sd ibias vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 as=0.29 ad=0.29 ps=2.58 pd=2.58
XMtdh sdh ibias vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 as=0.29 ad=0.29 ps=2.58 pd=2.58
XMtq sq ibias vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 as=0.29 ad=0.29 ps=2.58 pd=2.58
XMtqh sqh ibias vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 as=0.29 ad=0.29 ps=2.58 pd=2.58

* sum and difference
* Two PMOS pairs in subthreshold add (sd - sdh) and (sq - sqh) as currents: when the amplitude rises, sd and
* sq rise, so less current reaches left and more reaches right.
XMdt dtail pb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=4 as=0.58 ad=0.58 ps=4.58 pd=4.58
XMda left sd dtail dtail sky130_fd_pr__pfet_01v8_lvt w=8 l=4 as=2.32 ad=2.32 ps=16.58 pd=16.58
XMdb right sdh dtail dtail sky130_fd_pr__pfet_01v8_lvt w=8 l=4 as=2.32 ad=2.32 ps=16.58 pd=16.58
XMqt qtail pb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=4 as=0.58 ad=0.58 ps=4.58 pd=4.58
XMqa left sq qtail qtail sky130_fd_pr__pfet_01v8_lvt w=8 l=4 as=2.32 ad=2.32 ps=16.58 pd=16.58
XMqb right sqh qtail qtail sky130_fd_pr__pfet_01v8_lvt w=8 l=4 as=2.32 ad=2.32 ps=16.58 pd=16.58
XMdl left left vss vss sky130_fd_pr__nfet_01v8 w=2 l=8 as=0.58 ad=0.58 ps=4.58 pd=4.58
XMdr right right vss vss sky130_fd_pr__nfet_01v8 w=2 l=8 as=0.58 ad=0.58 ps=4.58 pd=4.58

* right turned into a source
XMrc rp right vss vss sky130_fd_pr__nfet_01v8 w=2 l=8 as=0.58 ad=0.58 ps=4.58 pd=4.58
XMrp rp rp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=4 as=0.58 ad=0.58 ps=4.58 pd=4.58

* error outputs: right - left - target
* A vbn unit (2/8) sinks I_PTAT/24. Seven units balance the detector near the planned amplitude, 21
* mark the attack threshold, about 1.8 times that amplitude, so that the attack takes the release excursion
* and leaves the rest to the integrator.
XMir eint rp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=4 as=0.58 ad=0.58 ps=4.58 pd=4.58
XMil eint left vss vss sky130_fd_pr__nfet_01v8 w=2 l=8 as=0.58 ad=0.58 ps=4.58 pd=4.58
XTi eint vbn vss hound_agc_target7
* the proportional copy at twice the scale
XMpr1 eprop rp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=4 as=0.58 ad=0.58 ps=4.58 pd=4.58
XMpr2 eprop rp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=4 as=0.58 ad=0.58 ps=4.58 pd=4.58
XMpl1 eprop left vss vss sky130_fd_pr__nfet_01v8 w=2 l=8 as=0.58 ad=0.58 ps=4.58 pd=4.58
XMpl2 eprop left vss vss sky130_fd_pr__nfet_01v8 w=2 l=8 as=0.58 ad=0.58 ps=4.58 pd=4.58
XTp1 eprop vbn vss hound_agc_target7
XTp2 eprop vbn vss hound_agc_target7
* comparators' copies, cascoded on vref, so that each node swings through the inverter's threshold within a
* few % of its own balance
XMur eover_p rp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=4 as=0.58 ad=0.58 ps=4.58 pd=4.58
XMuc eover vref eover_p eover_p sky130_fd_pr__pfet_01v8_lvt w=2 l=1 as=0.58 ad=0.58 ps=4.58 pd=4.58
XMun eover vref eover_n vss sky130_fd_pr__nfet_01v8 w=2 l=1 as=0.58 ad=0.58 ps=4.58 pd=4.58
XMul eover_n left vss vss sky130_fd_pr__nfet_01v8 w=2 l=8 as=0.58 ad=0.58 ps=4.58 pd=4.58
XTu eover_n vbn vss hound_agc_target7
XMar eatt_p rp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=4 as=0.58 ad=0.58 ps=4.58 pd=4.58
XMac eatt vref eatt_p eatt_p sky130_fd_pr__pfet_01v8_lvt w=2 l=1 as=0.58 ad=0.58 ps=4.58 pd=4.58
XMan eatt vref eatt_n vss sky130_fd_pr__nfet_01v8 w=2 l=1 as=0.58 ad=0.58 ps=4.58 pd=4.58
XMal eatt_n left vss vss sky130_fd_pr__nfet_01v8 w=2 l=8 as=0.58 ad=0.58 ps=4.58 pd=4.58
XTa eatt_n vbn vss hound_agc_target21
* comparator nodes held low in power-down, so no gate sits at mid-rail
XMuo eover runb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.4 pd=1.4
XMao eatt runb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.4 pd=1.4

* comparators
XIu1 vdd vss eover overb hound_agc_inv
XIu2 vdd vss overb over hound_agc_inv
XIa1 vdd vss eatt attrawb hound_agc_inv
XIa2 vdd vss attrawb attraw hound_agc_inv

* attack, armed from the end of the blanking until the amplitude first falls under the target
* The under-target flag must stay for about a quarter cycle before it disarms, while the over-target flag
* acts at once, because the attack's own step on drive's level reaches n1 and n2 as a short dip.
XIuf vdd vss over overfb hound_agc_slowinv
XCuf overfb vss sky130_fd_pr__cap_mim_m3_1 w=20 l=20
XIuf2 vdd vss overfb overf hound_agc_inv
XNclear vdd vss activeb overf clear hound_agc_nor2
XNarm1 vdd vss clear armedb armed hound_agc_nor2
XNarm2 vdd vss activeb armed armedb hound_agc_nor2
XNatt vdd vss active armed attraw attackb hound_agc_nand3
XIatt vdd vss attackb attack hound_agc_inv
XNint vdd vss activeb attack integrate hound_agc_nor2
XIint vdd vss integrate integrateb hound_agc_inv

* integrator
* 10 pF with the proportional path's 18 Mohm puts the integral zero near 2700 rad/s
XSi eint vint integrate integrateb vdd vss hound_agc_switch
XCi1 vint vss sky130_fd_pr__cap_mim_m3_1 w=50 l=50
XCi2 vint vss sky130_fd_pr__cap_mim_m3_1 w=50 l=50
XCi3 vint vss sky130_fd_pr__cap_mim_m3_1 w=50 l=50

* follower from vint to vctl, proportional current on its source
* A long PMOS (0.42/80) in its own n-well at 0.6 I_PTAT: its source resistance near strong inversion turns
* the error current into a proportional term, and with 0.5 pF it filters the detector's 2f ripple. Its bias is
* larger than the error current's most negative value (two targets), so the follower never cuts off.
XMfs vctl pb vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=5 as=0.44 ad=0.44 ps=3.58 pd=3.58
XMf1 fmid1 vint vctl vctl sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 as=0.12 ad=0.12 ps=1.4 pd=1.4
XMf2 fmid2 vint fmid1 vctl sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 as=0.12 ad=0.12 ps=1.4 pd=1.4
XMf3 fmid3 vint fmid2 vctl sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 as=0.12 ad=0.12 ps=1.4 pd=1.4
XMf4 vss vint fmid3 vctl sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 as=0.12 ad=0.12 ps=1.4 pd=1.4
XSp eprop vctl integrate integrateb vdd vss hound_agc_switch
XCf vctl vss sky130_fd_pr__cap_mim_m3_1 w=15.5 l=15.5

* attack: vctl to vdd, the bottom of the gain range
XMatt vctl attackb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58

* preset
* During the hold a servo sets vpre so that a copy of the shunt, behind a copy of the follower, conducts like
* two Rin in series. That sets the loop's gain about 20 % under full, because the shunt also adds lag
* to the stage. vint keeps it through the blanking. The servo and its legs draw current during
* the hold only.
XRref1 vr sref vss sky130_fd_pr__res_high_po_0p35 l=200
XRref2 sref sa vss sky130_fd_pr__res_high_po_0p35 l=200
XMrep1 sb vrep rp1 vss sky130_fd_pr__nfet_03v3_nvt w=0.46 l=0.9 as=0.1334 ad=0.1334 ps=1.5 pd=1.5
XMrep2 rp1 vrep rp2 vss sky130_fd_pr__nfet_03v3_nvt w=0.46 l=0.9 as=0.1334 ad=0.1334 ps=1.5 pd=1.5
XMrep3 rp2 vrep rp3 vss sky130_fd_pr__nfet_03v3_nvt w=0.46 l=0.9 as=0.1334 ad=0.1334 ps=1.5 pd=1.5
XMrep4 rp3 vrep vr vss sky130_fd_pr__nfet_03v3_nvt w=0.46 l=0.9 as=0.1334 ad=0.1334 ps=1.5 pd=1.5
* 2 x I_PTAT a leg drops about 20 mV, well over the servo's offset
XMla sa releaseb la vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58
XMlas la ibias vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 as=0.58 ad=0.58 ps=4.58 pd=4.58
XMlb sb releaseb lb vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58
XMlbs lb ibias vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 as=0.58 ad=0.58 ps=4.58 pd=4.58
XMrfs vrep pb vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=5 as=0.44 ad=0.44 ps=3.58 pd=3.58
XMrf1 rfmid1 vpre vrep vrep sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 as=0.12 ad=0.12 ps=1.4 pd=1.4
XMrf2 rfmid2 vpre rfmid1 vrep sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 as=0.12 ad=0.12 ps=1.4 pd=1.4
XMrf3 rfmid3 vpre rfmid2 vrep sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 as=0.12 ad=0.12 ps=1.4 pd=1.4
XMrf4 vss vpre rfmid3 vrep sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 as=0.12 ad=0.12 ps=1.4 pd=1.4
* servo: lvt PMOS pair on 4 x I_PTAT, so vpre reaches down to 0.2 V
XMsvt svt1 release vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 as=0.58 ad=0.58 ps=4.58 pd=4.58
XMsvs svt pb svt1 vdd sky130_fd_pr__pfet_01v8 w=8 l=4 as=2.32 ad=2.32 ps=16.58 pd=16.58
XMsva svd sa svt svt sky130_fd_pr__pfet_01v8_lvt w=8 l=8 as=2.32 ad=2.32 ps=16.58 pd=16.58
XMsvb vpre sb svt svt sky130_fd_pr__pfet_01v8_lvt w=8 l=8 as=2.32 ad=2.32 ps=16.58 pd=16.58
XMsvla svd svd vss vss sky130_fd_pr__nfet_01v8 w=2 l=8 as=0.58 ad=0.58 ps=4.58 pd=4.58
XMsvlb vpre svd vss vss sky130_fd_pr__nfet_01v8 w=2 l=8 as=0.58 ad=0.58 ps=4.58 pd=4.58
XSpre vpre vint releaseb release vdd vss hound_agc_switch

* power-down: vctl to vss, the shunt off
XMpd vctl runb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 as=0.12 ad=0.12 ps=1.4 pd=1.4

* wire loads
Cwvint vint vss 10f
Cwvctl vctl vss 10f
Cweint eint vss 5f
Cweprop eprop vss 5f
.ends hound_agc

* switched-capacitor resistor from node to ref
.subckt hound_agc_scr node ref phi1 phi1b phi2 phi2b vdd vss
XSa node x phi1 phi1b vdd vss hound_agc_switch
XSb x ref phi2 phi2b vdd vss hound_agc_switch
XC x vss sky130_fd_pr__cap_mim_m3_1 w=7 l=7
.ends hound_agc_scr

* squarer device, 0.42/40 as two in series
.subckt hound_agc_square drain gate source vss
XMa drain gate mid vss sky130_fd_pr__nfet_01v8 w=0.42 l=16 as=0.12 ad=0.12 ps=1.4 pd=1.4
XMb mid gate source vss sky130_fd_pr__nfet_01v8 w=0.42 l=16 as=0.12 ad=0.12 ps=1.4 pd=1.4
.ends hound_agc_square

* target sinks, multiples of I_PTAT/24 from vbn units
.subckt hound_agc_target7 node vbn vss
XM1 node vbn vss vss sky130_fd_pr__nfet_01v8 w=2 l=8 as=0.58 ad=0.58 ps=4.58 pd=4.58
XM2 node vbn vss vss sky130_fd_pr__nfet_01v8 w=2 l=8 as=0.58 ad=0.58 ps=4.58 pd=4.58
XM3 node vbn vss vss sky130_fd_pr__nfet_01v8 w=2 l=8 as=0.58 ad=0.58 ps=4.58 pd=4.58
XM4 node vbn vss vss sky130_fd_pr__nfet_01v8 w=2 l=8 as=0.58 ad=0.58 ps=4.58 pd=4.58
XM5 node vbn vss vss sky130_fd_pr__nfet_01v8 w=2 l=8 as=0.58 ad=0.58 ps=4.58 pd=4.58
XM6 node vbn vss vss sky130_fd_pr__nfet_01v8 w=2 l=8 as=0.58 ad=0.58 ps=4.58 pd=4.58
XM7 node vbn vss vss sky130_fd_pr__nfet_01v8 w=2 l=8 as=0.58 ad=0.58 ps=4.58 pd=4.58
.ends hound_agc_target7

.subckt hound_agc_target21 node vbn vss
XT1 node vbn vss hound_agc_target7
XT2 node vbn vss hound_agc_target7
XT3 node vbn vss hound_agc_target7
.ends hound_agc_target21

.subckt hound_agc_inv vdd vss in out
XMp out in vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 as=0.12 ad=0.12 ps=1.4 pd=1.4
XMn out in vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.4 pd=1.4
.ends hound_agc_inv

.subckt hound_agc_nor2 vdd vss a b out
XMpa mid a vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 as=0.24 ad=0.24 ps=2.26 pd=2.26
XMpb out b mid vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 as=0.24 ad=0.24 ps=2.26 pd=2.26
XMna out a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.4 pd=1.4
XMnb out b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.4 pd=1.4
.ends hound_agc_nor2

.subckt hound_agc_nand3 vdd vss a b c out
XMpa out a vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 as=0.12 ad=0.12 ps=1.4 pd=1.4
XMpb out b vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 as=0.12 ad=0.12 ps=1.4 pd=1.4
XMpc out c vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 as=0.12 ad=0.12 ps=1.4 pd=1.4
XMna out a m1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.4 pd=1.4
XMnb m1 b m2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.4 pd=1.4
XMnc m2 c vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.4 pd=1.4
.ends hound_agc_nand3

* inverter that falls at once and rises through a long PMOS, a few nA into its load
.subckt hound_agc_slowinv vdd vss in out
XMp out in vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=16 as=0.12 ad=0.12 ps=1.4 pd=1.4
XMn out in vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.4 pd=1.4
.ends hound_agc_slowinv

* transmission gate, on while on is high
* L = 0.5: a minimum-length switch leaks nA at fast 70 C, which offsets the integrator and the gate nodes
.subckt hound_agc_switch a b on onb vdd vss
XMn a on b vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 as=0.12 ad=0.12 ps=1.4 pd=1.4
XMp a onb b vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 as=0.12 ad=0.12 ps=1.4 pd=1.4
.ends hound_agc_switch
